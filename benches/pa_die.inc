* ============================================================================
* pa_die.inc        PA bench bias replica and isolated-well junction
* ============================================================================

* ----------------------------------------------------------------------------
* Bench bias until the DAC exists
* ----------------------------------------------------------------------------
* The DAC's reference is the Vgs-over-R loop of pa_ref_vgsr.inc, drawn from
* kit devices, so the bias moves with the process, resistor and temperature
* corners as the DAC's will. Its current is copied by a controlled source
* into a diode-connected copy of one follower finger (5 um, L 0.13 um), 1 to
* 26 against the follower. The gain puts iref_nom into the replica at tt_27,
* where the reference carries ref_tt27 (tools/pa_refs.py), and code N
* scales it by (70 + N) / 86, as a base source of 70 units and 31 trim
* units would (0.814, 1 and 1.174 at codes 0, 16 and 31). The replica runs at Vds = VBIAS and the follower at
* 1.2 V, so the follower carries more than 26 replica currents. The replica
* and the reference sit on the die ground like the DAC, and each has a
* supply of its own so that its current stays out of the PA's VDD pin.

.param iref_nom = 97.5u
.param ref_tt27 = 30.168u
.param code     = 16

.include pa_ref_vgsr.inc

Vrep        rep_supply  0           {vdd}
Frep        rep_supply  vbias       vref_sense  {iref_nom / ref_tt27 * (70 + code) / 86}
XMrep       vbias       vbias       vss         vss     sg13_lv_nmos w=5u l=0.13u ng=1

* ----------------------------------------------------------------------------
* Isolated p-well junction of the follower
* ----------------------------------------------------------------------------
* Neither the schematic nor the extracted block holds the p-well to nBuLay
* junction: Magic's extraction of the follower cell writes no device for it
* (kit design document, Section 2.3). The kit's isolbox adds it here on OUT
* (body tied to source), with VISO on the die VDD, once. w and l are the
* nBuLay of rfnmos_iso_w5_nf26 as the generator draws it (23.76 by 23.80 um).

Xisol       out         vdd         vss         isolbox w=23.76u l=23.8u

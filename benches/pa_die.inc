* ============================================================================
* pa_die.inc        PA bench bias replica and isolated-well junction
* ============================================================================

* ----------------------------------------------------------------------------
* Bench bias until the DAC exists
* ----------------------------------------------------------------------------
* An ideal current into a diode-connected copy of one follower finger
* (5 um, L 0.13 um) sets VBIAS, 1 to 18 against the follower. The replica
* runs at Vds = VBIAS and the follower at 1.2 V, so the follower carries
* about 20 times the replica current at tt_27, not 18. iref_nom puts 2.70 mA
* in the follower at tt_27 at code 16, and codes 0, 16 and 31 scale it by
* 0.68, 1 and 1.3, as a base source of 34 units and 31 trim units would.
* The replica sits on the die ground like the DAC, and has a supply of its
* own so that its current stays out of the PA's VDD pin.

.param iref_nom = 136.6u
.param code     = 16

Vrep        rep_supply  0           {vdd}
Irep        rep_supply  vbias       {iref_nom * (0.68 + 0.02 * code)}
XMrep       vbias       vbias       vss         vss     sg13_lv_nmos w=5u l=0.13u ng=1

* ----------------------------------------------------------------------------
* Isolated p-well junction of the follower
* ----------------------------------------------------------------------------
* The schematic device has no p-well to nBuLay junction, so the kit's isolbox
* adds it here on OUT (body tied to source), with VISO on the die VDD. w and
* l are the nBuLay of an 18-finger rfnmos iso 1 dict as the generator draws
* it (19.68 by 23.80 um).

Xisol       out         vdd         vss         isolbox w=19.68u l=23.8u

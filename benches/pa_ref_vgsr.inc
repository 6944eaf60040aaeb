* ============================================================================
* pa_ref_vgsr.inc   DAC reference, Vgs over R self-biased loop
* ============================================================================

Vref_supply  ref_vdd     0           {vdd}

* ----------------------------------------------------------------------------
* Loop
* ----------------------------------------------------------------------------
* R1 carries the gate-source voltage of N1. N2 feeds R1 through the pmos
* diode, and P1 copies that current into the drain of N1.

Xref_n1      ref_drain   ref_vgs     0           0       sg13_lv_nmos w=6u l=1u ng=1
Xref_n2      ref_gp      ref_drain   ref_vgs     0       sg13_lv_nmos w=20u l=1u ng=1
Vref_sense   ref_vgs     ref_res     0
Xref_r1      ref_res     0           0           rppd w=1u l=50u b=0

Xref_p2      ref_gp      ref_gp      ref_vdd     ref_vdd sg13_lv_pmos w=8u l=1u ng=1
Xref_p1      ref_drain   ref_gp      ref_vdd     ref_vdd sg13_lv_pmos w=8u l=1u ng=1

* ----------------------------------------------------------------------------
* Start-up
* ----------------------------------------------------------------------------
* As in pa_ref_cgm.inc, a weak pmos holds ref_kick high until the loop runs.
* The pull-down senses ref_vgs, not the drain of N1. Sensing the drain left a
* second state at ff_m40 in which the kick device fed R1 with N2 off.

Xref_up      ref_kick    0           ref_vdd     ref_vdd sg13_lv_pmos w=0.5u l=10u ng=1
Xref_down    ref_kick    ref_vgs     0           0       sg13_lv_nmos w=2u l=1u ng=1
Xref_kick    ref_gp      ref_kick    ref_vgs     0       sg13_lv_nmos w=1u l=1u ng=1

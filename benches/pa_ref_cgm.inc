* ============================================================================
* pa_ref_cgm.inc    DAC reference, constant-gm beta multiplier
* ============================================================================

Vref_supply  ref_vdd     0           {vdd}

* ----------------------------------------------------------------------------
* Beta multiplier
* ----------------------------------------------------------------------------
* N2 is four times N1, so in the square law gm of N1 is about 1 / R. With
* every L doubled to 4 um the current moved by under 1% at tt_27, ss_m40 and
* ff_85, so channel-length modulation at 2 um leaves the corners to R and mu.

Xref_n1      ref_gn      ref_gn      0           0       sg13_lv_nmos w=4u l=2u ng=1
Xref_n2      ref_gp      ref_gn      ref_src     0       sg13_lv_nmos w=16u l=2u ng=1
Vref_sense   ref_src     ref_res     0
Xref_r1      ref_res     0           0           rppd w=1u l=24u b=0

Xref_p1      ref_gp      ref_gp      ref_vdd     ref_vdd sg13_lv_pmos w=16u l=2u ng=1
Xref_p2      ref_gn      ref_gp      ref_vdd     ref_vdd sg13_lv_pmos w=16u l=2u ng=1

* ----------------------------------------------------------------------------
* Start-up
* ----------------------------------------------------------------------------
* A weak pmos holds ref_kick high while the loop is off, and the kick device
* then pulls the pmos gates toward the nmos gates. Once N1 conducts, the pull-
* down takes ref_kick to ground and the kick device turns off.

Xref_up      ref_kick    0           ref_vdd     ref_vdd sg13_lv_pmos w=0.5u l=10u ng=1
Xref_down    ref_kick    ref_gn      0           0       sg13_lv_nmos w=2u l=1u ng=1
Xref_kick    ref_gp      ref_kick    ref_gn      0       sg13_lv_nmos w=1u l=1u ng=1

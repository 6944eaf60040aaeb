* ============================================================================
* pa_ref_rvdd.inc   DAC reference from an rppd into an nmos diode
* ============================================================================

Vref_supply  ref_vdd     0           {vdd}

* ----------------------------------------------------------------------------
* Resistor and diode
* ----------------------------------------------------------------------------

Vref_sense   ref_vdd     ref_top     0
Xref_r1      ref_top     ref_diode   0           rppd w=1u l=100u b=0
Xref_n1      ref_diode   ref_diode   0           0       sg13_lv_nmos w=4u l=1u ng=1

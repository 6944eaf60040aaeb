* flat_block.spice: a block of kit cells in the form xschem writes it, for
* tests/test_spice_run.py (written for the test)
.subckt top IN OUT VDD VSS
XR IN G VSS res_cell
XM VDD G OUT OUT fol_cell
XC VDD VSS cap_cell
.ends
.subckt res_cell PLUS MINUS VSS
XR1 PLUS MINUS VSS rppd w=4.0u l=0.985u m=1 b=0
.ends
.subckt fol_cell D G S B
XM[1] D G S B sg13_lv_nmos w=5u l=0.13u ng=1 m=1
XM[0] D G S B sg13_lv_nmos w=5u l=0.13u ng=1 m=1
.ends
.subckt cap_cell TOP BOT
XC1[1] TOP MID cap_cmim w=15u l=15u m=1
XC1[0] MID BOT cap_cmim w=15u l=15u m=1
.ends

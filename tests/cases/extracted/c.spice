* Test case written for tests/test_build.py: the same cell extracted with
* capacitance only (parasitics = "c"). The floating-node resistor that Magic
* writes in both forms touches no port and is no wire resistance.
.subckt case_rc D G S VSS
X0 D G S VSS sg13_lv_nmos w=2u l=0.13u
X1 S G D VSS sg13_lv_nmos w=2u l=0.13u
Cw0 D G 2.1e-16
Cw1 G VSS 2.2e-15
Cw2 VSS net_0_0 3.0e-17
Rfloat0 net_0_0 0 1e15
.ends case_rc

* Test case written for tests/test_build.py: wire resistance on D and S but
* none on the gate net.
.subckt case_rc D G S VSS
X0 D__label0xt0 G S__label2xt0 VSS sg13_lv_nmos w=2u l=0.13u
Rw0 D D__label0xt0 5.4
Rw1 S S__label2xt0 5.4
Cw0 D__label0xt0 G 2.1e-16
.ends case_rc

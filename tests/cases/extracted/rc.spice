* Test case written for tests/test_build.py: a two-finger nmos with wire
* resistance on each of D, G and S, as Magic writes it with parasitics = "rc".
.subckt case_rc D G S VSS
X0 D__label0xt0 G__label1xt0 S__label2xt0 VSS sg13_lv_nmos w=2u l=0.13u
X1 S__label2xt1 G__label1xt0 D__label0xt0 VSS sg13_lv_nmos w=2u l=0.13u
Rw0 D D__label0xt0 5.4
Rw1 S S__label2xt0 5.4
Rw2 S S__label2xt1 5.4
Rw3 G G__label1xt0 1.3
Cw0 D__label0xt0 G__label1xt0 2.1e-16
Cw1 G__label1xt0 VSS 2.2e-15
Rfloat0 net_0_0 0 1e15
.ends case_rc

* Test case written for tests/test_build.py: a resistor line without a value,
* and one whose value is no SPICE number.
.subckt case_rc D G S VSS
X0 D__label0xt0 G__label1xt0 S VSS sg13_lv_nmos w=2u l=0.13u
Rw0 D D__label0xt0
Rw1 G G__label1xt0 1.3
.ends case_rc
.subckt case_value D G S VSS
X0 D__label0xt0 G S VSS sg13_lv_nmos w=2u l=0.13u
Rw0 D D__label0xt0 five
.ends case_value

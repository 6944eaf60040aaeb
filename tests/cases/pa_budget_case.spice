* pa_budget_case.spice: a small extracted-form PA netlist for
* tests/test_pa_budget.py (written for the test, not extracted).
* Hand figures: gate to OUT 3 + 4 = 7 fF (pieces and both orders), gate to
* VDD 2 fF, gate to VSS 1 fF, IN to VSS 9 fF, OUT to VSS 40 fF, OUT to VDD
* 5 fF. OUT pin to the sources: 0.2 ohm to node a, then 0.4 ohm to each of
* two source terminals in parallel, 0.2 ohm; the drain of X1 on OUT__s3 and
* the 9 ohm resistor to it join in parallel with them: from a, 0.4 || 0.4
* || 9.4 = 0.19583 ohm, so 0.39583 ohm in all.
.subckt pa IN VBIAS OUT VDD VSS VISO
X0 VDD__d1 gate OUT__s1 OUT__b sg13_lv_nmos w=5u l=0.13u
X1 OUT__s3 gate OUT__s2 OUT__b sg13_lv_nmos w=5u l=0.13u
R0 OUT OUT__a 0.2
R1 OUT__a OUT__s1 0.4
R2 OUT__a OUT__s2 0.4
R3 OUT__a OUT__s3 9.4
R4 VDD VDD__d1 0.1
C0 gate OUT__s1 3e-15
C1 OUT gate 4e-15
C2 gate VDD__d1 2e-15
C3 VSS gate 1e-15
C4 IN VSS 9e-15
C5 OUT__a VSS 40e-15
C6 OUT VDD 5e-15
.ends

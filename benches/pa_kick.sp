pa_kick kicked transient of the PA with no carrier, codes 0, 16 and 31
* ============================================================================
* pa_kick.sp        kicked transient of the PA, no carrier
* ============================================================================
* A 10 ps, 10 mV pulse in series with the die IN pin and another in series
* with the VDD source start every mode of the PA, its board and its package
* in one run. The run repeats at codes 0, 16 and 31 with steps of 2 ps at
* most, and writes v(out), the follower gate and the die VDD on a 10 ps grid,
* which tools/decay.py fits from 6 to 20 ns. The default trapezoidal method
* is kept, because Gear integration adds damping of its own. Each code also
* prints the op_ quantities of the operating point before the kick, which
* tools/op_guard.py judges.
*
* signoff supplies the models, temperature and cells and drops the .lib line
* below.

.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt

.param vdd     = 1.2
.param v_kick  = 10m
.param t_kick  = 100p
.param edge    = 1p
.param width   = 9p

* ngspice's default reltol of 1e-3 lets an operating point settle with mA of
* current unbalanced across the 0.1 ohm bond wires, and its first Newton
* pass can land on a state far from the circuit's (VBIAS at 14 V), so the
* tolerance is tightened and the operating point starts with gmin stepping.
.option reltol=1e-5
.option noopiter

* A node that no resistor or diode ties to the rest, as the follower's
* source is when the source-to-OUT strap is opened (fault strap_open_gain),
* has no operating point that ngspice finds at every corner; 1 Tohm from
* every node to ground gives it one. It carries 1.2 pA at 1.2 V.
.option rshunt=1e12

.include $ROOT/benches/pa_board.inc
.include $ROOT/benches/pa_die.inc

* ----------------------------------------------------------------------------
* PA, supply, source and load
* ----------------------------------------------------------------------------

Vvdd        vdd_source  0           {vdd}
Vkick_vdd   vdd_board   vdd_source  pulse(0 {v_kick} {t_kick} {edge} {edge} {width})
Vkick_gate  in_die      in          pulse(0 {v_kick} {t_kick} {edge} {edge} {width})
Xpa         in_die vbias out vdd vss vdd    pa
Rsource     rf_in       0           50
Rload       rf_out      0           50

* ----------------------------------------------------------------------------
* Analyses
* ----------------------------------------------------------------------------

.control
set wr_singlescale
set wr_vecnames
option numdgt = 10
let gain_nom = @frep[gain]

* code 0
let gain_code = gain_nom * 70 / 86
alter @frep[gain] = gain_code
tran 10p 20n 0 2p
let iq_ma_code0 = -1e3 * i(vvdd)[0]
print iq_ma_code0
let op_ivdd_ma_code0 = -1e3 * i(vvdd)[0]
let op_iout_ma_code0 = 1e3 * i(lpkg_out)[0]
let op_vbias_v_code0 = v(vbias)[0]
let op_vout_v_code0 = v(out)[0]
let op_vdd_v_code0 = v(vdd)[0]
let op_vss_v_code0 = v(vss)[0]
print op_ivdd_ma_code0 op_iout_ma_code0 op_vbias_v_code0
print op_vout_v_code0 op_vdd_v_code0 op_vss_v_code0
linearize v(out) v(xpa.gate) v(vdd)
wrdata pa_kick_code0.txt v(out) v(xpa.gate) v(vdd)

* code 16
let gain_code = gain_nom
alter @frep[gain] = gain_code
tran 10p 20n 0 2p
let iq_ma_code16 = -1e3 * i(vvdd)[0]
print iq_ma_code16
let op_ivdd_ma_code16 = -1e3 * i(vvdd)[0]
let op_iout_ma_code16 = 1e3 * i(lpkg_out)[0]
let op_vbias_v_code16 = v(vbias)[0]
let op_vout_v_code16 = v(out)[0]
let op_vdd_v_code16 = v(vdd)[0]
let op_vss_v_code16 = v(vss)[0]
print op_ivdd_ma_code16 op_iout_ma_code16 op_vbias_v_code16
print op_vout_v_code16 op_vdd_v_code16 op_vss_v_code16
linearize v(out) v(xpa.gate) v(vdd)
wrdata pa_kick_code16.txt v(out) v(xpa.gate) v(vdd)

* code 31
let gain_code = gain_nom * 101 / 86
alter @frep[gain] = gain_code
tran 10p 20n 0 2p
let iq_ma_code31 = -1e3 * i(vvdd)[0]
print iq_ma_code31
let op_ivdd_ma_code31 = -1e3 * i(vvdd)[0]
let op_iout_ma_code31 = 1e3 * i(lpkg_out)[0]
let op_vbias_v_code31 = v(vbias)[0]
let op_vout_v_code31 = v(out)[0]
let op_vdd_v_code31 = v(vdd)[0]
let op_vss_v_code31 = v(vss)[0]
print op_ivdd_ma_code31 op_iout_ma_code31 op_vbias_v_code31
print op_vout_v_code31 op_vdd_v_code31 op_vss_v_code31
linearize v(out) v(xpa.gate) v(vdd)
wrdata pa_kick_code31.txt v(out) v(xpa.gate) v(vdd)
.endc

.end

pa_sp S-parameters of the PA at DAC codes 0, 16 and 31
* ============================================================================
* pa_sp.sp          S-parameters of the PA, 0.1 to 20 GHz, three codes
* ============================================================================
* Port 1 feeds the board input network and port 2 is the load at the output
* lead, both 50 ohm, with the package between each board network and the die.
* The bench replica of pa_die.inc sets the bias, and the control block scales
* its current to codes 0, 16 and 31 (70, 86 and 101 of 86 units) and writes
* one Touchstone file per code into the run folder, which tools/sparams.py
* reads. The 10 MHz grid holds 2.45 GHz as a point.
*
* An operating point can converge to a non-physical state without a warning,
* so each code also prints the op_ quantities at bench level (VDD pin, output
* bond wire, VBIAS, OUT and the die rails), which tools/op_guard.py judges
* before the S-parameters are read.
*
* signoff supplies the models, temperature and cells and drops the .lib line
* below.

.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt

.param vdd = 1.2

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
* PA, supply and ports
* ----------------------------------------------------------------------------

Vvdd        vdd_board   0           {vdd}
Xpa         in vbias out vdd vss vdd    pa

Vport1      rf_in       0           dc 0 ac 1 portnum 1 z0 50
Vport2      rf_out      0           dc 0 ac 0 portnum 2 z0 50

* ----------------------------------------------------------------------------
* Analyses
* ----------------------------------------------------------------------------

.control
let gain_nom = @frep[gain]

* code 0
let gain_code = gain_nom * 70 / 86
alter @frep[gain] = gain_code
op
let iq_ma_code0 = -1e3 * i(vvdd)
let vbias_v_code0 = v(vbias)
print iq_ma_code0 vbias_v_code0
let op_ivdd_ma_code0 = -1e3 * i(vvdd)
let op_iout_ma_code0 = 1e3 * i(lpkg_out)
let op_vbias_v_code0 = v(vbias)
let op_vout_v_code0 = v(out)
let op_vdd_v_code0 = v(vdd)
let op_vss_v_code0 = v(vss)
print op_ivdd_ma_code0 op_iout_ma_code0 op_vbias_v_code0
print op_vout_v_code0 op_vdd_v_code0 op_vss_v_code0
sp lin 1991 100meg 20g
let Rbase = 50
wrs2p pa_sp_code0.s2p

* code 16
let gain_code = gain_nom
alter @frep[gain] = gain_code
op
let iq_ma_code16 = -1e3 * i(vvdd)
let vbias_v_code16 = v(vbias)
print iq_ma_code16 vbias_v_code16
let op_ivdd_ma_code16 = -1e3 * i(vvdd)
let op_iout_ma_code16 = 1e3 * i(lpkg_out)
let op_vbias_v_code16 = v(vbias)
let op_vout_v_code16 = v(out)
let op_vdd_v_code16 = v(vdd)
let op_vss_v_code16 = v(vss)
print op_ivdd_ma_code16 op_iout_ma_code16 op_vbias_v_code16
print op_vout_v_code16 op_vdd_v_code16 op_vss_v_code16
sp lin 1991 100meg 20g
let Rbase = 50
wrs2p pa_sp_code16.s2p

* code 31
let gain_code = gain_nom * 101 / 86
alter @frep[gain] = gain_code
op
let iq_ma_code31 = -1e3 * i(vvdd)
let vbias_v_code31 = v(vbias)
print iq_ma_code31 vbias_v_code31
let op_ivdd_ma_code31 = -1e3 * i(vvdd)
let op_iout_ma_code31 = 1e3 * i(lpkg_out)
let op_vbias_v_code31 = v(vbias)
let op_vout_v_code31 = v(out)
let op_vdd_v_code31 = v(vdd)
let op_vss_v_code31 = v(vss)
print op_ivdd_ma_code31 op_iout_ma_code31 op_vbias_v_code31
print op_vout_v_code31 op_vdd_v_code31 op_vss_v_code31
sp lin 1991 100meg 20g
let Rbase = 50
wrs2p pa_sp_code31.s2p
.endc

.end

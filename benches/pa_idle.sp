pa_idle quiescent power of the PA with no RF input
* ============================================================================
* pa_idle.sp        quiescent power of the PA at code 16
* ============================================================================
* An operating point with the source and the load as 50 ohm resistors and no
* carrier. pdc_mw is the power into the PA's VDD pin at the nominal code 16
* plus the DAC's full-scale limit of 0.4 mW (pdc_uw), since the bench
* replica and reference have supplies of their own and the DAC draws the
* same current at every code. pdc_pa_mw is the PA pin alone. Once pa_top
* exists pdc_mw is the sum over the VDD pins of the PA and the DAC. Codes 0
* and 31 are printed under other names. Each code prints the op_ quantities that
* tools/op_guard.py judges.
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
* PA, supply, source and load
* ----------------------------------------------------------------------------

Vvdd        vdd_board   0           {vdd}
Xpa         in vbias out vdd vss vdd    pa

Rsource     rf_in       0           50
Rload       rf_out      0           50

* ----------------------------------------------------------------------------
* Analyses
* ----------------------------------------------------------------------------

.control
let gain_nom = @frep[gain]
let vsupply = @vvdd[dc]
let dac_mw = 0.4

op
let pdc_pa_mw = -1e3 * vsupply * i(vvdd)
let pdc_mw = pdc_pa_mw + dac_mw
let iq_ma = -1e3 * i(vvdd)
let vbias_v = v(vbias)
print pdc_mw pdc_pa_mw iq_ma vbias_v
let op_ivdd_ma_code16 = -1e3 * i(vvdd)
let op_iout_ma_code16 = 1e3 * i(lpkg_out)
let op_vbias_v_code16 = v(vbias)
let op_vout_v_code16 = v(out)
let op_vdd_v_code16 = v(vdd)
let op_vss_v_code16 = v(vss)
print op_ivdd_ma_code16 op_iout_ma_code16 op_vbias_v_code16
print op_vout_v_code16 op_vdd_v_code16 op_vss_v_code16

let gain_code = gain_nom * 70 / 86
alter @frep[gain] = gain_code
op
let pdc_mw_code0 = -1e3 * vsupply * i(vvdd) + dac_mw
let iq_ma_code0 = -1e3 * i(vvdd)
print pdc_mw_code0 iq_ma_code0
let op_ivdd_ma_code0 = -1e3 * i(vvdd)
let op_iout_ma_code0 = 1e3 * i(lpkg_out)
let op_vbias_v_code0 = v(vbias)
let op_vout_v_code0 = v(out)
let op_vdd_v_code0 = v(vdd)
let op_vss_v_code0 = v(vss)
print op_ivdd_ma_code0 op_iout_ma_code0 op_vbias_v_code0
print op_vout_v_code0 op_vdd_v_code0 op_vss_v_code0

let gain_code = gain_nom * 101 / 86
alter @frep[gain] = gain_code
op
let pdc_mw_code31 = -1e3 * vsupply * i(vvdd) + dac_mw
let iq_ma_code31 = -1e3 * i(vvdd)
print pdc_mw_code31 iq_ma_code31
let op_ivdd_ma_code31 = -1e3 * i(vvdd)
let op_iout_ma_code31 = 1e3 * i(lpkg_out)
let op_vbias_v_code31 = v(vbias)
let op_vout_v_code31 = v(out)
let op_vdd_v_code31 = v(vdd)
let op_vss_v_code31 = v(vss)
print op_ivdd_ma_code31 op_iout_ma_code31 op_vbias_v_code31
print op_vout_v_code31 op_vdd_v_code31 op_vss_v_code31
.endc

.end

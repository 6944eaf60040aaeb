prim_cap capacitance of the cap_cmim arrays at 10 MHz
* ============================================================================
* prim_cap.sp       AC capacitance of cap_cmim arrays against the drawn value
* ============================================================================
* TOP takes 1 V AC at 10 MHz, and BOT and the ring sit at 0 V. C is the
* imaginary part of the current into BOT over 2 pi f, which is the coupling
* from TOP to BOT. TOP's own capacitance to the substrate is left out.
* tools/passives.py, the post step, prints C_drawn from the kit's typical
* area and edge capacitance and error_pct per cell.
*
* signoff supplies the models, temperature and cells and drops the .lib line
* below, which sets tt for a run of the deck with the cells included.

.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ

.param freq = 10meg

* ----------------------------------------------------------------------------
* Cells
* ----------------------------------------------------------------------------

Vt_cmim_1p0       t_cmim_1p0       0 dc 0 ac 1
Vb_cmim_1p0       b_cmim_1p0       0 0
Xcmim_1p0         t_cmim_1p0 b_cmim_1p0         cmim_1p0

Vt_cmim_5p4_ring  t_cmim_5p4_ring  0 dc 0 ac 1
Vb_cmim_5p4_ring  b_cmim_5p4_ring  0 0
Xcmim_5p4_ring    t_cmim_5p4_ring b_cmim_5p4_ring 0 cmim_5p4_ring

Vt_cmim_27p5      t_cmim_27p5      0 dc 0 ac 1
Vb_cmim_27p5      b_cmim_27p5      0 0
Xcmim_27p5        t_cmim_27p5 b_cmim_27p5       cmim_27p5
Vt_cmim_8f        t_cmim_8f        0 dc 0 ac 1
Vb_cmim_8f        b_cmim_8f        0 0
Xcmim_8f          t_cmim_8f b_cmim_8f  cmim_8f
Vt_cmim_0p36      t_cmim_0p36      0 dc 0 ac 1
Vb_cmim_0p36      b_cmim_0p36      0 0
Xcmim_0p36        t_cmim_0p36 b_cmim_0p36  cmim_0p36

* ----------------------------------------------------------------------------
* Analysis
* ----------------------------------------------------------------------------

.control
ac lin 1 10meg 10meg
let c_pf_cmim_1p0      = 1e12 * imag(i(vb_cmim_1p0)) / (2 * pi * 10e6)
let c_pf_cmim_5p4_ring = 1e12 * imag(i(vb_cmim_5p4_ring)) / (2 * pi * 10e6)
let c_pf_cmim_27p5     = 1e12 * imag(i(vb_cmim_27p5)) / (2 * pi * 10e6)
let c_pf_cmim_8f = 1e12 * imag(i(vb_cmim_8f)) / (2 * pi * 10e6)
let c_pf_cmim_0p36 = 1e12 * imag(i(vb_cmim_0p36)) / (2 * pi * 10e6)
print c_pf_cmim_1p0
print c_pf_cmim_5p4_ring
print c_pf_cmim_27p5
print c_pf_cmim_8f
print c_pf_cmim_0p36
.endc

.end

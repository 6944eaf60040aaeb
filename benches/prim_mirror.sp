prim_mirror output current of the mirror cells beside the input node
* ============================================================================
* prim_mirror.sp    mirror cell output current 0.3 V off the input
* ============================================================================
* An ideal current feeds IN (into IN for nmos, out of IN for pmos), and OUT
* follows V(IN) through a unit-gain controlled source and an offset source of
* +0.3 V and then -0.3 V, so that each op sets OUT against the V(IN) that it
* solves. The deck prints Iin and the output current at both offsets per
* cell. tools/matching.py, the post step, divides by the drawn ratio and
* prints ratio_error_pct per cell as the worse of the two sides.
*
* The error of every cell falls as its input current rises, since a higher
* Vgs keeps the output of the -0.3 V side further from the edge of saturation
* (the +0.3 V side for pmos). The current is therefore the highest that
* keeps the output within 0.3 V beyond the rail, V(IN) + 0.3 V at or below
* 1.5 V for nmos and V(IN) - 0.3 V at or above -0.3 V for pmos, at all nine
* corners. signoff sim of this deck on the extracted cells gave the
* following over the nine corners, with V(IN) nearest its limit at ss_85.
*   cell            uA/um    V(IN), V        worst     where
*   mirror_n1_l8    14       0.86 to 1.19    2.31 %    ff_m40
*   mirror_n4_l8    14       0.86 to 1.19    2.40 %    ff_85
*   mirror_p1_l2    11       0.03 to 0.22    1.39 %    ff_85
*   mirror_p8_l4    5        0.07 to 0.26    1.12 %    ff_85
*
* signoff supplies the models, temperature and cells and drops the .lib line
* below, which sets tt for a run of the deck with the cells included.

.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt

.param vdd       = 1.2
.param iin_n1_l8 = 56u
.param iin_n4_l8 = 28u
.param iin_p1_l2 = 88u
.param iin_p8_l4 = 20u

* ----------------------------------------------------------------------------
* Supply
* ----------------------------------------------------------------------------

Vdd             vdd             0                  {vdd}

* ----------------------------------------------------------------------------
* mirror_n1_l8: 4 um in, 4 um out, 14 uA/um
* ----------------------------------------------------------------------------

Vsense_n1_l8    vdd             feed_n1_l8         0
Iin_n1_l8       feed_n1_l8      in_n1_l8           {iin_n1_l8}
Etrack_n1_l8    track_n1_l8     0  in_n1_l8 0      1
Vout_n1_l8      out_n1_l8       track_n1_l8        0.3
Xmirror_n1_l8   in_n1_l8 out_n1_l8 0 0             mirror_n1_l8

* ----------------------------------------------------------------------------
* mirror_n4_l8: 2 um in, 8 um out, 14 uA/um
* ----------------------------------------------------------------------------

Vsense_n4_l8    vdd             feed_n4_l8         0
Iin_n4_l8       feed_n4_l8      in_n4_l8           {iin_n4_l8}
Etrack_n4_l8    track_n4_l8     0  in_n4_l8 0      1
Vout_n4_l8      out_n4_l8       track_n4_l8        0.3
Xmirror_n4_l8   in_n4_l8 out_n4_l8 0 0             mirror_n4_l8

* ----------------------------------------------------------------------------
* mirror_p1_l2: 8 um in, 8 um out, 11 uA/um
* ----------------------------------------------------------------------------

Vsense_p1_l2    drain_p1_l2     0                  0
Iin_p1_l2       in_p1_l2        drain_p1_l2        {iin_p1_l2}
Etrack_p1_l2    track_p1_l2     0  in_p1_l2 0      1
Vout_p1_l2      out_p1_l2       track_p1_l2        0.3
Xmirror_p1_l2   in_p1_l2 out_p1_l2 vdd 0           mirror_p1_l2

* ----------------------------------------------------------------------------
* mirror_p8_l4: 4 um in, 32 um out, 5 uA/um
* ----------------------------------------------------------------------------

Vsense_p8_l4    drain_p8_l4     0                  0
Iin_p8_l4       in_p8_l4        drain_p8_l4        {iin_p8_l4}
Etrack_p8_l4    track_p8_l4     0  in_p8_l4 0      1
Vout_p8_l4      out_p8_l4       track_p8_l4        0.3
Xmirror_p8_l4   in_p8_l4 out_p8_l4 vdd 0           mirror_p8_l4

* The pmos inputs start at 0.5 V. ngspice's first step takes every device at
* zero bias, where the input node meets only gates and an off device, and
* without a start value the matrix was singular at three of the nine corners.
.nodeset v(in_p1_l2) = 0.5 v(in_p8_l4) = 0.5

* ----------------------------------------------------------------------------
* Analyses
* ----------------------------------------------------------------------------

* Each op has a plot of its own, so the values are printed right after it.
.control

* output 0.3 V above the input
op
let iin_mirror_n1_l8          = i(vsense_n1_l8)
let iin_mirror_n4_l8          = i(vsense_n4_l8)
let iin_mirror_p1_l2          = i(vsense_p1_l2)
let iin_mirror_p8_l4          = i(vsense_p8_l4)
let vin_mirror_n1_l8          = v(in_n1_l8)
let vin_mirror_n4_l8          = v(in_n4_l8)
let vin_mirror_p1_l2          = v(in_p1_l2)
let vin_mirror_p8_l4          = v(in_p8_l4)
let iout_above_mirror_n1_l8   = -i(vout_n1_l8)
let iout_above_mirror_n4_l8   = -i(vout_n4_l8)
let iout_above_mirror_p1_l2   = i(vout_p1_l2)
let iout_above_mirror_p8_l4   = i(vout_p8_l4)
print iin_mirror_n1_l8 iin_mirror_n4_l8 iin_mirror_p1_l2 iin_mirror_p8_l4
print vin_mirror_n1_l8 vin_mirror_n4_l8 vin_mirror_p1_l2 vin_mirror_p8_l4
print iout_above_mirror_n1_l8 iout_above_mirror_n4_l8 iout_above_mirror_p1_l2 iout_above_mirror_p8_l4

* output 0.3 V below the input
alter vout_n1_l8 dc = -0.3
alter vout_n4_l8 dc = -0.3
alter vout_p1_l2 dc = -0.3
alter vout_p8_l4 dc = -0.3
op
let iout_below_mirror_n1_l8   = -i(vout_n1_l8)
let iout_below_mirror_n4_l8   = -i(vout_n4_l8)
let iout_below_mirror_p1_l2   = i(vout_p1_l2)
let iout_below_mirror_p8_l4   = i(vout_p8_l4)
print iout_below_mirror_n1_l8 iout_below_mirror_n4_l8 iout_below_mirror_p1_l2 iout_below_mirror_p8_l4
.endc

.end

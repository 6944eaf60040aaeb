prim_mirror output current of the mirror cells beside the input node
* ============================================================================
* prim_mirror.sp    mirror cell output current 0.3 V off the input
* ============================================================================
* An ideal current feeds IN (into IN for nmos, out of IN for pmos), and OUT
* follows V(IN) through a unit-gain controlled source and an offset source of
* +0.3 V and then -0.3 V, so that each op sets OUT against the V(IN) that it
* solves. The deck prints Iin, V(IN), the supply and the output current at
* both offsets per cell. tools/matching.py, the post step, divides by the
* drawn ratio, prints ratio_error_pct per cell as the worse of the two sides
* and refuses a run whose V(IN) puts either output outside 0 V to vdd.
*
* Each current keeps V(IN) + 0.3 V at most vdd for nmos, and V(IN) - 0.3 V at
* least 0 V for pmos, with 30 mV to spare at all nine corners. A plain
* mirror's error falls as its current rises, so each plain cell runs just
* under that edge. mirror_nc1_l2 is biased by its own resistor for 2.5 uA/um.
* signoff run of 7650f5c plus working tree (2026-12-23) on the extracted
* cells gave the following over the nine corners.
*   cell            uA/um    V(IN), V        headroom   worst     where
*   mirror_n1_l8    6.5      0.65 to 0.87    35 mV      4.75 %    ff_85
*   mirror_n4_l8    6.5      0.65 to 0.87    35 mV      4.81 %    ff_85
*   mirror_p1_l2    4.5      0.33 to 0.47    32 mV      2.17 %    ff_85
*   mirror_p8_l4    2.25     0.33 to 0.47    33 mV      1.70 %    ff_85
*   mirror_nc1_l2   2.5      0.63 to 0.80    98 mV      1.71 %    ff_85
*
* signoff supplies the models, temperature and cells and drops the .lib lines
* below, which set tt and the typical rppd for a run of the deck with the
* cells included.

.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ

.param vdd        = 1.2
.param iin_n1_l8  = 26u
.param iin_n4_l8  = 13u
.param iin_p1_l2  = 36u
.param iin_p8_l4  = 9u
.param iin_nc1_l2 = 10u

* ----------------------------------------------------------------------------
* Supply
* ----------------------------------------------------------------------------

Vdd             vdd             0                  {vdd}

* ----------------------------------------------------------------------------
* mirror_n1_l8: 4 um in, 4 um out, 6.5 uA/um
* ----------------------------------------------------------------------------

Vsense_n1_l8    vdd             feed_n1_l8         0
Iin_n1_l8       feed_n1_l8      in_n1_l8           {iin_n1_l8}
Etrack_n1_l8    track_n1_l8     0  in_n1_l8 0      1
Vout_n1_l8      out_n1_l8       track_n1_l8        0.3
Xmirror_n1_l8   in_n1_l8 out_n1_l8 0 0             mirror_n1_l8

* ----------------------------------------------------------------------------
* mirror_n4_l8: 2 um in, 8 um out, 6.5 uA/um
* ----------------------------------------------------------------------------

Vsense_n4_l8    vdd             feed_n4_l8         0
Iin_n4_l8       feed_n4_l8      in_n4_l8           {iin_n4_l8}
Etrack_n4_l8    track_n4_l8     0  in_n4_l8 0      1
Vout_n4_l8      out_n4_l8       track_n4_l8        0.3
Xmirror_n4_l8   in_n4_l8 out_n4_l8 0 0             mirror_n4_l8

* ----------------------------------------------------------------------------
* mirror_p1_l2: 8 um in, 8 um out, 4.5 uA/um
* ----------------------------------------------------------------------------

Vsense_p1_l2    drain_p1_l2     0                  0
Iin_p1_l2       in_p1_l2        drain_p1_l2        {iin_p1_l2}
Etrack_p1_l2    track_p1_l2     0  in_p1_l2 0      1
Vout_p1_l2      out_p1_l2       track_p1_l2        0.3
Xmirror_p1_l2   in_p1_l2 out_p1_l2 vdd 0           mirror_p1_l2

* ----------------------------------------------------------------------------
* mirror_p8_l4: 4 um in, 32 um out, 2.25 uA/um
* ----------------------------------------------------------------------------

Vsense_p8_l4    drain_p8_l4     0                  0
Iin_p8_l4       in_p8_l4        drain_p8_l4        {iin_p8_l4}
Etrack_p8_l4    track_p8_l4     0  in_p8_l4 0      1
Vout_p8_l4      out_p8_l4       track_p8_l4        0.3
Xmirror_p8_l4   in_p8_l4 out_p8_l4 vdd 0           mirror_p8_l4

* ----------------------------------------------------------------------------
* mirror_nc1_l2: 4 um in, 4 um out, cascoded, 2.5 uA/um
* ----------------------------------------------------------------------------

Vsense_nc1_l2   vdd             feed_nc1_l2        0
Iin_nc1_l2      feed_nc1_l2     in_nc1_l2          {iin_nc1_l2}
Etrack_nc1_l2   track_nc1_l2    0  in_nc1_l2 0     1
Vout_nc1_l2     out_nc1_l2      track_nc1_l2       0.3
Xmirror_nc1_l2  in_nc1_l2 out_nc1_l2 0 0           mirror_nc1_l2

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
let iin_mirror_nc1_l2         = i(vsense_nc1_l2)
let vin_mirror_n1_l8          = v(in_n1_l8)
let vin_mirror_n4_l8          = v(in_n4_l8)
let vin_mirror_p1_l2          = v(in_p1_l2)
let vin_mirror_p8_l4          = v(in_p8_l4)
let vin_mirror_nc1_l2         = v(in_nc1_l2)
let vdd_supply                = v(vdd)
let iout_above_mirror_n1_l8   = -i(vout_n1_l8)
let iout_above_mirror_n4_l8   = -i(vout_n4_l8)
let iout_above_mirror_p1_l2   = i(vout_p1_l2)
let iout_above_mirror_p8_l4   = i(vout_p8_l4)
let iout_above_mirror_nc1_l2  = -i(vout_nc1_l2)
print iin_mirror_n1_l8 iin_mirror_n4_l8 iin_mirror_p1_l2 iin_mirror_p8_l4 iin_mirror_nc1_l2
print vin_mirror_n1_l8 vin_mirror_n4_l8 vin_mirror_p1_l2 vin_mirror_p8_l4 vin_mirror_nc1_l2
print vdd_supply
print iout_above_mirror_n1_l8 iout_above_mirror_n4_l8 iout_above_mirror_p1_l2 iout_above_mirror_p8_l4 iout_above_mirror_nc1_l2

* output 0.3 V below the input
alter vout_n1_l8 dc = -0.3
alter vout_n4_l8 dc = -0.3
alter vout_p1_l2 dc = -0.3
alter vout_p8_l4 dc = -0.3
alter vout_nc1_l2 dc = -0.3
op
let iout_below_mirror_n1_l8   = -i(vout_n1_l8)
let iout_below_mirror_n4_l8   = -i(vout_n4_l8)
let iout_below_mirror_p1_l2   = i(vout_p1_l2)
let iout_below_mirror_p8_l4   = i(vout_p8_l4)
let iout_below_mirror_nc1_l2  = -i(vout_nc1_l2)
print iout_below_mirror_n1_l8 iout_below_mirror_n4_l8 iout_below_mirror_p1_l2 iout_below_mirror_p8_l4 iout_below_mirror_nc1_l2
.endc

.end

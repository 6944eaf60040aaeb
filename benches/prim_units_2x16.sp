prim_units_2x16 current of one unit of the 2 by 16 unit-source array
* ============================================================================
* prim_units_2x16.sp current of one unit of units_2x16
* ============================================================================
* S sits at vdd, G at a fixed 0.675 V below S, and every group output at
* 0.6 V, with the ring at 0 V. A run is one mismatch sample and prints the
* current of the single unit on O1 as unit_ua.
*
* Kit devices of the unit's size (W 2 um in 2 fingers, L 2 um) at tt_27 give
* 5.05 uA at Vsg 0.675 V, with Vdsat 0.29 V against Vsd 0.6 V, so each unit
* stays 0.3 V inside saturation.
*
* signoff supplies the models, temperature, seed and cells and drops the
* .lib line below, which sets tt for a run of the deck with the cells
* included.

.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt

.param vdd  = 1.2
.param vsg  = 0.675
.param vout = 0.6

* ----------------------------------------------------------------------------
* Array
* ----------------------------------------------------------------------------

Vdd         s       0       {vdd}
Vsg         s       g       {vsg}
Vo1         o1      0       {vout}
Vrest       rest    0       {vout}
Xunits      g s o1 rest rest rest rest 0 units_2x16

* ----------------------------------------------------------------------------
* Analysis
* ----------------------------------------------------------------------------

.control
op
let unit_ua = 1e6 * i(vo1)
print unit_ua
.endc

.end

prim_pair_p gate-voltage offset of the pmos common-centroid pair
* ============================================================================
* prim_pair_p.sp    gate-voltage offset of the pair ccpair_p_l1
* ============================================================================
* Both devices are diode-connected from S at vdd and each gives the same
* ideal current to ground, so that V(GA) - V(GB) is the offset that a pair
* at this current would show at its gates. The n-well is tied to S inside
* the cell. A run is one mismatch sample and prints one offset_mv.
*
* The current is 15 uA a device (1.9 uA/um, W 8 um, L 1 um), where kit
* devices of the drawn size at tt_27 sit 0.20 V above the threshold that the
* model reports, with Id/gm 0.11 V. That is moderate inversion, the level at
* which an amplifier runs such a pair, and there the beta mismatch adds
* little beside the threshold mismatch.
*
* signoff supplies the models, temperature, seed and cells and drops the
* .lib line below, which sets tt for a run of the deck with the cells
* included.

.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt

.param vdd   = 1.2
.param ipair = 15u

* ----------------------------------------------------------------------------
* Pair
* ----------------------------------------------------------------------------

Vdd         vdd     0       {vdd}
Ia          ga      0       {ipair}
Ib          gb      0       {ipair}
Xpair       ga ga gb gb vdd 0 ccpair_p_l1

* ----------------------------------------------------------------------------
* Analysis
* ----------------------------------------------------------------------------

.control
op
let offset_mv = 1000 * (v(ga) - v(gb))
print offset_mv
.endc

.end

prim_pair gate-voltage offset of the nmos common-centroid pair
* ============================================================================
* prim_pair.sp      gate-voltage offset of the pair ccpair_n_l3
* ============================================================================
* Both devices are diode-connected and each takes the same ideal current
* from vdd, so that V(GA) - V(GB) is the offset that a pair at this current
* would show at its gates. A run is one mismatch sample and prints one
* offset_mv.
*
* The current is 20 uA a device (2.5 uA/um, W 8 um, L 3 um), where kit
* devices of the drawn size at tt_27 sit 0.21 V above the threshold that the
* model reports, with Id/gm 0.11 V. That is moderate inversion, the level at
* which an amplifier runs such a pair, and there the beta mismatch adds
* little beside the threshold mismatch.
*
* signoff supplies the models, temperature, seed and cells and drops the
* .lib line below, which sets tt for a run of the deck with the cells
* included.

.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt

.param vdd   = 1.2
.param ipair = 20u

* ----------------------------------------------------------------------------
* Pair
* ----------------------------------------------------------------------------

Vdd         vdd     0       {vdd}
Ia          vdd     ga      {ipair}
Ib          vdd     gb      {ipair}
Xpair       ga ga gb gb 0 0 ccpair_n_l3

* ----------------------------------------------------------------------------
* Analysis
* ----------------------------------------------------------------------------

.control
op
let offset_mv = 1000 * (v(ga) - v(gb))
print offset_mv
.endc

.end

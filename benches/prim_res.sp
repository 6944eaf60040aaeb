prim_res resistance of the rppd cells
* ============================================================================
* prim_res.sp       DC resistance of rppd cells against the drawn value
* ============================================================================
* PLUS sits at 0.1 V and MINUS and the ring at 0 V, and R is 0.1 V over the
* current. At 0.1 V the r3_cmc model is linear to 2e-5 (a bare 10 um rppd
* reads the same at 10 mV). tools/passives.py, the post step, prints R_drawn
* from the kit's typical sheet and head resistance and error_pct per cell.
*
* signoff supplies the models, temperature and cells and drops the .lib line
* below, which sets tt for a run of the deck with the cells included.

.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ

.param vr = 0.1

* ----------------------------------------------------------------------------
* Cells
* ----------------------------------------------------------------------------

Vp_rppd_500     p_rppd_500     0    {vr}
Xrppd_500       p_rppd_500     0 0  rppd_500

Vp_rppd_2k0     p_rppd_2k0     0    {vr}
Xrppd_2k0       p_rppd_2k0     0 0  rppd_2k0

Vp_rppd_10k     p_rppd_10k     0    {vr}
Xrppd_10k       p_rppd_10k     0 0  rppd_10k

Vp_rppd_20k     p_rppd_20k     0    {vr}
Xrppd_20k       p_rppd_20k     0 0  rppd_20k
Vp_rppd_81       p_rppd_81       0    {vr}
Xrppd_81        p_rppd_81       0 0  rppd_81
Vp_rppd_202      p_rppd_202      0    {vr}
Xrppd_202       p_rppd_202      0 0  rppd_202
Vp_rppd_67       p_rppd_67       0    {vr}
Xrppd_67        p_rppd_67       0 0  rppd_67
Vp_rppd_14k5     p_rppd_14k5     0    {vr}
Xrppd_14k5      p_rppd_14k5     0 0  rppd_14k5

* ----------------------------------------------------------------------------
* Analysis
* ----------------------------------------------------------------------------

.control
op
let r_ohm_rppd_500 = 0.1 / (-i(vp_rppd_500))
let r_ohm_rppd_2k0 = 0.1 / (-i(vp_rppd_2k0))
let r_ohm_rppd_10k = 0.1 / (-i(vp_rppd_10k))
let r_ohm_rppd_20k = 0.1 / (-i(vp_rppd_20k))
let r_ohm_rppd_81 = 0.1 / (-i(vp_rppd_81))
let r_ohm_rppd_202 = 0.1 / (-i(vp_rppd_202))
let r_ohm_rppd_67 = 0.1 / (-i(vp_rppd_67))
let r_ohm_rppd_14k5 = 0.1 / (-i(vp_rppd_14k5))
print r_ohm_rppd_500
print r_ohm_rppd_2k0
print r_ohm_rppd_10k
print r_ohm_rppd_20k
print r_ohm_rppd_81
print r_ohm_rppd_202
print r_ohm_rppd_67
print r_ohm_rppd_14k5
.endc

.end

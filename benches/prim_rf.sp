prim_rf unity current-gain frequency of the RF nmos cells
* ============================================================================
* prim_rf.sp        fT of RF nmos cells against bare kit devices
* ============================================================================
* Every device sits at Vds = vdd (1.2 V) and Vgs = 0.95 V. At tt 27 C the bare
* devices draw 3.4 mA in 16 um (0.21 mA/um), 23 mA in 100 um and 70 mA in
* 300 um (0.23 mA/um), near the top of the fT curve. The gate voltage is held
* fixed, so the drain current of a cell moves with the corner and with the
* source resistance of its wiring, and the ratio shows both.
*
* fT is where |id/ig| crosses 1. The gate takes an AC current, and its DC
* level arrives through a 1 H choke. The gate current is read in a 0 V source
* right at the gate, so any current lost into the choke does not count.
* VISO has a source of its own, so that the p-well to NBL current does not
* add to the drain current.
*
* signoff supplies the models, temperature and cells and drops the .lib line
* below, which sets tt for a run of the deck with the cells included.

.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt

.param vdd = 1.2
.param vgs = 0.95

* ----------------------------------------------------------------------------
* Supplies
* ----------------------------------------------------------------------------

Vbias   bias    0    {vgs}
Viso    iso     0    {vdd}

* ----------------------------------------------------------------------------
* rfnmos_w2_nf8 and its bare device
* ----------------------------------------------------------------------------

Vd_w2_nf8         d_w2_nf8         0                {vdd}
Ig_w2_nf8         0                drive_w2_nf8     dc 0 ac 1
Lg_w2_nf8         bias             drive_w2_nf8     1
Vg_w2_nf8         drive_w2_nf8     g_w2_nf8         0
Xcell_w2_nf8      d_w2_nf8 g_w2_nf8 0 0             rfnmos_w2_nf8

Vd_bare_w2_nf8    d_bare_w2_nf8    0                {vdd}
Ig_bare_w2_nf8    0                drive_bare_w2_nf8 dc 0 ac 1
Lg_bare_w2_nf8    bias             drive_bare_w2_nf8 1
Vg_bare_w2_nf8    drive_bare_w2_nf8 g_bare_w2_nf8   0
XMbare_w2_nf8     d_bare_w2_nf8 g_bare_w2_nf8 0 0   sg13_lv_nmos w=16u l=0.13u ng=8

* ----------------------------------------------------------------------------
* rfnmos_w5_nf20 and its bare device
* ----------------------------------------------------------------------------

Vd_w5_nf20        d_w5_nf20        0                {vdd}
Ig_w5_nf20        0                drive_w5_nf20    dc 0 ac 1
Lg_w5_nf20        bias             drive_w5_nf20    1
Vg_w5_nf20        drive_w5_nf20    g_w5_nf20        0
Xcell_w5_nf20     d_w5_nf20 g_w5_nf20 0 0           rfnmos_w5_nf20

Vd_bare_w5_nf20   d_bare_w5_nf20   0                {vdd}
Ig_bare_w5_nf20   0                drive_bare_w5_nf20 dc 0 ac 1
Lg_bare_w5_nf20   bias             drive_bare_w5_nf20 1
Vg_bare_w5_nf20   drive_bare_w5_nf20 g_bare_w5_nf20 0
XMbare_w5_nf20    d_bare_w5_nf20 g_bare_w5_nf20 0 0 sg13_lv_nmos w=100u l=0.13u ng=20

* ----------------------------------------------------------------------------
* rfnmos_w5_nf60 and its bare device
* ----------------------------------------------------------------------------

Vd_w5_nf60        d_w5_nf60        0                {vdd}
Ig_w5_nf60        0                drive_w5_nf60    dc 0 ac 1
Lg_w5_nf60        bias             drive_w5_nf60    1
Vg_w5_nf60        drive_w5_nf60    g_w5_nf60        0
Xcell_w5_nf60     d_w5_nf60 g_w5_nf60 0 0           rfnmos_w5_nf60

Vd_bare_w5_nf60   d_bare_w5_nf60   0                {vdd}
Ig_bare_w5_nf60   0                drive_bare_w5_nf60 dc 0 ac 1
Lg_bare_w5_nf60   bias             drive_bare_w5_nf60 1
Vg_bare_w5_nf60   drive_bare_w5_nf60 g_bare_w5_nf60 0
XMbare_w5_nf60    d_bare_w5_nf60 g_bare_w5_nf60 0 0 sg13_lv_nmos w=300u l=0.13u ng=60

* ----------------------------------------------------------------------------
* rfnmos_iso_w5_nf60 and its bare device
* ----------------------------------------------------------------------------

* Body B is tied to the source, VISO to vdd and VSS to ground.
Vd_iso_w5_nf60    d_iso_w5_nf60    0                {vdd}
Ig_iso_w5_nf60    0                drive_iso_w5_nf60 dc 0 ac 1
Lg_iso_w5_nf60    bias             drive_iso_w5_nf60 1
Vg_iso_w5_nf60    drive_iso_w5_nf60 g_iso_w5_nf60   0
Xcell_iso_w5_nf60 d_iso_w5_nf60 g_iso_w5_nf60 0 0 iso 0 rfnmos_iso_w5_nf60

Vd_bare_iso_w5_nf60  d_bare_iso_w5_nf60  0          {vdd}
Ig_bare_iso_w5_nf60  0                   drive_bare_iso_w5_nf60 dc 0 ac 1
Lg_bare_iso_w5_nf60  bias                drive_bare_iso_w5_nf60 1
Vg_bare_iso_w5_nf60  drive_bare_iso_w5_nf60 g_bare_iso_w5_nf60 0
XMbare_iso_w5_nf60   d_bare_iso_w5_nf60 g_bare_iso_w5_nf60 0 0 sg13_lv_nmos w=300u l=0.13u ng=60

* ----------------------------------------------------------------------------
* Analyses
* ----------------------------------------------------------------------------

.control
op
let id_rfnmos_w2_nf8_ma           = -1e3 * i(vd_w2_nf8)
let id_bare_w2_nf8_ma             = -1e3 * i(vd_bare_w2_nf8)
let id_rfnmos_w5_nf20_ma          = -1e3 * i(vd_w5_nf20)
let id_bare_w5_nf20_ma            = -1e3 * i(vd_bare_w5_nf20)
let id_rfnmos_w5_nf60_ma          = -1e3 * i(vd_w5_nf60)
let id_bare_w5_nf60_ma            = -1e3 * i(vd_bare_w5_nf60)
let id_rfnmos_iso_w5_nf60_ma      = -1e3 * i(vd_iso_w5_nf60)
let id_bare_iso_w5_nf60_ma        = -1e3 * i(vd_bare_iso_w5_nf60)
print id_rfnmos_w2_nf8_ma id_bare_w2_nf8_ma
print id_rfnmos_w5_nf20_ma id_bare_w5_nf20_ma
print id_rfnmos_w5_nf60_ma id_bare_w5_nf60_ma
print id_rfnmos_iso_w5_nf60_ma id_bare_iso_w5_nf60_ma

ac dec 40 100meg 1t

* current gain
let gain_w2_nf8                   = mag(i(vd_w2_nf8) / i(vg_w2_nf8))
let gain_bare_w2_nf8              = mag(i(vd_bare_w2_nf8) / i(vg_bare_w2_nf8))
let gain_w5_nf20                  = mag(i(vd_w5_nf20) / i(vg_w5_nf20))
let gain_bare_w5_nf20             = mag(i(vd_bare_w5_nf20) / i(vg_bare_w5_nf20))
let gain_w5_nf60                  = mag(i(vd_w5_nf60) / i(vg_w5_nf60))
let gain_bare_w5_nf60             = mag(i(vd_bare_w5_nf60) / i(vg_bare_w5_nf60))
let gain_iso_w5_nf60              = mag(i(vd_iso_w5_nf60) / i(vg_iso_w5_nf60))
let gain_bare_iso_w5_nf60         = mag(i(vd_bare_iso_w5_nf60) / i(vg_bare_iso_w5_nf60))

* unity crossings
meas ac fth_w2_nf8          when gain_w2_nf8=1          fall=1
meas ac fth_bare_w2_nf8     when gain_bare_w2_nf8=1     fall=1
meas ac fth_w5_nf20         when gain_w5_nf20=1         fall=1
meas ac fth_bare_w5_nf20    when gain_bare_w5_nf20=1    fall=1
meas ac fth_w5_nf60         when gain_w5_nf60=1         fall=1
meas ac fth_bare_w5_nf60    when gain_bare_w5_nf60=1    fall=1
meas ac fth_iso_w5_nf60     when gain_iso_w5_nf60=1     fall=1
meas ac fth_bare_iso_w5_nf60 when gain_bare_iso_w5_nf60=1 fall=1

* figures in GHz
let ft_rfnmos_w2_nf8_ghz          = fth_w2_nf8 / 1e9
let ft_bare_w2_nf8_ghz            = fth_bare_w2_nf8 / 1e9
let ft_rfnmos_w5_nf20_ghz         = fth_w5_nf20 / 1e9
let ft_bare_w5_nf20_ghz           = fth_bare_w5_nf20 / 1e9
let ft_rfnmos_w5_nf60_ghz         = fth_w5_nf60 / 1e9
let ft_bare_w5_nf60_ghz           = fth_bare_w5_nf60 / 1e9
let ft_rfnmos_iso_w5_nf60_ghz     = fth_iso_w5_nf60 / 1e9
let ft_bare_iso_w5_nf60_ghz       = fth_bare_iso_w5_nf60 / 1e9
print ft_rfnmos_w2_nf8_ghz ft_bare_w2_nf8_ghz
print ft_rfnmos_w5_nf20_ghz ft_bare_w5_nf20_ghz
print ft_rfnmos_w5_nf60_ghz ft_bare_w5_nf60_ghz
print ft_rfnmos_iso_w5_nf60_ghz ft_bare_iso_w5_nf60_ghz

* ratios, one ft_ratio line per cell
let ft_ratio_rfnmos_w2_nf8        = fth_w2_nf8 / fth_bare_w2_nf8
let ft_ratio_rfnmos_w5_nf20       = fth_w5_nf20 / fth_bare_w5_nf20
let ft_ratio_rfnmos_w5_nf60       = fth_w5_nf60 / fth_bare_w5_nf60
let ft_ratio_rfnmos_iso_w5_nf60   = fth_iso_w5_nf60 / fth_bare_iso_w5_nf60
print ft_ratio_rfnmos_w2_nf8 ft_ratio_rfnmos_w5_nf20
print ft_ratio_rfnmos_w5_nf60 ft_ratio_rfnmos_iso_w5_nf60

let ft_ratio = ft_ratio_rfnmos_w2_nf8
print ft_ratio
let ft_ratio = ft_ratio_rfnmos_w5_nf20
print ft_ratio
let ft_ratio = ft_ratio_rfnmos_w5_nf60
print ft_ratio
let ft_ratio = ft_ratio_rfnmos_iso_w5_nf60
print ft_ratio
.endc

.end

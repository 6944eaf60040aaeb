# ============================================================================
# mirror_nc1_l2           nmos cascode mirror 1:1, L 2 um, rppd bias
# ============================================================================
generator     cascode
type          nmos
wf            1.0
l             2.0
pattern       IOOI
dummies       1
resistor_w    0.5
resistor_l    60.0
resistor_gap  1.0
ring_width    0.6
ring_gap      1.0
ring_pitch    0.36

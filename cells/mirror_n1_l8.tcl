# ============================================================================
# mirror_n1_l8            nmos mirror 1:1, L 8 um
# ============================================================================
generator   mirror
type        nmos
wf          1.0
l           8.0
pattern     IOOI
dummies     1
ring_width  0.6
ring_gap    1.0
ring_pitch  0.36

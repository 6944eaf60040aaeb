# ============================================================================
# mirror_n4_l8            nmos mirror 1:4, L 8 um
# ============================================================================
generator   mirror
type        nmos
wf          1.0
l           8.0
pattern     OOIOO
dummies     1
ring_width  0.6
ring_gap    1.0
ring_pitch  0.36

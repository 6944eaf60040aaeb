# ============================================================================
# mirror_p8_l4            pmos mirror 1:8, L 4 um
# ============================================================================
generator   mirror
type        pmos
wf          2.0
l           4.0
pattern     OOOOIOOOO
dummies     1
ring_width  0.6
ring_gap    1.0
ring_pitch  0.36

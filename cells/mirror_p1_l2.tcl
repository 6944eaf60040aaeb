# ============================================================================
# mirror_p1_l2            pmos mirror 1:1, L 2 um
# ============================================================================
generator   mirror
type        pmos
wf          2.0
l           2.0
pattern     IOOI
dummies     1
ring_width  0.6
ring_gap    1.0
ring_pitch  0.36

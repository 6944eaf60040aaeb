# ============================================================================
# ccpair_p_l1             pmos common-centroid pair, L 1 um
# ============================================================================
generator   ccpair
type        pmos
wf          2.0
l           1.0
pattern     ABBA
dummies     1
ring_width  0.6
ring_gap    1.0
ring_pitch  0.36

# ============================================================================
# ccpair_n_l3             nmos common-centroid pair, L 3 um
# ============================================================================
generator   ccpair
type        nmos
wf          2.0
l           3.0
pattern     ABBA
dummies     1
ring_width  0.6
ring_gap    1.0
ring_pitch  0.36

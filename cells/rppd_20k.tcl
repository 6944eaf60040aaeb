# ============================================================================
# rppd_20k                rppd of 20 kohm in three stripes
# ============================================================================
generator   rppd
w           1.0
l           24.065
segments    3
ps          0.18
ring        1
ring_width  0.6
ring_gap    1.0
ring_pitch  0.36

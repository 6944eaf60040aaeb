# ============================================================================
# rppd_67                PA source damping resistor, 67 ohm
# ============================================================================
generator   rppd
w           4.0
l           0.765
segments    1
ps          0.18
ring        0
ring_width  0.6
ring_gap    1.0
ring_pitch  0.36

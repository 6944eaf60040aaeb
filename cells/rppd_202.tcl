# ============================================================================
# rppd_202               PA gate damping resistor, 202 ohm
# ============================================================================
generator   rppd
w           1.0
l           0.515
segments    1
ps          0.18
ring        0
ring_width  0.6
ring_gap    1.0
ring_pitch  0.36

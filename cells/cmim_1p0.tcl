# ============================================================================
# cmim_1p0                MIM array of 1.0 pF, 2 by 2 units
# ============================================================================
generator   cmimarray
unit_w      12.9
unit_l      12.9
nx          2
ny          2
ring        0
ring_width  0.6
ring_gap    1.0
ring_pitch  0.36

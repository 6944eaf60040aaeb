# ============================================================================
# cmim_5p4_ring           C_dec, 5.4 pF in 4 by 4 units with a ring
# ============================================================================
generator   cmimarray
unit_w      15.0
unit_l      15.0
nx          4
ny          4
ring        1
ring_width  0.6
ring_gap    1.0
ring_pitch  0.36

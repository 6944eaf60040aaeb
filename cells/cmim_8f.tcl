# ============================================================================
# cmim_8f                PA gate damping capacitor, 8.3 fF in one unit
# ============================================================================
generator   cmimarray
unit_w      2.3
unit_l      2.3
nx          1
ny          1
ring        0
ring_width  0.6
ring_gap    1.0
ring_pitch  0.36

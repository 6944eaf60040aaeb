# ============================================================================
# cmim_0p36              PA source damping capacitor, 0.36 pF in 2 by 2 units
# ============================================================================
generator   cmimarray
unit_w      7.655
unit_l      7.655
nx          2
ny          2
ring        0
ring_width  0.6
ring_gap    1.0
ring_pitch  0.36

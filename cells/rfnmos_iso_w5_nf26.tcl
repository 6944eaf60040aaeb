# ============================================================================
# rfnmos_iso_w5_nf26      PA follower, 26 fingers, in an isolated p-well
# ============================================================================
generator   rfnmos
wf          5.0
nf          26
l           0.13
gate_bus    0.8
bar         4.0
ring_width  0.6
ring_gap    1.0
ring_pitch  0.36
iso         1
well_width  2.0
stack       5
imean       17.0

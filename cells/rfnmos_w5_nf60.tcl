# ============================================================================
# rfnmos_w5_nf60          PA follower, 60 fingers of 5 um
# ============================================================================
generator   rfnmos
wf          5.0
nf          60
l           0.13
gate_bus    0.8
bar         4.0
ring_width  0.6
ring_gap    1.0
ring_pitch  0.36
iso         0
well_width  2.0
stack       2
imean       0.0

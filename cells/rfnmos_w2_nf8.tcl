# ============================================================================
# rfnmos_w2_nf8           small RF nmos, 8 fingers of 2 um
# ============================================================================
generator   rfnmos
wf          2.0
nf          8
l           0.13
gate_bus    0.5
bar         1.0
ring_width  0.6
ring_gap    1.0
ring_pitch  0.36
iso         0
well_width  2.0
stack       2
imean       0.0

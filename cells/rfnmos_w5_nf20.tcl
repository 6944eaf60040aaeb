# ============================================================================
# rfnmos_w5_nf20          RF nmos, 20 fingers of 5 um
# ============================================================================
generator   rfnmos
wf          5.0
nf          20
l           0.13
gate_bus    0.5
bar         1.5
ring_width  0.6
ring_gap    1.0
ring_pitch  0.36
iso         0
well_width  2.0
stack       2
imean       0.0

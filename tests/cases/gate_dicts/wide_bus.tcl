# ============================================================================
# wide_bus.tcl            an RF nmos dict with a gate bus past its limit
# ============================================================================
generator   rfnmos
wf          5.0
nf          20
l           0.13
gate_bus    2.005
bar         1.5
ring_width  0.6
ring_gap    1.0
ring_pitch  0.36
iso         0
well_width  2.0

# ============================================================================
# gring_n_20              ntap ring in NWell, pmos test device
# ============================================================================
generator   guardring
kind        ntap
inner_w     20.0
inner_h     20.0
width       0.6
pitch       0.36
device      pmos

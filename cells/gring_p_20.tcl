# ============================================================================
# gring_p_20              ptap ring 20 um inside, nmos test device
# ============================================================================
generator   guardring
kind        ptap
inner_w     20.0
inner_h     20.0
width       0.6
pitch       0.36
device      nmos

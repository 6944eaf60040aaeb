# ============================================================================
# gring_p_200             ptap ring 200 um inside, nmos test device
# ============================================================================
generator   guardring
kind        ptap
inner_w     200.0
inner_h     200.0
width       1.0
pitch       0.5
device      nmos

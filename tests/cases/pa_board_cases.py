# ============================================================================
# pa_board_cases.py       wrong board includes made from the real one
# ============================================================================
# Each case is benches/pa_board.inc with a few lines replaced, and the words
# that the order check must print for it. The real include must pass.

CASES = {
    # the input package between the source and the board network
    "package_before_board": (
        [("Lin_brd     rf_in       in_b1", "Lin_brd     lead_in     in_b1"),
         ("Cin_brd     in_b2       lead_in", "Cin_brd     in_b2       in     "),
         ("Lgate_brd   lead_in     gate_b1", "Lgate_brd   in          gate_b1"),
         ("Cpkg_in     lead_in     0", "Cpkg_in     rf_in       0"),
         ("Lpkg_in     lead_in     in_p1", "Lpkg_in     rf_in       in_p1"),
         ("Rpkg_in     in_p1       in ", "Rpkg_in     in_p1       lead_in ")],
        "board element Lin_brd after package"),

    # the gate inductor and DC block hung on the die side of the bond wire
    "gate_inductor_on_die": (
        [("Lgate_brd   lead_in     gate_b1", "Lgate_brd   in          gate_b1")],
        "Lgate_brd"),

    # the output tank on the die side of the bond wire
    "tank_on_die": (
        [("Lload_brd   rf_out      load_b1", "Lload_brd   out         load_b1"),
         ("Cout_brd    rf_out      0", "Cout_brd    out         0")],
        "Lload_brd"),

    # the lead capacitance on the source side of the input board network
    "lead_cap_on_source": (
        [("Cpkg_in     lead_in     0", "Cpkg_in     rf_in       0")],
        "Cpkg_in"),

    # no bond wire on the output
    "no_package_out": (
        [("Rpkg_out    out         out_p1      {r_bond}\n", ""),
         ("Lpkg_out    out_p1      rf_out      {l_bond}", "Lout_brd    out         rf_out      {l_bond}")],
        "no package element"),

    # the die ground tied straight to the board ground
    "no_ground_return": (
        [("Lpkg_vss    vss         0           {l_gnd}", "Rgnd_brd    vss         0           1m")],
        "VSS"),

    # an inductor of Q 6 in place of 12
    "load_q_six": (
        [("Rload_brd   load_b1     0           {two_pi * f_q * l_load / q_ind}",
          "Rload_brd   load_b1     0           {2 * two_pi * f_q * l_load / q_ind}")],
        "Lload_brd"),

    # a bond wire of 0.5 nH
    "short_bond": (
        [(".param l_bond = 1.0n", ".param l_bond = 0.5n")],
        "Lpkg_in"),

    # a cut line and an unknown element
    "garbled": (
        [("Cdc_brd     gate_b2     0           {c_dc}", "Cdc_brd     gate_b2")],
        "unparsed"),
    "unknown_element": (
        [("Cdc_brd     gate_b2     0           {c_dc}", "Edc_brd     gate_b2     0   in 0  2")],
        "unparsed"),

    # a value that names no parameter
    "unknown_parameter": (
        [("{c_out}", "{c_tank}")],
        "c_tank"),
}

* ============================================================================
* pa_board.inc      PA board networks and package, read by every PA bench
* ============================================================================
* The order on each signal pin is source, board network, package, die. The
* bench attaches its source to rf_in, its load to rf_out and its supply to
* vdd_board, and places the PA on the die nets in, out, vdd and vss. Package
* elements carry pkg in their names, and tests/test_pa_board.py holds that
* order against this file.
*
* Every board inductor has a series R of 2 pi 2.45 GHz L / 12 (Q = 12 at
* 2.45 GHz), which also drops its DC current.

* ----------------------------------------------------------------------------
* Board values
* ----------------------------------------------------------------------------

.param l_in   = 0.435n
.param c_in   = 0.295p
.param l_gate = 6.54n
.param c_dc   = 33p
.param l_load = 4.21n
.param c_out  = 1.16p
.param q_ind  = 12
.param f_q    = 2.45e9
.param two_pi = 6.283185307179586

.param l_bond = 1.0n
.param r_bond = 0.1
.param c_lead = 0.2p
.param l_gnd  = 0.1n

* ----------------------------------------------------------------------------
* Input: L_in and C_in in series, L through the DC block C at the gate lead
* ----------------------------------------------------------------------------

Lin_brd     rf_in       in_b1       {l_in}
Rin_brd     in_b1       in_b2       {two_pi * f_q * l_in / q_ind}
Cin_brd     in_b2       lead_in     {c_in}
Lgate_brd   lead_in     gate_b1     {l_gate}
Rgate_brd   gate_b1     gate_b2     {two_pi * f_q * l_gate / q_ind}
Cdc_brd     gate_b2     0           {c_dc}

Cpkg_in     lead_in     0           {c_lead}
Lpkg_in     lead_in     in_p1       {l_bond}
Rpkg_in     in_p1       in          {r_bond}

* ----------------------------------------------------------------------------
* Output: bond wire, then L_load with C_out across it at the output lead
* ----------------------------------------------------------------------------

Rpkg_out    out         out_p1      {r_bond}
Lpkg_out    out_p1      rf_out      {l_bond}
Cpkg_out    rf_out      0           {c_lead}

Lload_brd   rf_out      load_b1     {l_load}
Rload_brd   load_b1     0           {two_pi * f_q * l_load / q_ind}
Cout_brd    rf_out      0           {c_out}

* ----------------------------------------------------------------------------
* Supply and ground return
* ----------------------------------------------------------------------------

Cpkg_vdd    vdd_board   0           {c_lead}
Lpkg_vdd    vdd_board   vdd_p1      {l_bond}
Rpkg_vdd    vdd_p1      vdd         {r_bond}

Lpkg_vss    vss         0           {l_gnd}

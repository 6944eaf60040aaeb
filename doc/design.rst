=====================
Kit design and status
=====================

1 Design
========

The kit draws each primitive in Magic from a parameter dict. A generator checks the dict, draws the repeated part once as a unit cell, places it as one array reference, and draws the rest as plain paint in the cell. Rule values come from "SG13G2 Layout Rules", Rev. 0.4, and are kept in ``kit/rules.tcl`` with the section of each group. All coordinates are snapped to the 5 nm grid of Section 3.1.

Magic draws a via as its cut area plus a border of 5 nm, and writes no cut where the drawn area is narrower than the cut and both borders. The kit therefore draws Via1 areas 0.20 um wide for the 0.19 um cut.

2 RF nmos
=========

2.1 Structure
-------------

The device is a row of sg13_lv_nmos fingers of width ``wf`` and length ``l``. A finger pair (source column, gate, drain column, gate) is the unit cell, and the last source column is drawn in the cell. Each source and drain column carries contacts, a Metal1 strap and a Via1 column up to a Metal2 column. Drain columns rise to a Metal2 drain bar above the device and source columns fall to a Metal2 source bar below it, so the two combs never cross. Each gate is contacted at both ends on a poly bar, under a Metal1 gate bus of width ``gate_bus``. The two buses are joined by Metal1 straps at both ends of the row, so the gate is driven from both ends. The bars sit 0.3 um beyond the gate buses and do not overlap them, which keeps the gate to drain wiring capacitance low. A closed ptap ring (VSS) surrounds the device at ``ring_gap``.

The ports are listed in the following table.

.. list-table::
   :header-rows: 1

   * - Port
     - Layer
     - Place
   * - D
     - Metal2
     - drain bar
   * - G
     - Metal1
     - left gate strap
   * - S
     - Metal2
     - source bar
   * - B (iso 1 only)
     - Metal1
     - body ring in the isolated p-well
   * - VISO (iso 1 only)
     - Metal1
     - ntap ring over the nBuLay edge
   * - VSS
     - Metal1
     - substrate ring

2.2 Current capacity
--------------------

The ratings are those of "SG13G2 Process Specification", Section 2.15, which gives them for 11 years at 105 C; the kit takes them as the ratings at 85 C, since electromigration life grows as the temperature falls. Metal1 carries 0.36 mA up to 0.36 um and 1 mA/um above, Metal2 to Metal5 0.6 mA up to 0.3 um and 2 mA/um above, TopMetal1 15 mA/um and TopMetal2 16 mA/um, a contact 0.3 mA, a Via1 to Via4 cut 0.4 mA, a TopVia1 1.4 mA and a TopVia2 10 mA (``kit/rules.tcl``).

The key ``stack`` (2 to 5) stacks each source and drain column and both bars from Metal2 up to Metal``stack``. With a stack above 2 the contacts and vias of a column are drawn as one tile (a contact and one cut of each via level, one over the other) arrayed along the column at the Via1 pitch of 0.41 um, which GDS stores as one reference: 12 tiles on a 5 um finger. The key ``imean`` (mA) is the design's mean drain current. The build log prints every path with its drawn size, its rating and, with ``imean`` above 0, its current and ratio, and a dict whose ``imean`` passes the rating of any path is refused in one line that names the path (``jasrf::rfnmos::check``). Each column serves two fingers and carries ``imean`` times 2 / ``nf``; each bar is rated for the whole of ``imean``, as if fed at one end. Beyond the Activ only Metal2 to Metal``stack`` reach the bar, so the column is rated on those layers alone.

The PA follower rfnmos_iso_w5_nf26 (26 fingers of 5 um, ``bar`` 4 um, ``stack`` 5) is sized for 17 mA, the mean current at P1dB of the architecture's second feasibility design (20.4 mW from 1.2 V), until pa_large measures it. Its build log gives the following table, which ``tests/kit.test`` (tests em-paths, em-edge, em-past-column, em-past-bar) holds against the hand calculation written in its comments.

.. list-table::
   :header-rows: 1

   * - Path
     - Drawn
     - Rating
     - Current at 17 mA
     - Ratio
   * - contacts of one column
     - 12 cuts
     - 3.6 mA
     - 1.31 mA
     - 0.36
   * - Via1 to Via4 of one column, each level
     - 12 cuts
     - 4.8 mA
     - 1.31 mA
     - 0.27
   * - column, Metal2 to Metal5
     - 0.26 um each
     - 2.4 mA
     - 1.31 mA
     - 0.54
   * - drain or source bar, Metal2 to Metal5
     - 4 um each
     - 32 mA
     - 17 mA
     - 0.53

The column binds: the dict allows up to 31.2 mA. The other RF cells keep ``stack 2`` and ``imean 0``, so their layout is as before, each column a Metal1 and Metal2 column of 0.36 mA and 0.6 mA with 14 contacts (4.2 mA) and 12 Via1 cuts (4.8 mA), and each 4 um Metal2 bar 8 mA. The paths of the PA block beyond the follower (the TopVia1 fields over the bars, the straps to C_b and OUT and the pins) are rated in the PA design document, Section 10.3.

2.3 Isolated variant
--------------------

With ``iso 1`` the device and a body ring (B) sit in a p-well isolated by nBuLay. An NWell ring of ``well_width`` with an ntap ring (VISO) closes the well, and the substrate ring (VSS) lies outside. The dimensions follow Section 6.5 of the layout rules. The NWell lies 0.5 um from the body ring (nmosi.c is 0.39 um), the nBuLay ends 0.3 um inside the outer NWell edge so that NWell and nBuLay overlap by 1.7 um all round (nmosi.d is 0.62 um), and the nBuLay encloses the body ring by 2.2 um (nmosi.b is 1.24 um).

Magic extracts the fingers with their body on the p-well net, and ``signoff run`` passes drc, lvs, pex and lef for rfnmos_iso_w5_nf60 against a schematic whose device body is pin B. No 'tool:' row was needed. The p-well to nBuLay junction is not extracted, so the PA bench must add it at OUT, as the architecture states.

2.4 Other dicts
---------------

Beyond the configured cells, three more dicts were built and run once through ``signoff run --only drc,lvs,lef`` in a throwaway configuration: 4 fingers of 1 um at l = 0.5 um, an isolated device of 2 fingers of 0.5 um with the narrowest rings, and an ntap ring of 7.33 by 6.01 um with a 2.5 um width and a 0.41 um pitch around its test pmos. All three passed. A first try of the ring at 3.01 um of inner height put the test device across the ring, and led to the check of the inner size in ``jasrf::guardring::check``.

2.5 Gate resistance
-------------------

The gate resistance of each RF cell is calculated from its dict by ``jasrf::rfnmos::gate_network`` and ``jasrf::rfnmos::rg_ohm`` in ``kit/rfgate.tcl``. The network takes its sizes from the same rule values and derived sizes that the drawing uses, and the build log prints rg_ohm with its parts for each cell. The sheet and contact resistances are the targets of "SG13G2 Process Specification", Rev. 1.2. They are 7.0 ohm/sq for salicided n+ GatPoly (RSNRSIL, Section 2.7), 110 mohm/sq for Metal1 (RSMET1, Section 2.13) and 15 ohm a contact from Metal1 to silicide on n+ GatPoly (RCM1NPLY, Section 2.14).

The drawn network holds the following pieces.

- Each finger is poly of length ``wf`` and width ``l`` over the Activ. It is contacted at both ends, so it counts a twelfth of its end-to-end resistance.
- Each end adds a stub of Gat.c (0.18 um) of finger poly up to the poly bar, a landing of Cnt.d (0.07 um) of bar poly 0.16 um wide up to the contact, and one contact. The two ends of a finger are in parallel, and so are the fingers.
- The Metal1 buses are distributed lines with a tap at each finger centre. A segment counts with the square of the share of the fingers that it feeds, which holds while the bus is small against a finger.
- The gate is taken to be driven at mid-height of the left strap (port G). The port is the whole strap and the block wire is not drawn yet, so the middle was chosen because it feeds the top and bottom buses alike, and the equal feed at both finger ends is what the twelfth rests on. Each half of the strap then carries half the current, and the right strap carries none. A block wire that lands along the whole strap removes the strap part.
- The poly bars run beside the buses at more than a hundred times their resistance a finger pitch, so the calculation leaves them out and the ladder below keeps them.

The parts are given in the following table, from ``make rg-table`` on c329227 (2026-12-23). They agree with the calculation of the design review for the follower (about 0.37 ohm of fingers, 0.2 ohm of contacts and stubs and 0.7 ohm of bus). The ends here include the landing, the buses include the 1.0 um from the strap to the first finger, and the strap part was not in the review's figure.

.. list-table::
   :header-rows: 1

   * - Cell
     - Fingers, ohm
     - Ends, ohm
     - Buses, ohm
     - Strap, ohm
     - rg_ohm
   * - rfnmos_w2_nf8
     - 1.122
     - 1.735
     - 0.217
     - 0.160
     - 3.233
   * - rfnmos_w5_nf20
     - 1.122
     - 0.694
     - 0.440
     - 0.325
     - 2.581
   * - rfnmos_w5_nf60
     - 0.374
     - 0.231
     - 0.753
     - 0.213
     - 1.571
   * - rfnmos_iso_w5_nf60
     - 0.374
     - 0.231
     - 0.753
     - 0.213
     - 1.571

The second source is ``tools/gate_resistance.py``. It writes the same drawn network as an RC ladder in SPICE, with ten segments a finger, the stubs, landings, contacts and bar pieces as lumped resistors, and both buses cut at the finger taps and joined by both straps. It drives the middle of the left strap in an AC run of ngspice at 2.45 GHz and reads Re(Zin). The gate capacitance of a finger is spread trapezoidally, with half a share at the two end nodes, because with the end nodes left bare a lone finger reads 22% high. It is the capacitance of one sg13_lv_nmos finger (w = ``wf``, ng = 1, rfmode=0) from the kit model at tt, 27 C, Vgs 0.7 V and Vds 1.2 V, taken as PSP103's intrinsic ``cgg`` plus the overlap terms ``cgsol`` and ``cgdol`` of the operating point. omega R C of a finger is about 0.02, so Re(Zin) hardly depends on that value. The ladder of the follower reads a reactance of -133 ohm against 1.56 ohm of resistance.

The kit model's own figure is taken from N one-finger sg13_lv_nmos instances in parallel (w = ``wf``, l, ng = 1, rfmode=1) at the same bias, as Re(Zin) at the gate less the same with rfmode=0. The two estimates are not fitted to each other. The model adds a fixed 40 ohm to every instance, so it reads high for short fingers. The figures are given in the following table, which is ``build/rg_table.rst`` of the same run.

.. list-table::
   :header-rows: 1

   * - Cell
     - rg_ohm
     - Ladder, ohm
     - Ladder against rg_ohm
     - Model, ohm
     - rfmode=0 term, ohm
     - Cgg a finger, fF
   * - rfnmos_w2_nf8
     - 3.233
     - 3.221
     - -0.4%
     - 9.913
     - 6.263
     - 3.240
   * - rfnmos_w5_nf20
     - 2.581
     - 2.567
     - -0.5%
     - 3.166
     - 1.002
     - 8.142
   * - rfnmos_w5_nf60
     - 1.571
     - 1.564
     - -0.5%
     - 1.055
     - 0.334
     - 8.142
   * - rfnmos_iso_w5_nf60
     - 1.571
     - 1.564
     - -0.5%
     - 1.055
     - 0.334
     - 8.142

For the follower the model deck reads 1.389 ohm with rfmode=1 and 0.334 ohm with rfmode=0, as the review did (1.39 and 0.33 ohm). Its operating point gives rg = 70.8 ohm an instance, or 1.180 ohm over 60, and the model figure lies 11% below that. rfmode=1 selects the non-quasi-static form of the model (sg13g2_lv_nmos_psp_rf on pspnqs103va), which also moves the channel term, so the difference is not rg alone. With 20 and 40 segments the follower's ladder reads 1.566 and 1.567 ohm, and the rest of the 0.3% gap to rg_ohm is the current that the bars carry and the unequal draw of the fingers.

``tests/test_gate_resistance.py`` requires the ladder within 15% of rg_ohm for all four cells. A copy of the kit with the one-end third in place of the twelfth, and a copy with the poly sheet resistance doubled, each made by a textual substitution in a temporary folder, give an rg_ohm outside that band around the ladder of the unchanged kit for every cell. The ladder reads the same network as the calculation, so a wrong sheet value in the kit itself would move both and stay inside the band. A lone finger of 120 ohm in the ladder reads 9.90 ohm against a twelfth of 10 ohm, and 12.2 ohm with the end nodes left without capacitance. The model figure of the follower must lie within 15% of the operating-point rg over 60. A missing, garbled or out-of-range dict, a dict of another generator, an unparsed or incomplete network and garbled ngspice output each fail with a one-line error. ``tests/kit.test`` holds rg_ohm of rfnmos_w2_nf8 and its parts against a hand calculation written in its comments (tests rg-hand and rg-parts), and only that calculation catches a wrong sheet value. The model deck takes 0.2 to 0.6 CPU-s per cell and the ladder under 0.05 CPU-s.

3 Guard ring
============

A ring is built from three tiles: a side tile one contact column wide, its turned copy, and a corner square of the ring width. Each side is one array of side tiles at the contact pitch, centred on the side, with plain Activ and Metal1 filling the leftover at both ends. The corner contact is inset so that it keeps Cnt.b1 (0.20 um) to the first side contact whatever the leftover. The ntap kind gets NWell over the ring and all inside it, with NW.e of enclosure.

The sign-off LVS refuses a schematic without a device for an analog cell. A bare ring is a single wire, so each ring cell holds one test transistor of 1 um by 0.13 um, 2 um from the inner corner, with its body tied through the ring: an nmos in a ptap ring and a pmos in an ntap ring. LVS then shows that the ring ties the body, and the device stays within the 20 um of LU.a and LU.b from its tie whatever the ring's size.

4 rppd resistor
===============

4.1 Structure
-------------

``kit/rppd.tcl`` draws an rppd of width ``w`` as ``segments`` vertical stripes of straight length ``l``, ``ps`` apart. Stripe k is joined to stripe k + 1 by a bend, a bar ``w`` high across both stripes and the space between them, above the stripes for even k and below them for odd k. The number of bends is therefore ``segments - 1``, the b of the kit's PCell, and ``l`` is the PCell's l. Each end of the resistor carries a poly head with one row of contacts 0.20 um from the body (Rppd.c asks for exactly 0.20 um to the salicide block) and a Metal1 pad over it. PLUS is the head below the first stripe and MINUS the head at the free end of the last stripe. A closed ptap ring (VSS) at ``ring_gap`` from the poly ties the body, which the rppd model takes as its third terminal. With ``ring 0`` the generator draws one ptap strip of the ring's width at ``ring_gap`` left of the poly in place of the ring, as the tie of a resistor that a block's ring surrounds; such a cell is not in the ring bench. The contacts of each head are one contact tile arrayed across it, at the positions that Magic's output rule for contacts (0.16 um cuts 0.18 um apart) gives one box, so the geometry is that of a single box and the GDS holds one reference a head.

With three stripes or more a bend runs beside each head, and its salicide block would come within Sal.e of the head contacts. The two end stripes then reach 1.42 um (``w`` + 0.42 um at w = 1 um) past the bend rows. The PCell's l of such a resistor is its whole straight length over the stripe count, which the generator reports and the schematic carries (25.0117 um for rppd_20k, whose stripes are drawn 24.065 um long).

Magic 8.3 writes the body on PolyRes (128/0) and the heads on GatPoly, but no EXTBlock (111/0), since its output rule for that layer yields nothing. Without EXTBlock the resistor is no device to the sign-off LVS. ``tools/extblock.py`` therefore runs after Magic in the gds target and adds EXTBlock 0.18 um around all poly that touches PolyRes (Rppd.d), with gaps under EXTB.b closed. A GDS without PolyRes is left as written. Its tests, in ``tests/test_extblock.py`` with cases from ``tests/cases/extblock_cases.py``, cover a resistor beside a gate that must stay uncovered, two resistors 0.25 um apart that must share one shape, a resistor in an arrayed subcell, a second run that must change nothing, a cell with no resistor, and a missing, garbled, truncated or ambiguous input, which must fail. A last test checks the enclosure on every built rppd cell.

``signoff extract`` gives a bent resistor the PCell's w, l, b and ps, so the extracted netlist and the kit's bend formula agree. Magic alone reports the area over the width, which counts each bend as 2 w + ps where the kit counts 2 w / 1.85 + ps.

The kit's xschem symbol writes w, l and b but no ps, so a schematic simulates the model's default of 0.18 um. Every cell of this landing uses ps = 0.18 um, which ``tests/test_passives.py`` checks together with w, l and b of each schematic against the drawn size.

4.2 Cells
---------

The cells are listed in the following table. R is the typical value of the kit model for the drawn size.

.. list-table::
   :header-rows: 1

   * - Cell
     - w, um
     - Stripes, l, um
     - R, ohm
     - Use
   * - rppd_500
     - 1.0
     - 1, 1.675
     - 500.3
     - low end of the range
   * - rppd_2k0
     - 1.0
     - 1, 7.51
     - 1999.5
     - straight resistor of the DAC reference
   * - rppd_10k
     - 1.0
     - 2, 18.69
     - 9999.2
     - R_Bias
   * - rppd_20k
     - 1.0
     - 3, 24.065
     - 19999.1
     - top of the range

R_Bias is estimated at 10 kohm from the feasibility network of the architecture. At 2.45 GHz the gate node carries the board inductor L of the input network (7.5 nH, 115 ohm of reactance) with Q = 12, a parallel loss of about 1.4 kohm. R_Bias lies across that node, so 10 kohm adds about a seventh to the loss of the network, while a tenth of it dominates the loss, which is the S21 drop that the fault r_bias_tenth must show. The board's DC block C (33 pF) lies on the gate's DC path through L, so R_Bias also sets a bias time constant of 0.33 us. The PA sizing of phase 3 fixes the final value.

All four cells are 1 um wide, so that the head resistance (70 ohm for both heads) and the width offset of the model stay small beside the body. Their GDS files are 5.7 to 6.4 KB.

The parts of the PA are cells of their own with ``ring 0``, placed in the PA block's ring: rppd_81, the gate stopper (w 4 um, l 0.985 um, 81.3 ohm), rppd_202 and rppd_67, the gate and source damping resistors (w 1 um, l 0.515 um, 202 ohm, and w 4 um, l 0.765 um, 67.1 ohm), and rppd_14k5, R_Bias in two stripes of 27.465 um (b = 1), which the kit model at 27 C reads as 14.508 kohm (``make pa-parts`` on 9ac0c9c) against 14.51 kohm for the straight 56.2 um of the window study. Their GDS files are 2.4 to 2.7 KB.

4.3 Other dicts
---------------

Beyond the configured cells, five rppd dicts at the edges of the generator's ranges were built with ``tools/extblock.py`` applied and run once through the kit's two KLayout decks with the command lines that signoff uses: 0.5 um by 0.5 um straight, 0.5 um in three stripes of 2 um, 10 um in four stripes of 3 um, 0.5 um in five stripes at ps = 5 um, and 2 um in two stripes of 1 um, all with a ring of 0.3 um at the least ``ring_gap`` of 0.6 um. None gave a violation. LVS was not run on them.

5 cap_cmim array
================

5.1 Structure
-------------

``kit/cmimarray.tcl`` draws one unit and places it ``nx`` by ``ny`` times as one array reference. A unit is a MIM of ``unit_w`` by ``unit_l`` with its TopVia1 field (Magic's ``mimcc``, 0.42 um cuts 0.36 um inside the MIM), a Metal5 plate 0.6 um larger on every side (MIM.c) and a TopMetal1 plate of the same size. Units sit 1.2 um apart, more than MIM.b, so that neighbouring Metal5 plates abut into one bottom plate and the TopMetal1 plates into one top plate. Outside the MIM both sheets are then 1.2 um strips, far from the 30 um at which the slit rules start. TOP is labelled on the TopMetal1 rim above the top row and BOT on the Metal5 rim below the bottom row. With ``ring 1`` a closed ptap ring (VSS) surrounds the array at ``ring_gap``.

The TopVia1 cuts over the MIM are one tile of a single cut arrayed over it, at the positions that Magic's output rule for ``mimcc`` (a 0.36 um border, 0.42 um cuts 0.84 um apart) gives one box of the MIM's size: 12 by 12 on a 15 um unit. Built with a single box and with the tile, cmim_27p5 and cmim_1p0 gave the same TopVia1, MIM, Metal5 and TopMetal1 shapes to the last database unit (an XOR of the flattened GDS on this tree), and cmim_27p5 fell from 9.9 KB to 1.1 KB. Before the tile, a 2 by 2 array of 30 um units with a ring wrote 39 KB, which is why ``unit_w`` and ``unit_l`` stop at 30 um. The extracted netlist holds one cap_cmim per unit with the top plate first, and LVS merges them against one schematic instance per unit (``C1[80:0]`` in xschem, not m=).

5.2 Cells
---------

The cells are listed in the following table. C is the typical value of the kit model, 1.5 fF/um2 of area and 0.04 fF/um of edge.

.. list-table::
   :header-rows: 1

   * - Cell
     - Units
     - Unit, um
     - C, pF
     - GDS
     - Use
   * - cmim_1p0
     - 2 by 2
     - 12.9
     - 1.007
     - 1.1 KB
     - near 1 pF
   * - cmim_5p4_ring
     - 4 by 4
     - 15
     - 5.438
     - 5.7 KB
     - C_dec of the DAC, with a ring
   * - cmim_27p5
     - 9 by 9
     - 15
     - 27.53
     - 1.1 KB
     - C_b

The two damping capacitors of the PA are cells of their own without a ring: cmim_8f, one unit of 2.3 um (8.3 fF), and cmim_0p36, 2 by 2 units of 7.655 um (356.5 fF in the kit model at 27 C, against 356.4 fF for the one 15.36 um device of the window study; ``make pa-parts`` on 9ac0c9c).

C_b is estimated at 27.5 pF, the value of the review's second feasibility design. It grounds the follower drain with 2.4 ohm at 2.45 GHz, and with the 1.1 nH of bond wire and ground return it resonates near 0.91 GHz, well below the band. At a twentieth (1.4 pF) that resonance moves to 4.1 GHz, near the minimum of K, which is the case that cb_twentieth_kf holds against kf_min. C_dec is a first value for the VBIAS node of the DAC and is fixed in phase 6.

6 Matched devices
=================

6.1 Finger row
--------------

The mirror, the pair and the unit-source array are drawn from one finger row in ``kit/fingers.tcl``. The row holds sg13_lv_nmos or sg13_lv_pmos fingers of width ``wf`` and length ``l``. Its unit cell is one diffusion column (contacts, Metal1, Via1 and Metal2) with the gate to its right, placed as one array along the row, and the last column is drawn in the cell. Each gate takes a poly pad with its contact either above or below the row, under a Metal1 gate bus 0.3 um high, so that two devices can share one row with their gates contacted on opposite sides. Each column carries a Metal2 strip. A drain strip rises to a Metal3 bus above the row and ends in a Via2 there, and a source strip falls to a Metal2 bus below it, so the drain and source combs never cross.

Every row ends in dummy fingers (``dummies`` at each end), whose diffusion columns are tied to the sources. Around an nmos lies a closed ptap ring (SUB), which is the body. A pmos sits in an NWell with an ntap ring that a Metal2 tab ties to the sources, and a ptap ring (SUB) lies outside the NWell at ``ring_gap``, so every matched cell sits in a closed substrate-tie ring. The ring faults of Section 9 cut these rings too.

6.2 Current mirror
------------------

``kit/mirror.tcl`` takes the order of the finger pairs as ``pattern``, a string of I (input) and O (output) letters, where each letter is two fingers around one drain column. The ratio is the count of O over the count of I, a whole number from 1 to 8, and the generator refuses any other pattern in one line. Input drains reach the Metal3 bus IN and output drains the bus OUT above it. A Metal2 stub at the left end ties the gate bus to IN, which makes the input device diode-connected. The dummy gates lie on the gate bus with both diffusions on the rail, so each dummy is a device shorted from drain to source. The schematic holds them as ``MD[1:0]`` with the same ties, and LVS drops them on both sides. The cells are listed in the following table.

.. list-table::
   :header-rows: 1

   * - Cell
     - Type
     - Pattern
     - Input W
     - Output W
     - L
     - GDS
   * - mirror_n1_l8
     - nmos
     - IOOI
     - 4 um (4 x 1 um)
     - 4 um
     - 8 um
     - 22.9 KB
   * - mirror_n4_l8
     - nmos
     - OOIOO
     - 2 um (2 x 1 um)
     - 8 um
     - 8 um
     - 26.2 KB
   * - mirror_p1_l2
     - pmos
     - IOOI
     - 8 um (4 x 2 um)
     - 8 um
     - 2 um
     - 15.9 KB
   * - mirror_p8_l4
     - pmos
     - OOOOIOOOO
     - 4 um (2 x 2 um)
     - 32 um
     - 4 um
     - 27.8 KB

The nmos cells are long because the kit's thin-oxide nmos keeps a high output conductance down to long channels. In ngspice sweeps of bare kit mirrors (W 2 um, not kept in the repository), a 1:1 nmos mirror at L = 1 um and 2.5 uA/um moved by +13.9% and -38% with the output 0.3 V above and below the input, and one at L = 8 um and 10 uA/um by +1.3% and -2.4% at tt_27. A pmos mirror at L = 2 um and 5 uA/um stayed within 2.1% at tt_27 and at ss and ff at -40 and 85 C. The gate contacts are drawn in the cell and not in the unit, so the GDS grows with ``l``. At l = 8 um the nmos cells write 23 to 26 KB.

6.3 Common-centroid pair
------------------------

``kit/ccpair.tcl`` draws two devices A and B in one row in the order of ``pattern``. Each letter is a finger pair, the counts of A and B must be equal and their centroids must coincide (ABBA, BAAB, ABBAABBA), and any other pattern is refused in one line. The gates of A are contacted above the row onto the Metal1 bus GA and those of B below it onto the bus GB. The drains rise to the Metal3 buses DA and DB and the sources fall to the Metal2 bus S below GB. Each dummy gate is contacted above the row on a Metal1 piece of its own, joined to the Metal1 of the outer source column, so the dummies are off devices tied to S. The pmos pair ties its NWell to S. Both cells use wf = 2 um and the pattern ABBA, so each device has W = 8 um in four fingers. ccpair_n_l3 (nmos, L = 3 um) is 14.3 KB and ccpair_p_l1 (pmos, L = 1 um) is 14.2 KB.

6.4 Unit-source array
---------------------

``kit/unitarray.tcl`` draws ``rows`` by ``columns`` pmos unit sources and a full ring of dummy units around them, rows + 2 by columns + 2 units in all. A unit is one finger pair of ``wf`` by ``l`` with both gate contacts, drawn once and arrayed into a row cell, and the row cell is arrayed over the rows. The row cell also holds the gate bus, the Metal2 source rail and an ntap strip under the rail, which keeps every P+ diffusion within the 20 um of LU.a of a well tie on large arrays. Active drain strips rise to one of five Metal3 tracks above their row, one track a group, and each track ends in a Via3 on one of five Metal4 spines right of the array, which are the ports O1 to O16. A Metal1 strap on the left joins the gate buses (G), and a Metal2 strap joins the rails and the ntap ring (S). Dummy units have their gates on G and their drains on S.

The key ``order`` gives one string a row, top row first, with one character a unit: 1 to 5 for the groups of 1, 2, 4, 8 and 16 units, and d for a spare drawn as a dummy. The generator checks the counts and the shape, prints the order and the centroid offset of each group when it builds, and writes the order into the drawn line of the ports file. The order of units_4x8 is shown below, as printed in ``build/log/units_4x8.magic.log``.

::

    53545354
    45251545
    545d5254
    45354535

Groups 2, 4, 8 and 16 are point-symmetric about the array centre, so their centroid offset is 0. Group 1 has one unit and lies next to the centre, 2.38 um and 2.95 um from it (half a unit pitch and half a row pitch), and the spare takes the place opposite. units_4x8 has units of 2 um by 2 um (two fingers of 1 um), 29 dummy units and a 19.1 KB GDS. The extracted netlist holds 120 fingers, with 2, 4, 8, 16 and 32 on O1 to O16 and 58 shorted dummies on S.

A second size, units_2x16, has the same unit in two rows of 16 with the order ``5453545125453545 54535452d5453545``. It is point-symmetric in the same way, with group 1 and the spare on the two places next to the centre, and has 41 dummy units and an 18.4 KB GDS.

6.5 Cascode mirror
------------------

``kit/cascode.tcl`` draws an nmos mirror whose devices are cascoded, with the cascode bias made in the cell by an rppd that carries the input current. Its ``pattern`` is read as in Section 6.2, but each letter stands for four gates of one finger row: a lower finger, two cascode fingers around the drain column and a lower finger, with an inner column between each lower and cascode finger. The lower and the cascode devices are therefore of one size. The lower gates are contacted below the row onto a Metal1 bus (G) and the cascode gates above it onto a Metal1 bus, which is the port IN. The inner columns rise to the Metal3 buses X1 and X2, the input drains to a Metal3 bus G and the output drains to OUT, and a Metal2 stub at the left end joins G on Metal3 to the lower gate bus. The dummies are lower gates with both columns on VSS and are dropped by LVS as in the mirror.

The resistor is one straight stripe above the buses, inside the same ptap ring. Its left head is strapped on Metal1 to IN and its right head reaches the G bus through a via stack to Metal3. The input current enters IN and flows through the resistor into the drain of the input cascode, so the lower gates sit I R below the cascode gates, and the lower devices keep about I R, less the difference of the two gate voltages, on their drains. The bias therefore holds for one input current (Section 8.4). The cell is described in the following table.

.. list-table::
   :header-rows: 1

   * - Cell
     - Pattern
     - Lower and cascode W
     - L
     - rppd
     - Area
     - GDS
   * - mirror_nc1_l2
     - IOOI
     - 4 um (4 x 1 um) each, input and output
     - 2 um
     - 0.5 um by 60 um, 30.6 kohm typical
     - 674 um2
     - 17.8 KB

7 Ring check
============

``tools/ring_check.py`` reads a GDS cell with its arrays flattened. A substrate-tie ring is Activ with pSD outside NWell and nBuLay, contacted, with Metal1 over it. The body ring of an isolated p-well lies over nBuLay and ties the well, not the substrate, so a device in such a well counts as ringed only inside the substrate ring around it. A ring is closed when its diffusion is one loop around a hole and its Metal1 is a closed loop around the same hole. Shapes that touch only at a corner are kept apart, because a point of contact carries no current (KLayout joins them when it merges unless the region is merged with minimum coherence), so a ring whose sides meet diagonally at one point is open, and the check gives that point as the gap. The check prints ``closed = 1`` only when a closed ring exists and every gate (GatPoly on Activ), resistor body (PolyRes, RES, or GatPoly under EXTBlock) and MIM lies inside the hole of one. Otherwise it prints ``closed = 0`` with the place of each gap or the device that lies outside. A missing file, a file that is not a GDS stream and a missing cell exit with status 2. The bench ``ring`` runs it on each cell of ``$SIGNOFF_NETLIST``.

The tests in ``tests/test_ring_check.py`` build their GDS cases with ``tests/cases/ring_cases.py``. They include a closed ring, a gap of one grid step in diffusion and one in Metal1, sides that meet only at a corner point in both diffusion and Metal1 and in Metal1 alone, devices one grid step outside, two devices in two rings, nested rings, an isolated p-well whose substrate ring has a gap of one grid step while its body ring is closed, rings of arrayed tiles around arrayed finger pairs, a ring without contacts, an ntap ring, and the refused inputs. gring_n_20 is an ntap ring, not a substrate tie, and is not given to the ring bench.

8 Benches and figures
=====================

Every bench simulates the netlists that ``signoff`` extracts with ``parasitics = "rc"``, which ``signoff/primitives.toml`` sets in its library table, so each of the 23 cells and any cell added to the list is extracted with wire resistance. signoff's traps name diodes, varactors and cells without MOS as places where Magic's resistance extraction can fail. None of the cells needed "c": with "rc" on all 23, ``signoff run`` passed drc, lvs, pex, lef and faults and every spec row but mirror_error_pct (Section 8.4), the rppd, cmim and guard-ring cells and the rppd inside mirror_nc1_l2 included. What Magic writes is the following.

- Each net comes in pieces named ``NET__*``, joined by resistors. The follower rfnmos_w5_nf60 holds 328 resistors, 71 on its drain net and 72 on its source net, and units_4x8 holds 1,053.
- The gate net of each RF cell is one node, shared by all fingers, behind a single resistor from the port (0.76 ohm in the follower). The poly of the gates and bars is not split, so the resistance of the gate fingers and bars, which sets fmax, is not in the netlist. fT, as the current gain is measured, does not depend on a resistor in series with the gate.
- Each rppd carries ``postsim=1``, with which the kit's model leaves out its contact resistance (4.5 ohm um / w a head) and the extracted wiring takes its place, 5.0 ohm at each end of rppd_500.
- Magic also writes a 1e15 ohm resistor from each floating node to ground (``Rfloat``), and a 1 mohm one from the untied substrate node of a MIM array without a ring, in both forms.

``tests/test_build.py``, through the reader of extracted netlists in ``tests/spice.py`` that the fT test shares, fails when the extracted netlist of one of the four RF cells has no resistor on its drain, gate or source net, when the follower has fewer than 60 on its drain or source net, or when any configured cell has no resistor on its ports at all. The Rfloat resistor is not counted, since it touches no port. Its cases in ``tests/cases/extracted/`` are an RC netlist, which passes, and three that must fail: the same cell with capacitance only, one whose gate net has no resistor, and garbled or missing netlists.

8.1 prim_rf
-----------

Every device is biased at Vds = 1.2 V and Vgs = 0.95 V, which gives 0.21 to 0.23 mA/um at tt_27 (3.4 mA in 16 um, 23 mA in 100 um and 70 mA in 300 um), about 90% of the way up the fT curve. fT is the frequency where the short-circuit current gain crosses 1, with the gate fed by an AC current and the drain held by its DC source. ``ft_ratio`` is the fT of the extracted cell over the fT of the same kit device instantiated bare in the same deck.

The figures below come from ``.ci/run`` on a fresh clone of commit 87482b6 (``build/signoff/primitives/spec/prim_rf/*/run.log``), on the RC netlists. They are given in the following table for each cell as the least over the nine corners, with the figure of the capacitance-only netlists that the previous landing measured.

.. list-table::
   :header-rows: 1

   * - Cell
     - ft_ratio, least of nine corners
     - Where
     - At tt_27
     - With capacitance only
   * - rfnmos_w2_nf8
     - 0.828
     - ss_85
     - 0.838
     - 0.837 (ss_85)
   * - rfnmos_w5_nf20
     - 0.915
     - ss_85
     - 0.921
     - 0.933 (ss_85)
   * - rfnmos_w5_nf60
     - 0.908
     - ss_m40
     - 0.911
     - 0.935 (ss_85)
   * - rfnmos_iso_w5_nf60
     - 0.909
     - ss_m40
     - 0.912
     - 0.935 (ss_85)

The row is met at all nine corners, at 0.828 against 0.75. At tt_27 the PA follower reaches 96.6 GHz extracted against 106.0 GHz bare (100.5 GHz with capacitance only), and draws 66.7 mA against 70.0 mA, because the source wiring (0.169 ohm from the port to the mean finger, in the table below) takes part of the fixed Vgs. Against the capacitance-only figures, the resistance costs the 5 um cells 2 to 3% of fT and the small cell 1%. The small cell still loses most in all, since its wiring capacitance is a larger part of its gate capacitance.

The second source is ``tests/test_ft.py``, run at tt and 27 C. It compares fT from the AC crossing of each bare device with gm / (2 pi Cgg) from its operating point at the same bias, with Cgg the intrinsic ``cgg`` plus the overlap terms ``cgsol`` and ``cgdol`` of the PSP model, within 15%. The difference is 11.8% at tt_27, from the gate feeding the drain through Cdg. With that path included the two agree within 0.1%, which a second test holds to 1%. A factor of 2 in Cgg, pi in place of 2 pi, or a halved or doubled AC fT each fail.

The same file runs the deck on the RC netlists of the four cells, as ``make pex`` writes them, and first checks that each holds wire resistors on its drain, gate or source net. It sums gm, Cgg and Cdg over the fingers of each cell from the operating point, and adds the extracted capacitance from the gate net to all other nets to Cgg and the part to the drain net to Cdg. The AC crossing of the cell must lie within 3% of gm / (2 pi sqrt(Cgg^2 - Cdg^2)). The source and drain wiring lowers fT, and Rs and Rd are read from the mean finger voltages at the operating point. The crossing must therefore also lie between that formula and the same formula with the textbook term Cgd (Rs + Rd) added to 1 / (2 pi fT), which takes more than the wiring does. The figures are given in the following table, from ``pytest -s tests/test_ft.py`` on commit 9a0cba3.

.. list-table::
   :header-rows: 1

   * - Cell
     - fT at tt_27
     - Against the formula
     - With Cgd (Rs + Rd)
     - Rs, Rd
     - gm Rs
     - Wiring share of Cgg
   * - rfnmos_w2_nf8
     - 81.57 GHz
     - -0.73%
     - +0.67%
     - 1.206, 1.381 ohm
     - 0.015
     - 18.6%
   * - rfnmos_w5_nf20
     - 96.66 GHz
     - -1.43%
     - +1.45%
     - 0.365, 0.383 ohm
     - 0.029
     - 9.0%
   * - rfnmos_w5_nf60
     - 96.56 GHz
     - -2.17%
     - +1.77%
     - 0.169, 0.171 ohm
     - 0.040
     - 8.2%
   * - rfnmos_iso_w5_nf60
     - 96.63 GHz
     - -2.10%
     - +1.84%
     - 0.169, 0.171 ohm
     - 0.040
     - 8.2%

Leaving out the wiring capacitance fails for every cell, and so do a doubled Cgg, a halved gm and a doubled fT. A crossing 3% higher, or the resistance term taken with the wrong sign, leaves the bracket.

8.2 ring
--------

``ring_closed`` is 1 for all twenty substrate-ringed cells (the four RF nmos cells, gring_p_20, gring_p_200, the four rppd cells, cmim_5p4_ring, the five mirrors, the two pairs and the two unit-source arrays) in the run named in Section 8.4, at tt_27 only, since the ring is geometry. The MIM arrays without a ring sit inside the ring of the block that places them.

8.3 prim_res and prim_cap
-------------------------

``prim_res`` holds PLUS of each rppd cell at 0.1 V with MINUS and the ring at 0 V, and R is 0.1 V over the current (the r3_cmc model reads the same at 10 mV). ``prim_cap`` drives TOP of each array with 1 V at 10 MHz with BOT and the ring at 0 V, and C is the imaginary part of the current into BOT over 2 pi f, which leaves out the capacitance of TOP to the substrate. The post step ``tools/passives.py`` reads the drawn size that the generator wrote to ``build/mag/CELL/CELL.ports``, computes R_drawn or C_drawn from the kit's typical model values, and prints ``error_pct`` = 100 \|X / X_drawn - 1\| for each cell.

R_drawn follows the rppd subcircuit and its r3_cmc model: 260 ohm per square on w + 12 nm (6 nm from the subcircuit and 6 nm from the model's xw), 35e-6 ohm m / w for each head, and 2 / 1.85 (w + 6 nm) + ps of length for each bend. C_drawn follows cmim_core: 1.5 fF/um2 and 0.04 fF/um of edge.

The figures below come from ``.ci/run`` on a fresh clone of commit 87482b6 (``build/signoff/primitives/spec/prim_res/*/post.log`` and the same for ``prim_cap``), on the RC netlists. They are given in the following table for each cell as the largest error over the nine corners.

.. list-table::
   :header-rows: 1

   * - Cell
     - X at tt_27
     - X_drawn
     - error_pct, worst of nine corners
     - Where
   * - rppd_500
     - 501.40 ohm
     - 500.34 ohm
     - 9.20
     - ss_85
   * - rppd_2k0
     - 2000.51 ohm
     - 1999.45 ohm
     - 10.72
     - ss_85
   * - rppd_10k
     - 10000.3 ohm
     - 9999.22 ohm
     - 11.13
     - ss_85
   * - rppd_20k
     - 20000.2 ohm
     - 19999.1 ohm
     - 11.18
     - ss_85
   * - cmim_1p0
     - 1.0123 pF
     - 1.0067 pF
     - 10.49
     - ss_85
   * - cmim_5p4_ring
     - 5.4640 pF
     - 5.4384 pF
     - 10.42
     - ss_85
   * - cmim_27p5
     - 27.661 pF
     - 27.532 pF
     - 10.42
     - ss_85

Both rows are met at all nine corners, res_error_pct at 11.18% and cap_error_pct at 10.49% against 15%. The spread is that of the kit's corners: res_wcs raises the sheet resistance by 10% and 85 C adds 1.1% more, while the heads, whose temperature coefficient is negative, pull the short rppd_500 back to 9.2%. cap_wcs raises the area capacitance by 10%. At tt_27 each resistor reads 1.06 ohm above its drawn value (0.21% of rppd_500, 0.005% of rppd_20k): with ``postsim=1`` the model leaves out 4.5 ohm of contact resistance at each head, and the extracted wiring puts back 5.03 ohm. With capacitance only the resistors matched their drawn value to 0.0003%. The arrays read 0.47 to 0.55% above, which is the TopMetal1 to Metal5 coupling of the extracted wiring (26 fF in cmim_5p4_ring).

The PA's parts rppd_81, rppd_202, rppd_67, rppd_14k5, cmim_8f and cmim_0p36 are in the same benches. At tt_27 (``signoff sim signoff/primitives.toml prim_res --corner tt_27``, and the same for prim_cap, on the tree that became 7329d94) they read 82.08, 203.38, 67.82 and 14509 ohm against 81.33, 202.31, 67.08 and 14508 ohm drawn (0.91, 0.53, 1.11 and 0.007%), and 8.60 and 359.9 fF against 8.30 and 356.5 fF (3.58 and 0.95%). The wide short resistors read about 0.75 ohm over their drawn value, the extracted wiring at their heads, and the 2.3 um unit of cmim_8f 0.3 fF over, its plates' own coupling, which is 3.6% of so small a capacitor. The nine-corner figures of every cell are those of the ``signoff run signoff/primitives.toml`` in ``.ci/run``.

The hand calculations are in ``tests/test_passives.py``. R_drawn of rppd_10k (9999.22 ohm) and rppd_500 (500.34 ohm) and C_drawn of cmim_5p4_ring (5.4384 pF) are worked from the model values in the test and must match what the post step prints within 1%. A copy of ``tools/passives.py`` with the sheet term, the head term or the area term doubled must fail that match, and so must a doubled edge term on a 2 um unit, where the edge is 5% of C (on a 15 um unit it is 0.7%, under the 1% of the match). As a second simulation, the same file runs bare kit devices in ngspice at tt and 27 C (a straight rppd, one with two bends, a 0.5 um one with one bend and ps = 0.5 um, and one cap_cmim of 15 um), which agree with R_drawn and C_drawn within 0.01%.

8.4 prim_mirror
---------------

``prim_mirror`` feeds IN of each mirror with an ideal current, from vdd for the nmos and to ground for the pmos, with the rail at its supply and SUB at 0 V. OUT follows V(IN) through a unit-gain controlled source and an offset source of +0.3 V, then -0.3 V, so each operating point sets OUT against the V(IN) that it solves. The deck prints the input current, V(IN), the supply and both output currents of each cell. The post step ``tools/matching.py mirror`` takes the ratio N from the drawn line of the ports file, computes Iout / (N Iin) - 1 for both sides and prints ``ratio_error_pct`` as the larger magnitude, with the side that gave it. It prints ``headroom_mv`` as the distance of the nearer test output from 0 V or vdd, and it refuses the run in one line when V(IN) + 0.3 V lies above vdd or V(IN) - 0.3 V below 0 V, since no source could feed such an input.

Each input current is set so that both test outputs stay inside the supply at all nine corners with at least 30 mV to spare. The error of a plain mirror falls as its current rises, because a higher Vgs keeps the output of the side nearer the rail (-0.3 V for nmos, +0.3 V for pmos) further from the edge of saturation, so each plain mirror runs just under its headroom edge. V(IN) comes nearest its limit at ss_85 for the plain mirrors and at ss_m40 for mirror_nc1_l2.

The figures below come from ``signoff run signoff/primitives.toml`` in .ci/run on a fresh clone of c329227 (2026-12-23, ``build/signoff/primitives/spec/prim_mirror/*/post.log``), on the RC netlists. They are given in the following table, with the input current and its density over the input width.

.. list-table::
   :header-rows: 1

   * - Cell
     - Iin
     - V(IN), nine corners
     - Least headroom
     - Above at tt_27
     - Below at tt_27
     - ratio_error_pct, worst of nine corners
     - Where
   * - mirror_n1_l8
     - 26 uA (6.5 uA/um)
     - 0.652 to 0.865 V
     - 34.5 mV
     - +1.67%
     - -3.13%
     - 4.75
     - ff_85
   * - mirror_n4_l8
     - 13 uA (6.5 uA/um)
     - 0.652 to 0.865 V
     - 34.6 mV
     - +1.65%
     - -3.15%
     - 4.81
     - ff_85
   * - mirror_p1_l2
     - 36 uA (4.5 uA/um)
     - 0.332 to 0.470 V
     - 31.6 mV
     - -1.40%
     - +0.60%
     - 2.17
     - ff_85
   * - mirror_p8_l4
     - 9 uA (2.25 uA/um)
     - 0.333 to 0.473 V
     - 33.3 mV
     - -0.98%
     - +0.33%
     - 1.70
     - ff_85
   * - mirror_nc1_l2
     - 10 uA (2.5 uA/um)
     - 0.626 to 0.802 V
     - 98.3 mV
     - +0.78%
     - +0.03%
     - 1.71
     - ff_85

The row is missed. The plain nmos mirrors read 4.75% and 4.81% at ff_85 and exceed 3% at six of the nine corners, tt_27 included, while both pmos mirrors and mirror_nc1_l2 meet it at every corner. At the former bias of 14 uA/um, with V(IN) up to 1.19 V, the plain nmos mirrors read 2.43% at worst, so the headroom costs them about 2.4 percentage points. The worse side is below the input for each plain nmos mirror and above it for each pmos mirror and for mirror_nc1_l2 at every corner.

``tools/mirror_plot.py`` (``make mirror-plot``) runs the bench deck with the input current of every cell set from 0.5 to 20 uA/um in 17 steps at all nine corners, with the model lines that signoff writes and the post step's arithmetic, and writes every point to ``build/mirror_plot/sweep.csv``. The headroom edge is the highest density at which V(IN) keeps both test outputs inside the supply at every corner, interpolated between steps: 7.16 uA/um for the plain nmos mirrors, 5.05 and 2.54 uA/um for mirror_p1_l2 and mirror_p8_l4, and 3.11 uA/um for mirror_nc1_l2. The plain mirrors improve steadily with density, and the plain nmos ones would still read about 4.3% at ff_85 at their edge. mirror_nc1_l2 meets the row at every corner only from about 2.2 uA/um up to its headroom edge, because its resistor sets the cascode bias for one current. One sweep takes about 80 s of CPU time, or 28 s with three ngspice runs at a time. The plot below is ``doc/mirror_error.png``, written by ``make mirror-plot`` on c329227 (2026-12-23). It shows ratio_error_pct against the input current density at tt_27 and at each cell's worst corner, with the bench's density dashed and the headroom edge dotted.

.. image:: mirror_error.png

The hand calculation in ``tests/test_matching.py`` takes the output current of mirror_p8_l4 with OUT 10 mV above and below V(IN), gives lambda = 0.017 /V, and predicts the error at 0.3 V from a linear output conductance. The -0.3 V side follows it within 0.15 percentage points (0.45% predicted against 0.33%). The +0.3 V side, which is the worse one, loses more than lambda says as Vsd falls to Vsg - 0.3 V, and the worst error lies within the 0.5 percentage points of the comparison (0.55% predicted against 0.98%). The same file tests the worse-of-two pick with unequal values in both orders, an error just past 3% that is printed as it is, V(IN) 0.1 mV past each edge of the headroom with either device type and 0.1 mV inside it, and a missing run log, a garbled or missing current, V(IN) or supply line, a zero input current and a missing or wrong drawn line, each of which must fail. ``tests/test_mirror_plot.py`` holds the sweep's point at 6.5 uA/um of mirror_n1_l8, and its run at the bench's own currents for every cell, to the post step's figures of the bench within 0.005 percentage points. It checks the headroom edge of made-up points against a worked figure in both corner orders, and refuses a missing limits file, a missing extracted netlist, an unknown corner and a deck without input currents.

Attempts at the headroom bias
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Before mirror_nc1_l2 was drawn, nmos mirrors were tried at schematic level with bare kit devices. Each is a 1:1 mirror with 4 um of input width, fed at a density that keeps its own input node at or below about 0.87 V at every corner, and judged with the same test around that node, headroom included. ``tools/mirror_attempts.py`` runs them at the nine corners with the model lines of signoff, and the figures below come from its run on c329227 (2026-12-23). They are given in the following table.

.. list-table::
   :header-rows: 1

   * - Attempt
     - Devices (W/L in um)
     - Density
     - V(IN), nine corners
     - Worst of nine corners
     - Result
   * - plain_l8
     - sg13_lv_nmos 4/8, as mirror_n1_l8
     - 6.5 uA/um
     - 0.652 to 0.865 V
     - 4.72% below, ff_85
     - missed
   * - plain_l32
     - sg13_lv_nmos 4/32
     - 1.75 uA/um
     - 0.653 to 0.862 V
     - 4.64% below, ff_85
     - missed
   * - self_cascode
     - lower 4/8 and upper 64/0.5, gates joined
     - 6.25 uA/um
     - 0.653 to 0.864 V
     - 3.14% below, ff_85
     - missed
   * - cascode_wide
     - lower 4/8, cascode 8/1, rppd 0.5 by 60
     - 2.0 uA/um
     - 0.680 to 0.843 V
     - 0.64% below, ff_85
     - met
   * - cascode_l2
     - lower and cascode 4/2, rppd 0.5 by 60
     - 2.5 uA/um
     - 0.626 to 0.801 V
     - 1.71% above, ff_85
     - met, drawn as mirror_nc1_l2
   * - thick_oxide_l8
     - sg13_hv_nmos 4/8
     - 0.2 uA/um
     - 0.667 to 0.851 V
     - 0.83% below, ff_m40
     - met, not drawn

A plain thin-oxide mirror misses at any length. At ff_85 its threshold is low enough that the output 0.3 V below V(IN) sits at the edge of saturation, and a longer channel does not move that edge, so L = 32 um reads much as L = 8 um does. The self-cascode holds the drain of its lower device, but its upper device meets the same edge with its gate at V(IN) and its drain 0.3 V below, so it gains only 1.6 percentage points and still misses. In the two cascodes with a resistor the cascode gates sit at V(IN) and the lower gates I R below, so the resistor lifts IN and leaves the lower devices saturated. The wide, short cascode reads 0.64%. Lower and cascode devices of one size fit the finger row of Section 6.5, and that design reads 1.71%, set by the side above the input at ff_85. The thick-oxide mirror meets with margin because its higher threshold keeps the output away from the edge, but 4 um of it carries 0.8 uA at that density, and the finger row draws thin-oxide devices only. ``tests/test_mirror_plot.py`` holds plain_l8 to the bench's figures of mirror_n1_l8 at tt_27 within 0.25 percentage points on each side, and refuses an attempt whose input breaks the headroom and an unknown attempt.

mirror_nc1_l2 reads 1.71% at ff_85 on its extracted netlist, as its bare devices do, and passes drc, lvs, pex and the ring bench in the run above. It is added to the bench beside the four plain mirrors, which stay under the row.

The three missed plain-topology attempts are written as records under ``doc/attempts/``, and the locked limits list them as out of reach for mirror_error_pct. The row stays on the pending list as unmet. The records are ``mirror_error_pct_plain_l8.rst``, ``mirror_error_pct_plain_l32.rst`` and ``mirror_error_pct_self_cascode.rst``. Each gives V(IN) and both sides at the nine corners from a run of ``tools/mirror_attempts.py`` on e97a7fa (2026-12-23), whose worst figures are those of the table above.

8.5 prim_pair and prim_pair_p
-----------------------------

Both devices of the pair are diode-connected and each takes 20 uA (nmos) or 15 uA (pmos) from an ideal source, and ``offset_mv`` is 1000 (V(GA) - V(GB)). At these currents Id/gm of the extracted devices is 0.11 V, which is moderate inversion. signoff accepts one value a sample for a statistic, so ``prim_pair`` measures ccpair_n_l3 for the locked row and ``prim_pair_p`` measures ccpair_p_l1 for the project's row ``pair_offset_mv_p``, which holds it to the same limits.

In the run above, the 30 samples at tt_27 gave a mean of -0.04 mV and a sigma of 1.17 mV for ccpair_n_l3 (mean plus and minus 3 sigma from -3.55 to +3.48 mV), and 0.10 mV and 0.92 mV for ccpair_p_l1 (-2.65 to +2.85 mV). Both rows are met against 5 mV.

Pelgrom's law with the kit's mismatch parameters (A_vt of 3.9 mV um and A_beta of 0.5% um for the nmos, 2.2 mV um and 0.33% um for the pmos, from the kit's moslv mismatch library) gives sigma = sqrt(2) sqrt(A_vt^2 + (Id/gm A_beta)^2) / sqrt(W L). For W L = 24 um2 and 8 um2 that is 1.137 mV and 1.115 mV. ``tests/test_matching.py`` runs the same 30 seeds on the extracted cells and holds the sample sigma within 30% of it (1.173 mV, +3%, and 0.915 mV, -18%). A factor of 2 on either side fails the comparison. A 30-sample sigma has a standard error of about 13%, so the pmos figure lies 1.4 standard errors below its prediction.

8.6 prim_units
--------------

S of units_4x8 sits at vdd, G 0.675 V below it and every group output at 0.6 V, with SUB at 0 V. ``unit_ua`` is the current of the single unit on O1 in uA. At tt_27 the unit draws 5.05 uA with a Vdsat of 0.29 V against 0.6 V of Vsd. In the run above the 30 samples gave a mean of 5.049 uA and a sigma of 0.030 uA, a ``unit_sigma`` of 0.0059 against 0.02.

``prim_units_2x16`` is the same deck on units_2x16, for the project's row ``unit_sigma_2x16`` with the same limit, since a sample prints one value. In the run above, its 30 samples gave a mean of 5.043 uA and a sigma/mean of 0.0081. The two arrays draw their samples in different device orders, and the two figures lie 16% below and above their mean, within the spread of 30-sample estimates.

9 Faults
========

The faults are listed in the following table. Each patch in ``tests/faults/`` starts with lines that say it is a deliberate test bug, and each is built with ``make gds netlist``. The results are those of ``signoff run signoff/primitives.toml`` on the working tree that became 4a4431b (2026-12-23), with the 31 cells of this landing; signoff's report names the first failing item of each catch.

.. list-table::
   :header-rows: 1

   * - Entry
     - Change
     - Must fail
     - Result
   * - ring_spacing
     - the left side of the RF nmos substrate ring 0.1 um from the gate strap
     - drc
     - caught, first by NBL.f on rfnmos_iso_w5_nf26 (an earlier run with 23 cells read M1.b on the three plain RF nmos cells and NBL.f on rfnmos_iso_w5_nf60)
   * - ring_broken
     - the right side of every ring left out
     - spec:ring_closed
     - caught, closed = 0 at tt_27
   * - ring_spacing_rppd
     - the left side of every rppd ring, or the tap strip of a cell with ring 0, 0.1 um from the poly
     - drc
     - caught: Sal.e and M1.b on each of the eight rppd cells, the four with ring 0 included (the fault run's drc report)
   * - ring_spacing_fingers
     - the left side of every finger-row ring 0.1 um from the row
     - drc
     - caught, first by pSD.d on ccpair_n_l3 (an earlier run read M1.b on each of the five mirrors, the two pairs and the two unit-source arrays)

The ring of a MIM array has no spacing fault. No rule of the kit's deck relates the ring's Activ and Metal1 to the Metal5 and TopMetal1 of the array, so a ring cut close to the array is still legal and no such entry could be caught. The broken ring is caught on cmim_5p4_ring, where the fault run's ring bench prints ``closed = 0`` with each MIM unit that lies in no closed ring.

10 Open items
=============

Everything that is not built or not met stands on ``signoff/pending``, which CI prints. In this landing every row of the primitives configuration is met but mirror_error_pct, which mirror_n1_l8 and mirror_n4_l8 miss at the bias with headroom (4.81% at worst against 3%, Section 8.4), so the row stays on the list with that figure. Every PA and DAC row and the views not built yet stay on the list too. Every cell is extracted with wire resistance, but the gate net of an RF cell is one node behind one resistor (Section 8), so the netlists hold no gate resistance of the fingers; the PA's stability benches must take it from elsewhere or show that it does not matter. It stands on ``signoff/pending`` as the 'tool:' row ``unbuilt:check:rf_gate_resistance``, and the calculation with its ladder of Section 2.5 stands in for it. The matching rows are judged at tt_27 only, as the locked rows state.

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

The current limits below are those of "SG13G2 Process Specification", Section 2.15 (11 years at 105 C), applied to the PA follower rfnmos_w5_nf60.

.. list-table::
   :header-rows: 1

   * - Path
     - Drawn
     - Limit
   * - contacts of one column
     - 14 cuts
     - 4.2 mA
   * - Via1 of one column
     - 12 cuts
     - 4.8 mA
   * - Metal1 and Metal2 column
     - 0.26 um
     - 0.36 mA (Metal1), 0.6 mA (Metal2)
   * - drain or source bar
     - Metal2, 4 um
     - 8 mA

At 8 mA through a bar each of the 30 drain columns carries 0.27 mA, within its Metal1 limit. The bars are therefore the limit of the follower at 8 mA of mean current, against the class AB quiescent current of 2 to 3 mA. The mean current at P1dB must be shown below 8 mA by pa_large in phase 4, or the block wiring must take the current from the bar along its length.

2.3 Isolated variant
--------------------

With ``iso 1`` the device and a body ring (B) sit in a p-well isolated by nBuLay. An NWell ring of ``well_width`` with an ntap ring (VISO) closes the well, and the substrate ring (VSS) lies outside. The dimensions follow Section 6.5 of the layout rules. The NWell lies 0.5 um from the body ring (nmosi.c is 0.39 um), the nBuLay ends 0.3 um inside the outer NWell edge so that NWell and nBuLay overlap by 1.7 um all round (nmosi.d is 0.62 um), and the nBuLay encloses the body ring by 2.2 um (nmosi.b is 1.24 um).

Magic extracts the fingers with their body on the p-well net, and ``signoff run`` passes drc, lvs, pex and lef for rfnmos_iso_w5_nf60 against a schematic whose device body is pin B. No 'tool:' row was needed. The p-well to nBuLay junction is not extracted, so the PA bench must add it at OUT, as the architecture states.

2.4 Other dicts
---------------

Beyond the configured cells, three more dicts were built and run once through ``signoff run --only drc,lvs,lef`` in a throwaway configuration: 4 fingers of 1 um at l = 0.5 um, an isolated device of 2 fingers of 0.5 um with the narrowest rings, and an ntap ring of 7.33 by 6.01 um with a 2.5 um width and a 0.41 um pitch around its test pmos. All three passed. A first try of the ring at 3.01 um of inner height put the test device across the ring, and led to the check of the inner size in ``jasrf::guardring::check``.

3 Guard ring
============

A ring is built from three tiles: a side tile one contact column wide, its turned copy, and a corner square of the ring width. Each side is one array of side tiles at the contact pitch, centred on the side, with plain Activ and Metal1 filling the leftover at both ends. The corner contact is inset so that it keeps Cnt.b1 (0.20 um) to the first side contact whatever the leftover. The ntap kind gets NWell over the ring and all inside it, with NW.e of enclosure.

The sign-off LVS refuses a schematic without a device for an analog cell. A bare ring is a single wire, so each ring cell holds one test transistor of 1 um by 0.13 um, 2 um from the inner corner, with its body tied through the ring: an nmos in a ptap ring and a pmos in an ntap ring. LVS then shows that the ring ties the body, and the device stays within the 20 um of LU.a and LU.b from its tie whatever the ring's size.

4 Ring check
============

``tools/ring_check.py`` reads a GDS cell with its arrays flattened. A substrate-tie ring is Activ with pSD outside NWell and nBuLay, contacted, with Metal1 over it. The body ring of an isolated p-well lies over nBuLay and ties the well, not the substrate, so a device in such a well counts as ringed only inside the substrate ring around it. A ring is closed when its diffusion is one loop around a hole and its Metal1 is a closed loop around the same hole. The check prints ``closed = 1`` only when a closed ring exists and every gate (GatPoly on Activ), resistor body (PolyRes, RES, or GatPoly under EXTBlock) and MIM lies inside the hole of one. Otherwise it prints ``closed = 0`` with the place of each gap or the device that lies outside. A missing file, a file that is not a GDS stream and a missing cell exit with status 2. The bench ``ring`` runs it on each cell of ``$SIGNOFF_NETLIST``.

The tests in ``tests/test_ring_check.py`` build their GDS cases with ``tests/cases/ring_cases.py``. They include a closed ring, a gap of one grid step in diffusion and one in Metal1, devices one grid step outside, two devices in two rings, nested rings, an isolated p-well whose substrate ring has a gap of one grid step while its body ring is closed, rings of arrayed tiles around arrayed finger pairs, a ring without contacts, an ntap ring, and the refused inputs. gring_n_20 is an ntap ring, not a substrate tie, and is not given to the ring bench.

5 Benches and figures
=====================

5.1 prim_rf
-----------

Every device is biased at Vds = 1.2 V and Vgs = 0.95 V, which gives 0.21 to 0.23 mA/um at tt_27 (3.4 mA in 16 um, 23 mA in 100 um and 70 mA in 300 um), about 90% of the way up the fT curve. fT is the frequency where the short-circuit current gain crosses 1, with the gate fed by an AC current and the drain held by its DC source. ``ft_ratio`` is the fT of the extracted cell over the fT of the same kit device instantiated bare in the same deck.

The figures below come from ``signoff run signoff/primitives.toml`` of this landing, in ``build/signoff/primitives/spec/values.csv``. They are given in the following table as the least over the four cells at each corner and for each cell over the nine corners.

.. list-table::
   :header-rows: 1

   * - Cell
     - ft_ratio, least of nine corners
     - Where
   * - rfnmos_w2_nf8
     - 0.837
     - ss_85
   * - rfnmos_w5_nf20
     - 0.933
     - ss_85
   * - rfnmos_w5_nf60
     - 0.935
     - ss_85
   * - rfnmos_iso_w5_nf60
     - 0.935
     - ss_85

At tt_27 the PA follower reaches 100.5 GHz extracted against 106.0 GHz bare. The small cell loses most, since its wiring is a larger part of its gate capacitance.

The second source is ``tests/test_ft.py``, run at tt and 27 C. It compares fT from the AC crossing of each bare device with gm / (2 pi Cgg) from its operating point at the same bias, with Cgg the intrinsic ``cgg`` plus the overlap terms ``cgsol`` and ``cgdol`` of the PSP model, within 15%. The difference is 11.8% at tt_27, from the gate feeding the drain through Cdg. With that path included the two agree within 0.1%, which a second test holds to 1%. A factor of 2 in Cgg, pi in place of 2 pi, or a halved or doubled AC fT each fail.

5.2 ring
--------

``ring_closed`` is 1 for all six substrate-ringed cells in the same run, at tt_27 only, since the ring is geometry.

6 Faults
========

The faults are listed in the following table. Each patch in ``tests/faults/`` starts with lines that say it is a deliberate test bug, and both are built with ``make gds netlist``.

.. list-table::
   :header-rows: 1

   * - Entry
     - Change
     - Must fail
     - Result in the run above
   * - ring_spacing
     - the left side of the RF nmos substrate ring 0.1 um from the gate strap
     - drc
     - caught: M1.b on the three plain RF nmos cells, NBL.f on rfnmos_iso_w5_nf60
   * - ring_broken
     - the right side of every ring left out
     - spec:ring_closed
     - caught, closed = 0 at tt_27

7 Open items
============

Everything that is not built or not met stands on ``signoff/pending``, which CI prints. In this landing the rows of the mirror, pair, unit-source array, cap_cmim array and rppd resistor stay open for the issues that build them, with every PA and DAC row and the views not built yet.

==================
PA design, phase 3
==================

1 Design
========

The PA core is a common-drain stage after "Low-Energy CMOS Common-Drain Power Amplifier for Short-Range Applications", Sections II and III, with an on-die gate stopper and two R-C damping networks that the paper does not have. The schematic is ``blocks/pa/pa.sch`` with its symbol ``blocks/pa/pa.sym``, and ``make`` netlists it to ``build/netlist/pa.spice``. The picture below is ``doc/pa_schematic.svg``, which ``make pictures`` writes from the schematic.

.. image:: pa_schematic.svg

IN reaches the follower gate through the stopper, and VBIAS sets the gate's DC level through R_Bias. The follower drain is VDD, grounded at RF by C_b, and its source drives OUT. One R-C network runs from IN and one from OUT to VSS. The follower is the thin-oxide sg13_lv_nmos of 26 fingers of 5 um at L = 0.13 um, with its body on OUT, drawn in an isolated p-well. Its cell schematic writes it as 26 one-finger instances (``M1[25:0]``), the form in which the extraction writes a drawn follower, because the kit model gives one multi-finger instance (``ng`` = 26) only a 26th of the gate fringe capacitance of the same fingers as single devices (``cfrw`` = 2e-16 / ``ng``). At ss_85 with the follower as extracted that capacitance cost 0.98 dB of S21 in the design of the previous issue (Section 9). VISO connects to no device in the schematic; in the layout it is the NWell ring and nBuLay of the follower's isolated p-well. The pins are listed in the following table.

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Connects to
   * - IN
     - input
     - stopper and gate damping network
   * - VBIAS
     - input
     - R_Bias
   * - OUT
     - output
     - follower source and body, source damping network
   * - VDD
     - supply
     - follower drain, top plate of C_b
   * - VSS
     - supply
     - bottom plates of C_b and both damping capacitors, bodies of the rppd resistors
   * - VISO
     - supply
     - NBL and NWell ring of the isolated p-well in the layout, no device here

The values come from the current window study of Section 9. Each part is a kit cell with its own dict, schematic and symbol in ``cells/``, signed off in the primitives configuration, and the schematic places the cells' symbols, as the layout of Section 10 places the cells. The follower cell's schematic writes the follower as 26 one-finger instances (``M1[25:0]``); the study tools read the PA netlist with the cells written out as their devices (``flatten`` in ``tools/spice_run.py``). The parts are given in the following table, with the typical value of the kit model at 27 C from an operating point and an AC run at 1 GHz of each bare device, and the follower current of pa_idle at tt_27, all printed by ``make pa-parts`` (``tools/pa_parts.py``) on 9ac0c9c (2026-12-23).

.. list-table::
   :header-rows: 1

   * - Part
     - Instance, cell
     - Drawn size
     - Typical value
   * - follower
     - XM1, rfnmos_iso_w5_nf26
     - 26 fingers of w 5 um, l 0.13 um, isolated p-well
     - 2.895 mA at tt_27, code 16
   * - gate stopper
     - XRSTOP, rppd_81
     - w 4 um, l 0.985 um
     - 81.33 ohm
   * - R_Bias
     - XRBIAS, rppd_14k5
     - w 1 um, two stripes of 27.465 um, b = 1
     - 14.51 kohm
   * - gate damping
     - XRDG, rppd_202, and XCDG, cmim_8f
     - w 1 um, l 0.515 um, and one unit of 2.3 um
     - 202.3 ohm, 8.30 fF
   * - source damping
     - XRDS, rppd_67, and XCDS, cmim_0p36
     - w 4 um, l 0.765 um, and 2 by 2 units of 7.655 um
     - 67.08 ohm, 356.5 fF
   * - C_b
     - XCB, cmim_27p5
     - 9 by 9 units of 15 um
     - 27.53 pF

R_Bias keeps its 14.5 kohm, which puts the bias pole of R_Bias into the DC block C at 0.48 us. At 10 kohm S21 at ss_85 fell by 0.08 dB in a scratch run of ``tools/pa_window.py`` with the layout budget. It is drawn in two stripes, whose length the kit's bend formula sets so that the value stays 14.51 kohm; the window study's straight 56.2 um read the same. The source damping capacitor is 2 by 2 units of 7.655 um in place of one 15.36 um device, which read 356.4 fF, because one large unit writes every TopVia1 cut into the GDS (kit design document, Section 5.1).

2 Board and package
===================

Every PA bench reads ``benches/pa_board.inc``, which holds the board networks and the package of the architecture, Section 5.3. The order on each signal pin is source, board network, package, die. At the input, L_in and C_in run in series from the source to the package lead, and L goes from that lead to ground through the DC block C. The 0.2 pF lead capacitance and the 1 nH, 0.1 ohm bond wire then lead to IN. At the output the bond wire leads from OUT to the output lead, where L_load goes to ground with C_out across it and the load is attached. VDD gets the same bond wire and lead from the supply, and the die VSS returns to the board ground through 0.1 nH. Each board inductor has a series R of 2 pi 2.45 GHz L / 12. The values are listed in the following table.

.. list-table::
   :header-rows: 1

   * - Element
     - Value
     - Series R
   * - L_in
     - 0.435 nH
     - 0.558 ohm
   * - C_in
     - 0.295 pF
     -
   * - L (gate lead to ground)
     - 6.54 nH
     - 8.389 ohm
   * - C (DC block)
     - 33 pF
     -
   * - L_load
     - 4.21 nH
     - 5.401 ohm
   * - C_out
     - 1.16 pF
     -
   * - bond wire, every signal and supply pin
     - 1.0 nH
     - 0.1 ohm
   * - package lead to ground
     - 0.2 pF
     -
   * - die VSS to board ground
     - 0.1 nH
     -

``tests/test_pa_board.py`` reads the include as a graph. Along the series path of each pin from its source node to its die net, no board element may follow a package element, and each pin needs at least one package element. Every other element hangs in a branch to ground, where a board branch may sit only at or before the package lead and a package branch only at or after it, and no board element may touch a die net. The test also checks the series R of every board inductor and the package values. Its wrong cases, built from the real include by ``tests/cases/pa_board_cases.py``, put the input package between the source and the board network, hang L and its DC block or the output tank on the die side of the bond wire, move the lead capacitance to the source side, take the bond wire off OUT or the ground inductance off VSS, give L_load a Q of 6, shorten the bond wire, and cut or garble a line. Each of them fails.

``benches/pa_die.inc`` holds what the benches add on the die side. The kit's isolbox device stands for the p-well to nBuLay junction of the isolated follower, which the schematic device lacks. It sits between OUT and the die VDD, with the nBuLay size that the generator draws for a 26-finger isolated dict (23.76 by 23.80 um, read from the GDS of a dict built once outside the configuration), and gives 352 fF from OUT at 1.2 V of reverse bias in the AC run at 1 GHz, tt and 27 C of ``make pa-parts`` (``tools/pa_parts.py``) on the working tree that became 0d2f2bf.

3 Bench bias
============

Until the DAC exists, the benches draw the DAC's reference in the bench. It is the Vgs-over-R loop of ``benches/pa_ref_vgsr.inc``, built from kit devices (an nmos of 6 um by 1 um whose gate-source voltage sits across an rppd of 1 by 50 um, a pmos mirror and a start-up), which the reference study of Section 9.5 chose. Its current is copied by a controlled source into a diode-connected replica of one follower finger (5 um, L = 0.13 um), 1 to 26 against the follower, in ``benches/pa_die.inc``. The gain puts 97.5 uA into the replica at tt_27, where the reference carries 30.168 uA (``tools/pa_refs.py``), so the follower current moves with the process, resistor and temperature corners as the DAC's will. The replica and the reference sit on the die ground, as the DAC's will, and each has a supply of its own, so their current stays out of the PA's VDD pin. Code N scales the gain by (70 + N) / 86, which gives 0.814, 1 and 1.174 at codes 0, 16 and 31, as the base source of 70 units and 31 trim units of Section 9.6 would.

The nominal current is 2.895 mA in the follower at tt_27 and code 16 (``make pa-parts``), at the middle of the window of Section 9. The follower carries more than 26 replica currents, because the replica runs at Vds = VBIAS and drain-induced barrier lowering gives it less current per finger than the follower at 1.2 V. ``tests/test_pa_bias.py`` holds the current at tt_27 to its nominal value.

4 Benches
=========

4.1 pa_sp
---------

``benches/pa_sp.sp`` runs the .sp analysis from 0.1 to 20 GHz in 10 MHz steps, so that 2.45 GHz is a point of the grid, with 50 ohm ports at the source and at the output lead. Its control block scales the replica current for codes 0, 16 and 31 with ``alter``, runs an operating point and the .sp analysis for each, and writes ``pa_sp_code0.s2p``, ``pa_sp_code16.s2p`` and ``pa_sp_code31.s2p`` into the run folder with ``wrs2p`` after ``let Rbase = 50``. An ngspice 45 run that changed the code with ``alterparam`` and ``reset`` before the .sp analysis crashed in a scratch deck, which is why ``alter`` on the controlled source's gain is used.

Every PA bench runs with ``.option reltol=1e-5`` and ``.option noopiter``. With the default reltol of 1e-3 the operating point may settle with node voltages 1 mV off, which is mA across the 0.1 ohm bond wires: with the reference in the bench, pa_sp at ss_85 settled with 3.2 mA flowing out of the VDD pin while the follower drew 3.4 mA, against 2.59 mA in both with the tighter tolerance, and a first Newton pass at tt_m40 left VBIAS at 14 V. Over 1080 operating points of ``tools/pa_window.py`` (nine corners, 15 scales, four biases, two netlists) the default options gave 30 non-physical points (two of the eight sweeps stopped early), reltol alone 3 and the two options none (scratch runs on the tree of this issue, before the nominal current was last moved). The transient of pa_kick took the same CPU time with them.

The post step ``tools/sparams.py`` reads the three files with scikit-rf and prints s21_db, s11_db and f_op_ghz at code 16, kf_min and delta_max from 0.1 to 10 GHz and kf_min_wide and delta_max_wide from 0.1 to 20 GHz, each the worst over the three codes, and the same figures per code under names ending in ``_codeN``. K is the Rollett factor (1 - abs(S11)^2 - abs(S22)^2 + abs(Delta)^2) / (2 abs(S12 S21)). A missing, truncated or garbled file, a sweep short of either end, a grid without 2.45 GHz, a port impedance other than 50 ohm and a zero S12 S21 each stop it with an error and no figures.

Its tests, in ``tests/test_sparams.py`` with files written by ``tests/cases/sparams_cases.py``, compare K and abs(Delta) of matched attenuator pads with the closed forms (1 + a^4) / (2 a^2) and a^2, and the figures of three ngspice runs of a kit nmos stage with the values that ngspice computed from its own S-parameters in the same runs (K of 0.1507002 at 2.59 GHz against 0.1507001, all within 1e-3). They also hold K of 0.999 and 1.001 to their side of 1, pick the worst code with unequal values in both orders, move only the wide figures with a dip at 15 GHz, and refuse missing, truncated and garbled files.

4.2 pa_idle
-----------

``benches/pa_idle.sp`` runs an operating point with the source and the load as 50 ohm resistors and no carrier, and prints pdc_mw, the power into the PA's VDD pin at code 16 plus the DAC's full-scale limit of 0.4 mW (architecture, Section 1.3), and pdc_pa_mw, the PA pin alone. Once pa_top exists, the row takes the sum over the VDD pins of the PA and the DAC. ``tests/test_pa_bias.py`` runs the bench outside signoff at tt_27 and holds pdc_mw at codes 16 and 31 within 0.1% of 1.2 V times the follower's drain current, read from the device itself (``@n.xpa.xm1.nsg13_lv_nmos[ids]``), and within 1.2% of the hand figure of 1.2 V times the chosen 2.70 mA.

4.3 pa_kick
-----------

``benches/pa_kick.sp`` runs a transient of 20 ns without carrier at codes 0, 16 and 31 in turn, on the board and package include of pa_sp, with the source and the load as 50 ohm resistors. Each transient is started by two pulses of 10 mV for 10 ps (1 ps edges, 100 ps after the start). One is in series between the input bond wire and the die IN pin, and the other is in series with the VDD source on the board. The time step is held to 2 ps or less (``tran 10p 20n 0 2p``) with the default trapezoidal rule, because Gear integration adds damping of its own. ``linearize`` puts v(out), the follower gate v(xpa.gate) and the die VDD on a 10 ps grid, and ``wrdata`` writes them to ``pa_kick_code0.txt``, ``pa_kick_code16.txt`` and ``pa_kick_code31.txt`` in the run folder. The follower current of each code is printed as iq_ma_code0, iq_ma_code16 and iq_ma_code31. Damping falls as the current falls, so code 0 is the least damped of the three (Section 5.1).

The post step ``tools/decay.py`` fits each node of the three records from 6 to 20 ns, less its value at 0 (the operating point), with a matrix pencil. The 1401 samples form a Hankel matrix with a pencil parameter of a third of them, the singular values above 1e-6 of the largest give the model order, and the poles are the eigenvalues of the pencil of the shifted right singular vectors. A least-squares fit of the poles, with each column scaled to a peak of 1 over the window, gives the peak of each mode in the window, which counts twice for a conjugate pair. The damping ratio of a pole s is -Re(s) / abs(s). A mode counts when it lies above 0.1 GHz and its peak is at least 1e-4 of the prompt peak of its run, which is the largest excursion of the three nodes before 6 ns. A growing mode (a negative damping ratio) also counts down to 1e-6 of the prompt peak, unless it lies in the alternation band, from 0.6 of the Nyquist frequency of the record (30 GHz on the 10 ps grid) upward. The sample-to-sample alternation of the trapezoidal rule leaves poles there that grow and decay at random, up to 2.4e-5 of the prompt peak (the gate at ss_m40, code 31), so only the floor of 1e-4 holds in the band. The fit with both floors at 0, run by hand with a scratch script (not committed) on the 27 records of the run in Section 5.1, gave no growing pole at all under 30 GHz, and none above 6.3e-7 of the prompt peak under 40 GHz (the gate at ss_m40, code 0, at 36 GHz). That is why the band starts at 30 GHz, 1.5 times the top of the wide rows, and not nearer the Nyquist frequency. The growth floor lies well above the least growing tone that the fit resolves with its sign: a tone with a damping ratio of -0.001 that starts at 3e-7 of the prompt peak, added to the committed record at any node from 0.2 to 29 GHz, is found with its sign. The step prints the largest mode left out below the band (left_out_codeN, over the prompt peak), the largest pole left out in the band (alternation_codeN), the least damping ratio of each code and node with its frequency, and damping_min, the least over codes and nodes, with its frequency and code. A missing, garbled or non-uniform record, one that does not start at 0 or ends before 20 ns, a step coarser than 10 ps, a fit that leaves more than 1% of the window's RMS and a run without any counted mode each stop it with an error and no figures. No ratio of late to early envelope peaks is used, because the prompt response fills the early window (design review of the architecture, T3).

Its tests are in ``tests/test_decay.py``, with records written by ``tests/cases/decay_cases.py`` in the wrdata form of the bench. They are listed below.

- A parallel RLC tank of 1 nH at 0.7 GHz, kicked by a 10 ps current pulse in ngspice on the bench's grid, must read sqrt(L / C) / (2 R) within 10% at Q = 45. It read 0.0111110 against 0.0111111. Tanks of Q = 99 and 101 must land on their side of the limit of 0.005.
- The committed record ``tests/cases/pa_kick_ff_m40_code31.txt`` (``make kick-case``, pa_kick at ff_m40 and code 31 on the schematic) must pass. With a constant tone at 40% of its prompt peak added at 4.44 or 11 GHz to any node, it must read below 0.005, and with a tone that grows from 1e-3 of the prompt peak at a damping ratio of -0.001, below 0.
- A tone that grows at a damping ratio of -0.001 from 5e-5 of the prompt peak (8.7e-5 in the window), under the floor, added at 4.44 GHz to any node of the committed record, must read below 0 (the case of the review). Growing tones whose peak in the window is 0.8 and 1.25 times the growth floor are left out and counted at every node, and the fit still finds the one left out with its sign. A growing tone of 1e-5 is counted at 28 GHz and left to the alternation band at 32 GHz, where it is printed as alternation_codeN, while a pole in the band above the floor still counts. The committed record keeps its alternation in the band, between 1e-6 and the floor.
- Listed miss: a growing tone within about 1% of the 0.96 GHz supply mode, added at 1e-5 of the prompt peak to the die VDD, merges with that mode, which is a thousand times larger there, into one pole whose damping ratio stays above the limit. The test is kept and marked as an expected failure.
- Synthetic rings of 0.0049 and 0.0051 must land on their side of the limit, the least of two modes at one node and the least over nodes and codes are picked with the values in both orders, a ring at 0.09 GHz is left out and one at 0.11 GHz is counted, and tones of 0.9 and 1.1 times the floor are left out and counted.
- A missing, empty, short, garbled or non-uniform record, a missing node, a record that starts late, a coarse step, a record without a kick, a missing code and a run without any mode are refused. A step of 10.02 ps, just past the 10 ps limit and its slack of 1e-3, is refused and one of 9.99 ps taken. The residual of the fit jumps from about 1e-12 on a sum of modes to about 0.6 with any content that is not one (a step of 0.1 uV in a kicked ring read 0.62 in a scratch run, and the test holds that record between 0.1 and 1), so no record lands near the 1% limit. The test therefore takes the residual of that stepped record and sets the limit 0.1% either side of it.
- The records of the 26 one-finger instances of the follower carry numerical noise of about 1e-6 of the prompt peak (singular values of out and gate still at 1e-5 of the largest at rank 50, against 1e-6 for the 18-finger records and 2e-7 for the same circuit with one 26-finger instance, in scratch runs at ss_85). A fit at the order of the singular value tolerance then returned noise poles that grew above the growth floor, at frequencies from 0.43 to 16.8 GHz, and a first run of signoff on this design read damping_min of -0.73. The model order therefore counts only the singular values at least 10 times the median of the lower half of them, and stays one short of the full rank, where the shift of all right singular vectors is singular (the gate record at tt_27 read 0.73 of its RMS so). Tolerances of ngspice (abstol, vntol, trtol) did not lower the noise. Rings with white noise at 1e-6 and 3e-6 of the prompt peak must give the ring alone with its damping ratio, and one with noise at 3e-7 that fills every singular value above the tolerance too. A step of 0.1 uV is fitted at a high order with a residual of 5.7e-4, so the residual limit mainly guards a failed fit. With a factor of 3 in place of 10 a pole of the alternation band was still counted in a scratch run.
- The PA bench at tt_27 and code 16 is run again outside signoff as pa_kick and as an AC run with a current into the die VDD. The half-power width of the impedance peak gives the damping ratio as width / (2 f). The fit read 0.0102843 at 0.91019 GHz and the AC run 0.0102844 at 0.91020 GHz, and the test holds them within 2%.

4.4 Operating-point guard
-------------------------

An operating point of ngspice can converge to a point that is not physical without a warning. pa_sp at 1.21 times the nominal reference at ff_85 does so at code 16: in the scratch run at the end of this section the die VDD sat at 1.20026 V, above the 1.2 V supply, 2.618 mA flowed back out of the VDD pin, OUT sat at -14.3 mV and S21 read 8.33 dB. The review read about 7.65 dB at 1.20 and 1.22 times (design review of the architecture, Section 7, V1). Every PA bench therefore prints, for each of codes 0, 16 and 31, the current into the die VDD pin (op_ivdd_ma), the DC current out through the output bond wire (op_iout_ma), VBIAS, OUT and the die rails (op_vbias_v, op_vout_v, op_vdd_v, op_vss_v). These are bench-level figures, because the follower's devices are renumbered once the block is extracted. pa_kick takes them at the first time point, which is the operating point before the kick.

``tools/op_guard.py`` runs first in the post step of each bench. It reads these lines from the run log and prints op_ok_codeN as 1 where the VDD pin current is positive and agrees within 2% of it with the bond-wire current, and VBIAS and OUT lie between the die VSS and the die VDD, and 0 otherwise, with op_ok as the least over the codes. The reasons for a 0 go to the post step's log. The bench's other figures are printed whatever op_ok reads, so that a dead follower still fails the rows that its bench measures (design review of the architecture, V2). A missing, garbled, repeated or unknown line, or a code other than 0, 16 and 31, stops the post step with an error and no figures.

The rows op_ok_sp, op_ok_kick and op_ok_idle of ``signoff/pa.toml`` are the project's own and hold op_ok at 1 as plain rows on the extracted block at every corner. Before the layout they were stretch rows with a goal on their schematic figure, since a plain row failed for want of a layout and the locked pending list has no row to hold it.

``tests/test_op_guard.py`` holds the limits of the guard. A bond-wire current of 0.9799 and 1.0201 times the VDD current fails and 0.9801 and 1.0199 times passes, a VDD current of +1 nA passes where zero and -1 nA fail, and VBIAS and OUT fail 1 uV outside either rail and pass 1 uV inside. op_ok is the least over the codes with the bad code first or last. Logs that are missing, lack a quantity or a code, or hold a garbled, NaN, repeated, unknown or unparsed op_ line are refused. Every bench must run the guard first, print all six quantities at each code, and have its plain row with min 1. ``tests/cases/pa_op_ff_85.sp`` (``make op-case``) holds the circuit of pa_sp with the reference at 1.21 times its nominal value and the PA netlist of e97a7fa, so that it keeps the bad point when the PA changes. Run at ff_85 with pa_sp's own control block, it must give op_ok_code16 = 0 with the VDD current reversed, OUT below VSS and the die VDD above 1.2 V, op_ok_code0 = op_ok_code31 = 1 as good points, and still an S21 of more than 6 dB at code 16 from ``tools/sparams.py``. At tt_27, pa_idle and pa_sp must give op_ok = 1, and the VDD pin current and the bond-wire current of pa_idle at code 31 must agree within 0.1% with the follower's drain current read from the device.

A scratch copy of the project with pa_sp's circuit replaced by that case and ``signoff run signoff/pa.toml --only spec,goals`` (2026-12-23, on the tree that became caa31ec) printed op_ok_sp as 0 at ff_85 and 1 at the eight other corners, failed the goal ``spec.op_ok_sp.schematic: 0 (at least 1)`` and ended SIGNOFF FAIL, with s21_db_code16 still printed as 8.33 dB. Its guard log at ff_85 gave the VDD current of -2.61779 mA and OUT at -0.0142703 V against rails of 0 and 1.20026 V. In the run of Section 5, op_ok is 1 for every bench, code and corner.

4.5 CPU time
------------

The decks of one run of ``signoff run signoff/pa.toml`` on 6ce01f2 were run again one by one on one core (``taskset -c 0``, one ngspice thread). pa_sp took 0.26 to 0.31 CPU-s of ngspice per corner (user and system) and its post step about 1.0 CPU-s (mostly loading scikit-rf), about 11 CPU-s over nine corners. pa_idle took 0.14 to 0.16 CPU-s per corner, 1.3 CPU-s in all. The pa_kick decks of the run of the tree of caa31ec before its commit (Section 5.1), with three codes, were run again in folders of their own through ``tools/spice_run.py`` (the kit's start-up file, one thread) on one idle core (``taskset -c 5``) at tt_27, ss_m40, ss_85, ff_m40 and ff_85, each followed by ``tools/op_guard.py`` and ``tools/decay.py``, and each gave the damping_min of the signoff run. The three transients took 1.97 to 2.03 CPU-s of ngspice per corner and the two post steps 1.05 to 1.10 CPU-s, which comes to about 28 CPU-s over nine corners at that rate (four corners were not timed). With the 26 one-finger instances of the follower and the reference in the bench, the three transients took about 10 CPU-s per corner in scratch runs at tt_27 and ss_85 (``tools/spice_run.py``, one thread), and 3.9 CPU-s with the follower as one 26-finger instance, so the instance count sets most of it. The operating-point guard alone took 0.01 to 0.02 CPU-s a run (``/usr/bin/time``, three runs at ff_m40). The fit keeps OpenBLAS to one thread, because a scratch run of the post step with the default threads took 5.5 CPU-s for 0.74 s of wall time. These are schematic figures; Section 10.7 gives the times on the extracted block under two cores. Section 6 of the architecture asks for every PA bench to be timed on the extracted pa_top under two cores before it enters CI, which waits for pa_top.

5 Results on the schematic
==========================

The tables of Sections 5 and 5.1 are those of the 18-finger design of the previous issues, on which the benches and the fit were built. The figures of the 26-finger design at nine corners and three codes are in Section 9.3, the rows of ``signoff run signoff/pa.toml`` on its schematic in Section 9.8, and the rows on the extracted block beside the schematic in Section 10.5.

The figures below come from ``signoff run signoff/pa.toml`` in ``.ci/run`` on a fresh clone of commit 6ce01f2 (``build/signoff/pa/spec/pa_sp`` and ``pa_idle``). The table is written by ``make pa-plots`` (``tools/pa_plots.py``) from the Touchstone files and run logs of that run. They are schematic figures with the bench replica and count as no row met (architecture, Section 1.3). The rows themselves stay on ``signoff/pending`` until the layout and pa_top exist.

The state of each row that this phase judges is given in the following table.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Worst on the schematic
     - Where
   * - s21_db
     - 6 dB or more
     - 6.43 dB
     - ss_85, code 16
   * - kf_min
     - 1 or more
     - 1.124 at 4.07 GHz
     - ff_m40, code 31
   * - delta_max
     - 1 or less
     - 0.852 at 9.22 GHz
     - ff_27, code 31
   * - kf_min_wide
     - 1 or more
     - 1.124 at 4.07 GHz
     - ff_m40, code 31
   * - delta_max_wide
     - 1 or less
     - 0.852 at 9.22 GHz
     - ff_27, code 31
   * - pdc_idle_mw
     - 4 mW or less
     - 3.42 mW, PA pin alone
     - ff_85, code 16
   * - damping_min
     - 0.005 or more
     - 0.00965 at 0.959 GHz
     - ff_m40, code 0

All seven are met on the schematic at the nine corners. The figure of damping_min comes from the run named in Section 5.1, and the others from the run of 6ce01f2, whose pa_sp and pa_idle figures the run of Section 5.1 repeats. The margins are 0.43 dB on S21 at ss_85 and 0.124 on K at ff_m40, against 0.37 dB and 0.076 in the review's run of the same values (architecture, Section 7). Its K was taken at 1.38 times the nominal current, where code 31 here gives 1.23 times, because the replica ratio falls as VBIAS rises. None of these figures holds the 3 sigma replica offset (16% at the top of the window), the gate resistance of the follower or any layout parasitic, so the margin left for them is not known yet. The idle power of the PA alone at code 31 reaches 4.19 mW at ff_85. The row is judged at code 16, but the DAC's own power will add to it.

The least K lies between 3.69 and 4.08 GHz at every corner and code, so the band from 10 to 20 GHz, whose least K is 3.09 (ff_m40, code 31, at 10.01 GHz), does not set the wide rows. The largest abs(Delta) lies near 9.2 GHz, where the 1 nH gate bond wire resonates with the gate and pad capacitance. The figures per corner and code are given in the following table.

.. list-table::
   :header-rows: 1

   * - Corner
     - Code
     - Iq, mA
     - S21 at 2.45 GHz, dB
     - f_op, GHz
     - least K, 0.1 to 10 GHz (where)
     - least K, 10 to 20 GHz
     - largest abs(Delta), 0.1 to 20 GHz (where)
   * - tt_27
     - 0
     - 1.992
     - 5.92
     - 2.44
     - 1.525 (3.82 GHz)
     - 4.78
     - 0.821 (9.27 GHz)
   * - tt_27
     - 16
     - 2.701
     - 7.07
     - 2.44
     - 1.403 (3.88 GHz)
     - 4.10
     - 0.831 (9.19 GHz)
   * - tt_27
     - 31
     - 3.330
     - 7.79
     - 2.45
     - 1.330 (3.93 GHz)
     - 3.72
     - 0.837 (9.14 GHz)
   * - tt_m40
     - 0
     - 1.910
     - 6.11
     - 2.43
     - 1.473 (3.80 GHz)
     - 4.58
     - 0.819 (9.25 GHz)
   * - tt_m40
     - 16
     - 2.609
     - 7.28
     - 2.44
     - 1.359 (3.87 GHz)
     - 3.93
     - 0.830 (9.17 GHz)
   * - tt_m40
     - 31
     - 3.230
     - 8.00
     - 2.45
     - 1.292 (3.92 GHz)
     - 3.56
     - 0.837 (9.12 GHz)
   * - tt_85
     - 0
     - 2.058
     - 5.62
     - 2.44
     - 1.578 (3.82 GHz)
     - 5.02
     - 0.821 (9.29 GHz)
   * - tt_85
     - 16
     - 2.779
     - 6.77
     - 2.44
     - 1.449 (3.88 GHz)
     - 4.32
     - 0.830 (9.22 GHz)
   * - tt_85
     - 31
     - 3.417
     - 7.48
     - 2.45
     - 1.372 (3.92 GHz)
     - 3.92
     - 0.836 (9.16 GHz)
   * - ss_m40
     - 0
     - 1.845
     - 5.87
     - 2.43
     - 1.665 (3.69 GHz)
     - 5.04
     - 0.808 (9.22 GHz)
   * - ss_m40
     - 16
     - 2.538
     - 7.03
     - 2.44
     - 1.535 (3.76 GHz)
     - 4.35
     - 0.818 (9.13 GHz)
   * - ss_m40
     - 31
     - 3.155
     - 7.74
     - 2.44
     - 1.458 (3.81 GHz)
     - 3.95
     - 0.825 (9.07 GHz)
   * - ss_27
     - 0
     - 1.915
     - 5.62
     - 2.43
     - 1.733 (3.71 GHz)
     - 5.31
     - 0.809 (9.24 GHz)
   * - ss_27
     - 16
     - 2.616
     - 6.78
     - 2.44
     - 1.590 (3.77 GHz)
     - 4.57
     - 0.819 (9.15 GHz)
   * - ss_27
     - 31
     - 3.241
     - 7.48
     - 2.44
     - 1.507 (3.81 GHz)
     - 4.15
     - 0.825 (9.10 GHz)
   * - ss_85
     - 0
     - 1.974
     - 5.28
     - 2.43
     - 1.802 (3.70 GHz)
     - 5.62
     - 0.808 (9.26 GHz)
   * - ss_85
     - 16
     - 2.685
     - 6.43
     - 2.44
     - 1.650 (3.76 GHz)
     - 4.84
     - 0.817 (9.18 GHz)
   * - ss_85
     - 31
     - 3.318
     - 7.14
     - 2.44
     - 1.561 (3.80 GHz)
     - 4.40
     - 0.823 (9.12 GHz)
   * - ff_m40
     - 0
     - 1.962
     - 6.48
     - 2.44
     - 1.273 (3.94 GHz)
     - 3.95
     - 0.833 (9.31 GHz)
   * - ff_m40
     - 16
     - 2.669
     - 7.62
     - 2.45
     - 1.179 (4.02 GHz)
     - 3.41
     - 0.844 (9.24 GHz)
   * - ff_m40
     - 31
     - 3.296
     - 8.31
     - 2.45
     - 1.124 (4.07 GHz)
     - 3.09
     - 0.850 (9.20 GHz)
   * - ff_27
     - 0
     - 2.050
     - 6.31
     - 2.45
     - 1.313 (3.96 GHz)
     - 4.11
     - 0.835 (9.32 GHz)
   * - ff_27
     - 16
     - 2.768
     - 7.43
     - 2.45
     - 1.213 (4.03 GHz)
     - 3.54
     - 0.845 (9.26 GHz)
   * - ff_27
     - 31
     - 3.404
     - 8.12
     - 2.46
     - 1.154 (4.08 GHz)
     - 3.21
     - 0.852 (9.22 GHz)
   * - ff_85
     - 0
     - 2.120
     - 6.03
     - 2.45
     - 1.354 (3.96 GHz)
     - 4.30
     - 0.835 (9.34 GHz)
   * - ff_85
     - 16
     - 2.850
     - 7.14
     - 2.45
     - 1.250 (4.03 GHz)
     - 3.71
     - 0.844 (9.28 GHz)
   * - ff_85
     - 31
     - 3.495
     - 7.84
     - 2.46
     - 1.187 (4.08 GHz)
     - 3.37
     - 0.851 (9.24 GHz)

The plot below is ``doc/pa_sp.png``, which ``make pa-plots`` writes from the last ``signoff run signoff/pa.toml``. The committed picture is from the run of 72aa1f8 on the extracted block of Section 10, not from the 18-finger run of the tables above. It shows abs(S21) and K against frequency at ss_85, tt_27 and ff_m40 for the three codes.

.. image:: pa_sp.png

5.1 Kicked transient
--------------------

The figures of pa_kick below come from ``signoff run signoff/pa.toml`` in ``.ci/run`` on a fresh clone of caa31ec (2026-12-23, ``build/signoff/pa/spec/pa_kick``), at codes 0, 16 and 31. The table is written by ``tools/kick_plot.py`` (``make pa-plots``) from the records of a run of the same tree before its commit, whose pa_kick post logs are identical to those of the clone's run. At every corner, code and node the least damped mode is the supply resonance of the VDD bond wire and the ground return (1.1 nH) with C_b. It lies at 0.87 GHz at the ss corners, 0.91 GHz at tt and 0.96 GHz at ff, against 0.915 GHz from 1 / (2 pi sqrt(1.1 nH 27.5 pF)). Its damping ratio runs from 0.00965 (ff_m40, code 0) to 0.01074 (ss_85, code 31), a factor of 1.93 above the limit. The bond wire's 0.1 ohm alone would give (0.1 ohm / 2) sqrt(C_b / 1.1 nH) = 0.0079, so the die adds the rest of the loss, and which of its parts does so is not separated here. The damping falls with the follower current, so code 0 is the least damped code at every corner: 0.00965 against 0.00978 at code 16 at ff_m40, and 0.01013 against 0.01028 at tt_27. The fit of ``tools/decay.py`` run by hand on the records of tt_27 (code 16), ss_m40 and ff_m40 (code 31) of the run of ace6a33 with the floor lowered to 1e-6 found, beside the supply mode, only the output tank near 2.41 GHz with damping ratios of 0.093 to 0.096 and at most 1.9e-5 of the prompt peak, and the sample-to-sample alternation at 49 to 50 GHz with at most 2.4e-5 (the gate at ss_m40, code 31). The resonance of the input bond wire with the gate and pad capacitance (9 to 13 GHz) left no mode above 1e-6 of the prompt peak after 6 ns. In this run the largest mode left out below the alternation band was 1.87e-5 of the prompt peak (ff_m40, code 16), the largest pole in the band 2.36e-5 (ss_m40, code 31), no growing pole below the band reached the growth floor, and op_ok was 1 at every code and corner. The figures per corner, code and node are given in the following table.

.. list-table::
   :header-rows: 1

   * - Corner
     - Code
     - Prompt peak, mV
     - out: zeta (GHz)
     - gate: zeta (GHz)
     - vdd: zeta (GHz)
   * - tt_27
     - 0
     - 3.588
     - 0.01013 (0.910)
     - 0.01013 (0.910)
     - 0.01013 (0.910)
   * - tt_27
     - 16
     - 3.645
     - 0.01028 (0.910)
     - 0.01028 (0.910)
     - 0.01028 (0.910)
   * - tt_27
     - 31
     - 3.692
     - 0.01038 (0.910)
     - 0.01038 (0.910)
     - 0.01038 (0.910)
   * - tt_m40
     - 0
     - 3.546
     - 0.00997 (0.910)
     - 0.00997 (0.910)
     - 0.00997 (0.910)
   * - tt_m40
     - 16
     - 3.617
     - 0.01012 (0.910)
     - 0.01012 (0.910)
     - 0.01012 (0.910)
   * - tt_m40
     - 31
     - 3.673
     - 0.01021 (0.911)
     - 0.01021 (0.911)
     - 0.01021 (0.911)
   * - tt_85
     - 0
     - 3.605
     - 0.01023 (0.910)
     - 0.01023 (0.910)
     - 0.01023 (0.910)
   * - tt_85
     - 16
     - 3.650
     - 0.01040 (0.910)
     - 0.01040 (0.910)
     - 0.01040 (0.910)
   * - tt_85
     - 31
     - 3.688
     - 0.01050 (0.910)
     - 0.01050 (0.910)
     - 0.01050 (0.910)
   * - ss_m40
     - 0
     - 3.458
     - 0.01022 (0.868)
     - 0.01022 (0.868)
     - 0.01022 (0.868)
   * - ss_m40
     - 16
     - 3.528
     - 0.01038 (0.869)
     - 0.01038 (0.869)
     - 0.01038 (0.869)
   * - ss_m40
     - 31
     - 3.581
     - 0.01048 (0.869)
     - 0.01048 (0.869)
     - 0.01048 (0.869)
   * - ss_27
     - 0
     - 3.491
     - 0.01036 (0.868)
     - 0.01036 (0.868)
     - 0.01036 (0.868)
   * - ss_27
     - 16
     - 3.547
     - 0.01053 (0.868)
     - 0.01053 (0.868)
     - 0.01053 (0.868)
   * - ss_27
     - 31
     - 3.590
     - 0.01063 (0.868)
     - 0.01063 (0.868)
     - 0.01063 (0.868)
   * - ss_85
     - 0
     - 3.502
     - 0.01046 (0.868)
     - 0.01046 (0.868)
     - 0.01046 (0.868)
   * - ss_85
     - 16
     - 3.545
     - 0.01063 (0.868)
     - 0.01063 (0.868)
     - 0.01063 (0.868)
   * - ss_85
     - 31
     - 3.581
     - 0.01074 (0.868)
     - 0.01074 (0.868)
     - 0.01074 (0.868)
   * - ff_m40
     - 0
     - 3.651
     - 0.00965 (0.959)
     - 0.00965 (0.959)
     - 0.00965 (0.959)
   * - ff_m40
     - 16
     - 3.723
     - 0.00978 (0.959)
     - 0.00978 (0.959)
     - 0.00978 (0.959)
   * - ff_m40
     - 31
     - 3.781
     - 0.00987 (0.959)
     - 0.00987 (0.959)
     - 0.00987 (0.959)
   * - ff_27
     - 0
     - 3.698
     - 0.00982 (0.958)
     - 0.00982 (0.958)
     - 0.00982 (0.958)
   * - ff_27
     - 16
     - 3.756
     - 0.00996 (0.959)
     - 0.00996 (0.959)
     - 0.00996 (0.959)
   * - ff_27
     - 31
     - 3.805
     - 0.01004 (0.959)
     - 0.01004 (0.959)
     - 0.01004 (0.959)
   * - ff_85
     - 0
     - 3.717
     - 0.00993 (0.958)
     - 0.00993 (0.958)
     - 0.00993 (0.958)
   * - ff_85
     - 16
     - 3.763
     - 0.01008 (0.959)
     - 0.01008 (0.959)
     - 0.01008 (0.959)
   * - ff_85
     - 31
     - 3.804
     - 0.01017 (0.959)
     - 0.01017 (0.959)
     - 0.01017 (0.959)

The plot below is ``doc/pa_kick.png``, which ``make pa-plots`` writes from the last ``signoff run signoff/pa.toml``; the committed picture is from the run of 72aa1f8 on the extracted block of Section 10, not from the 18-finger run of the tables above. It shows the die VDD response of the least damped run with the fitted envelope over the window, and the least damping ratio of each corner and code against the limit.

.. image:: pa_kick.png

6 Follower gate resistance
==========================

The schematic follower runs with rfmode=0 and no gate resistance. Drawn as an RF nmos of 26 fingers of 5 um (l = 0.13 um, ``gate_bus`` 0.8 um, ``bar`` 4.0 um, ``iso`` 1, the other keys of rfnmos_iso_w5_nf60), its gate resistance from the kit calculation of the kit design document (Section 2.5) is 1.965 ohm. Of this, 0.863 ohm is the fingers, 0.534 ohm the stubs and contacts at their ends, 0.356 ohm the buses and 0.213 ohm the strap from its middle.

``tools/pa_gate.py`` (``make pa-gate``) runs pa_sp at ss_85 and ff_m40 in three ways. It takes the deck that ``signoff sim signoff/pa.toml pa_sp --schematic --corner CORNER`` writes and runs it again itself in ``build/pa_gate/CORNER/WAY`` with a changed copy of its ``cells.spice``. The first way leaves the copy as it is. The second puts rg_ohm in series between net GATE and the gates of the 26 instances. The third writes the follower as one instance of 26 fingers with rfmode=1, which is the upper bound. The bare follower at tt, 27 C, Vgs 0.7 V and Vds 1.2 V read rg of 41.2 ohm at its operating point with rfmode=1 (``make pa-parts``). The product schematic is not changed. The unchanged runs gave the same figures as signoff's own. The figures are given in the following table, from ``make pa-gate`` on the working tree that became fb79410 (2026-12-23), at codes 16 and 31 of the span of Section 9.6.

.. list-table::
   :header-rows: 1

   * - Corner
     - Follower gate
     - S21 at code 16, dB
     - Least K (code 31)
   * - ss_85
     - unchanged
     - 6.397
     - 1.240
   * - ss_85
     - rg_ohm in series
     - 6.360
     - 1.257
   * - ss_85
     - rfmode=1
     - 6.075
     - 1.395
   * - ff_m40
     - unchanged
     - 7.446
     - 1.002
   * - ff_m40
     - rg_ohm in series
     - 7.407
     - 1.018
   * - ff_m40
     - rfmode=1
     - 7.037
     - 1.160

With rg_ohm in series, S21 at ss_85 falls by 0.038 dB and K at ff_m40, code 31 rises by 0.016 to 1.018. With rfmode=1 they change by -0.322 dB and +0.159. The window of Section 9 is designed with rg_ohm in series.

7 Faults
========

While the PA had no layout, r_bias_tenth and cb_twentieth_kf patched the schematic alone and were held against the schematic items of their rows (``spec:s21_db/schematic`` and ``spec:kf_min/schematic``); in the run of Section 9.8 they took S21 to 5.007 dB at ss_85 and the least K to -0.601 at ff_m40. With the layout, both patch the drawn cell's dict and its schematic, and both and the four layout faults are held against the extracted block (Section 10.6). The same cut of C_b against ripple_rej_db (cb_twentieth) waits for pa_ripple and stands on the pending list.

8 Not covered yet
=================

The following items bear on these rows and are not in the figures of the extracted block (Section 10).

- The follower's finger gate resistance, which no extraction holds: Section 10.4 gives S21 and K with rg_ohm in series, and the rfmode=1 bound was run on the schematic only (Section 6).
- The DAC's supply current beyond its 0.4 mW limit, and the DAC's own reference in place of the bench's (pa_top).
- A growing mode within about 1% of the frequency of the supply mode merges with it in the fit and is not caught on its own (Section 4.3, listed miss).
- The large-signal and ripple rows, and the mean current at P1dB against which the current paths are sized (17 mA from the feasibility design). PAE at P1dB misses 30% at ss_85 and tt_85 on the extracted block, in a stepped-tone run that is not one of the project's benches.

9 Current window
================

The window study sizes the follower, the stopper, the damping networks, R_Bias, C_b and the board values so that code 16 meets S21 at the slow corners, code 31 with a 3 sigma replica offset meets K at the cold corners, and the PA pin with the DAC's 0.4 mW stays under 4 mW at every corner. ``make pa-study`` (``tools/pa_study.py``) makes every figure of this section, from runs of ``tools/pa_window.py``, which runs the circuit of pa_sp at a list of scales of the nominal replica current with an operating point and an .sp analysis each. The figures below come from one run of it on the working tree that became fb79410 (2026-12-23, ``build/pa_study.txt``).

9.1 Netlists and layout budget
------------------------------

The study runs the PA in three forms. The schematic form is the netlist of the product. The extracted form gives each finger the drain and source diffusion that Magic extracts from the kit's rfnmos (shared columns of 0.95 pF area and 5.38 um perimeter at 5 um, outer source columns of 1.7 pF and 10.68 um) and puts the follower's calculated rg_ohm of 1.965 ohm (Section 6) in series with the gate. The budget form adds the layout budget of the following table to the extracted form. The layout issue draws the block to this budget, and an own check reads each node from the extracted netlist.

.. list-table::
   :header-rows: 1

   * - Node
     - Budget
     - Origin
   * - gate to OUT
     - 8 fF
     - the follower cell's gate coupling, the 60-finger cell's scaled to 18 fingers (design review, V4)
   * - gate to VDD
     - 3 fF
     - the same, to the drain
   * - gate to VSS
     - 5 fF
     - stopper to gate bus wiring
   * - IN to VSS
     - 10 fF
     - pin, stopper and gate damping wiring
   * - OUT to VSS
     - 50 fF
     - source bar and strap
   * - source to OUT
     - 0.5 ohm
     - source bar and strap, in series

On a design between the review's and this one (scratch runs, not kept), each element cost at ss_85 about 0.10 dB (gate to OUT), 0.10 dB (gate to VDD), 0.15 dB (gate to VSS) and 0.09 dB (source resistance), and IN and OUT to VSS less than 0.03 dB. The budget form reads 0.32 dB less than the schematic at ss_85 and code 16 in the design below (6.077 against 6.397 dB), for the budget, the extracted diffusion and rg_ohm together. The margin left for the layout is this budget plus what remains above the limits in the budget form.

9.2 Window
----------

The window is the range of the nominal replica current (a scale of 1 is the chosen 97.5 uA at tt_27) between the least that gives S21 of 6 dB at code 16 at ss_m40 and ss_85, and the largest at which K at code 16 stays at 1 at ff_m40 and tt_m40 and the PA pin plus 0.4 mW stays at 4 mW at ff_m40 and ff_85. Code 31 with a 3 sigma offset is 1.362 times code 16 (Section 9.6), so K is checked at that scale separately (Section 9.3). The edges are interpolated between the 16 scales from 0.6 to 3 and given in the following table.

.. list-table::
   :header-rows: 1

   * - Form and bias
     - S21 edge, ss_85
     - S21 edge, ss_m40
     - K edge, ff_m40
     - power edge, ff_m40
     - power edge, ff_85
     - window, ratio
   * - schematic, vgsr
     - 0.856 (2.463 mA)
     - 0.649
     - 1.189
     - 1.010 (3.000 mA)
     - 1.043
     - 0.856 to 1.010, 1.180
   * - extracted, vgsr
     - 0.871 (2.497 mA)
     - 0.661
     - 1.344
     - 1.010
     - 1.043
     - 0.871 to 1.010, 1.160
   * - budget, vgsr
     - 0.972 (2.686 mA)
     - 0.740
     - 2.391
     - 1.029 (3.000 mA)
     - 1.060
     - 0.972 to 1.029, 1.059
   * - budget, fixed current
     - 0.930
     - 0.783
     - 2.524
     - 1.088
     - 0.982
     - 0.930 to 0.982, 1.056

The window is open in every form with the chosen reference, and the nominal scale of 1 lies inside it. In the budget form it is narrow: the nominal lies 2.8% above the S21 edge at ss_85 and 2.9% below the power edge at ff_m40, where the Vgs-over-R reference runs 5.8% above its tt_27 current. K at code 16 sets no edge near the nominal (2.39 times in the budget form, well above the 1.362 times of code 31 with the offset), so the top is set by power, as the design review found (V8). With a fixed ideal current the power edge moves to ff_85 and lies below the nominal, so the fixed current of the previous issues would miss pdc_idle_mw once the DAC's 0.4 mW is added.

9.3 Nine corners at three codes
-------------------------------

The figures of the schematic form at codes 0, 16 and 31 (0.814, 1 and 1.174 times code 16), and code 31 with a 3 sigma offset (1.362 times), are given in the following table.

.. list-table::
   :header-rows: 1

   * - Corner
     - Iq, mA, code 16
     - S21, dB, code 16
     - least K, codes 0, 16, 31
     - K, code 31 + 3 sigma
     - largest abs(Delta), to 20 GHz
     - PA pin + 0.4 mW, code 16
   * - tt_27
     - 2.895
     - 6.939
     - 1.1181
     - 1.0928
     - 0.827
     - 3.874
   * - tt_m40
     - 2.901
     - 7.232
     - 1.0875
     - 1.0641
     - 0.828
     - 3.881
   * - tt_85
     - 2.858
     - 6.552
     - 1.1539
     - 1.1270
     - 0.825
     - 3.830
   * - ss_m40
     - 2.812
     - 7.135
     - 1.1618
     - 1.1360
     - 0.828
     - 3.774
   * - ss_27
     - 2.805
     - 6.811
     - 1.1975
     - 1.1694
     - 0.827
     - 3.766
   * - ss_85
     - 2.779
     - 6.397
     - 1.2396
     - 1.2093
     - 0.825
     - 3.735
   * - ff_m40
     - 2.976
     - 7.446
     - 1.0016
     - 0.9817
     - 0.829
     - 3.971
   * - ff_27
     - 2.961
     - 7.164
     - 1.0276
     - 1.0061
     - 0.827
     - 3.953
   * - ff_85
     - 2.908
     - 6.781
     - 1.0582
     - 1.0354
     - 0.825
     - 3.889

The schematic meets every small-signal row at codes 0, 16 and 31. Its least K is 1.0016 at ff_m40 and code 31, and with the offset it reads 0.982 there, which the budget form does not (below). The schematic lacks the gate resistance and the gate coupling of the drawn cell, which both damp. The figures of the budget form are given in the following table.

.. list-table::
   :header-rows: 1

   * - Corner
     - Iq, mA, code 16
     - S21, dB, code 16
     - least K, codes 0, 16, 31
     - K, code 31 + 3 sigma
     - largest abs(Delta), to 20 GHz
     - PA pin + 0.4 mW, code 16
   * - tt_27
     - 2.858
     - 6.643
     - 1.2069
     - 1.1814
     - 0.826
     - 3.830
   * - tt_m40
     - 2.862
     - 6.932
     - 1.1751
     - 1.1516
     - 0.828
     - 3.835
   * - tt_85
     - 2.824
     - 6.249
     - 1.2436
     - 1.2165
     - 0.825
     - 3.789
   * - ss_m40
     - 2.774
     - 6.823
     - 1.2557
     - 1.2298
     - 0.828
     - 3.729
   * - ss_27
     - 2.769
     - 6.500
     - 1.2928
     - 1.2644
     - 0.826
     - 3.723
   * - ss_85
     - 2.746
     - 6.077
     - 1.3360
     - 1.3054
     - 0.824
     - 3.696
   * - ff_m40
     - 2.935
     - 7.167
     - 1.0827
     - 1.0628
     - 0.828
     - 3.922
   * - ff_27
     - 2.923
     - 6.890
     - 1.1097
     - 1.0881
     - 0.827
     - 3.907
   * - ff_85
     - 2.872
     - 6.500
     - 1.1410
     - 1.1181
     - 0.825
     - 3.847

In the budget form every row is met at every corner: S21 is at least 6.077 dB (ss_85), K at code 31 with the offset at least 1.063 (ff_m40), and the power at most 3.922 mW (ff_m40). The margins left beyond the budget are 0.077 dB on S21, 0.063 on K with the offset and 0.078 mW on power. They are small, because the current window with the DAC's power is only 1.059 wide, and each is held at about half of its range on purpose: the nominal sits at the geometric middle of the window, and the stopper sits where S21 and K give out together (Section 9.4).

9.4 Stopper and damping resistor ranges
---------------------------------------

Each resistor was swept alone in the budget form with the others at their values, for S21 at ss_85 at code 16 and for K at ff_m40 at code 31 and at code 31 with the offset (1.174 and 1.362 times code 16). The length of each rppd is converted to ohm with the kit values of Section 1 (about 64.8 ohm per um at 4 um width and 259 ohm per um at 1 um, with 17.5 and 69 ohm of heads). The ranges are given in the following table.

.. list-table::
   :header-rows: 1

   * - Resistor
     - Chosen
     - S21 of 6 dB at ss_85 up to
     - K of 1 at ff_m40, code 31, from
     - K of 1 with the offset from
     - Range
   * - stopper (w 4 um)
     - 0.985 um, 81.3 ohm
     - 1.031 um, 84.3 ohm
     - 0.837 um, 71.7 ohm
     - 0.872 um, 74.0 ohm
     - 74.0 to 84.3 ohm
   * - gate damping (w 1 um)
     - 0.515 um, 202 ohm
     - 3.70 um, 1027 ohm
     - below 0.5 um
     - below 0.5 um
     - the kit's least length to 1027 ohm
   * - source damping (w 4 um)
     - 0.765 um, 67.1 ohm
     - 0.987 um, 81.5 ohm
     - below 0.5 um
     - below 0.5 um
     - the kit's least length to 81.5 ohm

The stopper has a window of 10.3 ohm, which is wider than the few ohm of the review's feasibility design because the extracted follower damps more. The gate damping network no longer sets either edge: the sizing shrank its capacitor to 8.3 fF, where S21 moves by 0.1 dB and K by 0.03 over the whole sweep. It is kept in the block as the architecture draws it, with a capacitor at the kit's least unit that the layout issue may leave out if the extraction shows no need. The source damping network moves K little below 0.765 um, so its range is set by S21 alone.

9.5 Reference study
-------------------

Each candidate reference of ``tools/pa_refs.py`` was drawn from kit devices in ``benches/pa_ref_cgm.inc`` (beta multiplier with an rppd of 6.24 kohm), ``benches/pa_ref_vgsr.inc`` (Vgs over an rppd of 1 by 50 um) and ``benches/pa_ref_rvdd.inc`` (an rppd of 25.8 kohm from the reference's own 1.2 V into an nmos diode), with the resistor corner that each locked corner pairs with its process. Each fed the bench replica through a gain set to give the nominal replica current at tt_27, in the budget form. Their current at the nine corners over the tt_27 value, and the rows, are given in the following tables.

.. list-table::
   :header-rows: 1

   * - Corner
     - cgm
     - vgsr
     - rvdd
   * - tt_27
     - 1.000
     - 1.000
     - 1.000
   * - tt_m40
     - 0.808
     - 1.058
     - 0.999
   * - tt_85
     - 1.204
     - 0.941
     - 0.998
   * - ss_m40
     - 0.719
     - 1.059
     - 0.868
   * - ss_27
     - 0.884
     - 1.008
     - 0.872
   * - ss_85
     - 1.059
     - 0.957
     - 0.872
   * - ff_m40
     - 0.921
     - 1.058
     - 1.155
   * - ff_27
     - 1.147
     - 0.994
     - 1.152
   * - ff_85
     - 1.389
     - 0.926
     - 1.146

.. list-table::
   :header-rows: 1

   * - Bias
     - S21 ss_m40, dB
     - S21 ss_85, dB
     - K ff_m40, code 31
     - K, code 31 + 3 sigma
     - PA + 0.4 mW, ff_85
     - PA + 0.4 mW, ff_m40
   * - fixed ideal current
     - 6.674
     - 6.192
     - 1.091
     - 1.070
     - 4.049
     - 3.772
   * - constant gm (cgm)
     - 5.760
     - 6.339
     - 1.103
     - 1.081
     - 5.063
     - 3.564
   * - Vgs over R (vgsr)
     - 6.823
     - 6.077
     - 1.083
     - 1.063
     - 3.847
     - 3.922
   * - rppd from VDD (rvdd)
     - 6.295
     - 5.830
     - 1.071
     - 1.052
     - 4.439
     - 4.170

Only the Vgs-over-R reference lands inside the window: its current falls at 85 C, where the power row binds, and rises at -40 C, where S21 at ss_m40 has room. The constant-gm reference misses S21 at ss_m40 (0.72 times its current) and power at ff_85 (1.39 times), as the review found for a beta multiplier (V8). A resistor from VDD follows the resistor corner and misses S21 at ss_85 and power at both fast corners. The DAC must build the Vgs-over-R reference. Its start-up was checked only in simulation, where the kit models start the loop without it (``tools/pa_refs.py``).

9.6 Trim span and replica
-------------------------

The DAC's base source is 70 units and its trim 31 units, so code 16 is 86 units, code 31 over code 16 is 101 / 86 = 1.174 and code 0 over code 16 is 70 / 86 = 0.814, with a step of 1.16% of the nominal current. The span holds a 3 sigma replica offset of 16% either way, because a die trimmed back to the nominal current needs 1 / 1.16 = 0.862 or less at code 0 and 1.16 or more at code 31. The span of 0.68 to 1.3 that the benches used before took K at ff_m40 and code 31 to 0.988 on the schematic, and code 31 with the offset to 1.508 times code 16, so the narrower span keeps the stability rows inside the window with nothing lost in trim range. The replica stays one follower finger (5 um, L = 0.13 um, 1 to 26), for power: at code 31 it draws 1.174 times 97.5 uA from the DAC, and a second finger would take the DAC past its 400 uW at full scale (architecture, Section 1.2).

9.7 Sizing steps
----------------

The design came out of three sizing steps, each run with scratch scripts on ``tools/pa_window.py`` that are not kept.

- The review's second feasibility design (18 fingers, 104 ohm stopper) in the extracted form, with the fixed bench current: S21 of 6 dB at ss_85 needed 1.22 times its current, while the power row with the DAC allowed 1.10 times at ff_85, so its window was empty. The finger split alone cost 0.98 dB at ss_85, against the 0.18 dB that the review read (architecture, Section 7), because of the gate fringe capacitance of single-finger instances (Section 1).
- Local searches (Nelder-Mead and Powell from scipy, about 300 runs each) over the stopper, both damping networks and the board values at 18, 22, 26 and 30 fingers in the budget form, with S21 taken at ss_85 and ss_m40 and K of 1.05 required at ff_m40 at 1.81 times the nominal, reached S21 at ss_85 of 5.83, 6.20, 6.26 and 6.17 dB at equal follower current, so 26 fingers were kept.
- With the chosen reference and the power edge in place, a last search at 26 fingers held K at 1.05 at 1.508 times (code 31 of the old span with the offset) and gave the values of Sections 1 and 2 (rounded), at 6.14 dB at ss_85 before the nominal current was moved to the middle of the window. The trim span was then narrowed (Section 9.6), which the search did not see, so the stopper keeps 10 ohm of K range below it that a later pass may trade for S21.

9.8 Rows in sign-off
--------------------

``signoff run signoff/pa.toml`` judges the rows on the schematic form at nine corners, with the vgsr reference in the bench. In its run in ``.ci/run`` on a fresh clone of fb79410 (2026-12-23, ``build/signoff/pa``), every small-signal and stability row was met on the schematic: s21_db 6.397 dB at least (ss_85, code 16), kf_min and kf_min_wide 1.0016 at least (ff_m40, code 31), delta_max and delta_max_wide 0.829 at most (ff_m40), pdc_idle_mw 3.971 mW at most (ff_m40), damping_min 0.01052 at least (ff_m40, code 0, in the 0.957 GHz supply mode), and op_ok 1 for every bench. Both faults were caught: r_bias_tenth took S21 to 5.007 dB at ss_85 (5.007 to 5.770 dB over the corners), and cb_twentieth_kf took K to -0.601 at ff_m40. A run of the same tree before its commit gave the same figures. At that commit every row stayed on the pending list until the layout existed. Section 10 gives the rows on the extracted block, which have left the list.

10 Layout
=========

The block is laid out from the kit cells of Section 1 by ``blocks/pa/pa.tcl`` in Magic, which ``make`` runs after the cells into ``build/gds/pa.gds`` and ``build/lef/pa.lef``. Every figure of this section comes from the tree of 72aa1f8 (2026-12-23): ``signoff run signoff/pa.toml`` (``build/signoff/pa``), ``signoff sim signoff/pa.toml BENCH --schematic`` and ``signoff sim signoff/pa.toml BENCH`` for pa_sp, pa_kick and pa_idle, ``make pa-budget``, ``make pa-gate`` and the build logs, unless a paragraph names another run.

10.1 Floorplan
--------------

The picture below is ``doc/pa_layout.png``, which ``make doc/pa_layout.png`` writes from the GDS. The block is 168.5 by 186.5 um (31454 um2 in signoff's lvs figure), and its GDS with every subcell is 47.7 KB (47672 bytes), under the 50 KB of the architecture, Section 6. Nearly all of the area is C_b.

.. image:: pa_layout.png

The follower sits at the bottom, 27.4 um square with its body ring, NWell ring and nBuLay (VISO) and its own substrate ring. C_b sits directly above its drain bar; a TopMetal1 strap of the bar's 13.5 um width runs from the bar, through a field of 60 TopVia1, into C_b's top plate, which is VDD, and a TopMetal1 rim and a row of 72 TopVia2 above C_b lift it to the VDD pin on TopMetal2 along the top edge. C_b's bottom plate (Metal5) returns to the VSS pin along the bottom edge through Metal5 strips 20 um wide (under the 30 um at which Metal5 needs slits) right of the follower and a row of stacks from Metal1 to TopMetal2 every 4 um, so that the loop from VDD through C_b to VSS has no narrow piece. The source bar reaches OUT through 60 TopVia1 and a TopMetal1 strap 4 um wide, which right of the follower widens to 9.2 um and gains a TopMetal2 strap over it, to the OUT pin on the right edge. The body ring is tied to the source bar by two Metal2 straps.

On the left, the stopper sits at the gate strap's height: one Metal2 wire 1.2 um high, with a row of Via1 along the stopper's MINUS head and a column of Via1 along the follower's gate strap, joins the stopper, R_Bias's MINUS head and the gate; it crosses the follower's rings on Metal2. IN is a TopMetal2 pad over TopMetal1 at the left edge, with four TopVia2, a TopMetal1 wire 2 um wide to fields of 21 cuts of each of Via2 to Via4 and 4 TopVia1 below the stopper's PLUS head, and a row of Via1 along the head. The gate damping network sits at the IN pad, the source damping network right of the follower above the OUT strap; their resistors reach the pins and their capacitors' bottom plates reach the ring through fields of cuts as well. VBIAS and VISO are TopMetal2 pads on the left edge above and below IN. Every resistor's tap strip and the follower's substrate ring are tied to the block ring on Metal1. The block ring is a ptap ring 2 um wide whose sides are whole numbers of ring tiles, so that it needs no filler pieces.

The first drawing of the block, with IN and the gate on single Metal2 wires 0.3 um wide and single-cut stacks, read 5.68 dB at ss_85; with C_b's return on Metal5 as now but those wires unchanged it read 4.98 dB. Shorting the resistors of one net at a time in a copy of the extracted netlist (scratch runs of the deck of ``signoff sim``, not kept) gave +0.88 dB for IN, +0.31 dB for the gate and +0.26 dB for OUT, while removing every capacitor of the gate gave only +0.20 dB, so the wiring resistance, not the capacitance, had taken the margin. Wide wires and Via1 rows at IN and the gate brought 6.05 dB (the block of 9ac0c9c), and fields of cuts in place of the single cuts at IN, at the damping resistors and at the damping capacitors' return brought 6.25 dB (72aa1f8); a single cut of Via1 to Via4 had put tens of ohm in series with the gate damping resistor.

10.2 Cells and schematic
------------------------

The schematic ``blocks/pa/pa.sch`` places the symbols of the cells of Section 1, and signoff's lvs matches the flattened layout against it: 14 devices and 9 nets after parallel fingers and units are merged, pins and sizes included. The cells themselves are signed off in the primitives configuration with drc, lvs, pex and lef, and rfnmos_iso_w5_nf26 is in its ring bench. The resistors carry one tap strip in place of a ring (``ring 0``) and the two damping capacitors no ring, since the block's ring surrounds them.

Neither the schematic nor the extracted block holds the follower's p-well to nBuLay junction: Magic writes no device for it (kit design document, Section 2.3). ``benches/pa_die.inc`` therefore keeps the kit's isolbox on OUT, with the nBuLay's drawn 23.76 by 23.80 um, once.

10.3 Current paths
------------------

Each path is sized for 17 mA, the mean current at P1dB of the architecture's second feasibility design, until pa_large measures it, with the ratings of "SG13G2 Process Specification", Section 2.15 (kit design document, Section 2.2). The follower's own paths are printed by its build and given in that section: the column (Metal2 to Metal5, 2.4 mA for 1.31 mA) binds at 0.54 of its rating. The block's paths are printed in ``build/log/pa.magic.log``, where each path is charged with the whole current, and a path whose rating lies below it stops the build. They are given in the following table.

.. list-table::
   :header-rows: 1

   * - Path
     - Drawn
     - Rating
     - Ratio at 17 mA
   * - TopVia1 over the drain bar
     - 60 cuts
     - 84 mA
     - 0.20
   * - TopVia1 over the source bar
     - 60 cuts
     - 84 mA
     - 0.20
   * - drain TopMetal1 to C_b's plate
     - 13.52 um
     - 202.8 mA
     - 0.08
   * - VDD TopVia2 row
     - 72 cuts
     - 720 mA
     - 0.02
   * - VDD TopMetal2 pin
     - 6.22 um
     - 99.5 mA
     - 0.17
   * - source-to-OUT TopMetal1 strap
     - 4 um
     - 60 mA
     - 0.28
   * - OUT TopVia2 field at the pin
     - 4 cuts
     - 40 mA
     - 0.42
   * - OUT TopMetal2 pin
     - 4 um
     - 64 mA
     - 0.27

The OUT path is rated on its narrowest pieces; right of the follower the TopMetal1 strap is 9.2 um wide with TopMetal2 over it. The VSS pin carries no DC current of the follower, whose current leaves through OUT.

10.4 Parasitics against the budget
----------------------------------

``make pa-budget`` reads the extracted netlist and gives the following figures against the budget of Section 9.1.

.. list-table::
   :header-rows: 1

   * - Node
     - Extracted
     - Budget
   * - gate to OUT
     - 15.83 fF
     - 8 fF, over
   * - gate to VDD
     - 4.93 fF
     - 3 fF, over
   * - gate to VSS
     - 2.06 fF
     - 5 fF
   * - IN to VSS
     - 4.91 fF
     - 10 fF
   * - OUT to VSS
     - 64.7 fF
     - 50 fF, over
   * - OUT to VDD
     - 122.1 fF
     - no budget
   * - source to OUT
     - 0.80 ohm
     - 0.5 ohm, over

Four nodes are over their budget. The budget of gate to OUT and gate to VDD was the 60-finger cell's coupling scaled to 18 fingers (design review, V4), and the 26-finger follower's own cell gives most of the 15.8 and 4.9 fF; its stacked source and drain columns give most of the 122 fF between OUT and VDD. OUT to VSS holds the TopMetal1 OUT strap over C_b's Metal5 return. The budget form of Section 9 read 6.077 dB at ss_85 and code 16; the extracted block reads 6.255 dB, above it although four nodes are over their budget; which of the extracted parasitics make up the difference was not run apart. Nothing was eased for it.

The follower's gate is one node behind 0.76 ohm in the extraction, and rg_ohm of the drawn follower is 1.9655 ohm (``kit/rfgate.tcl``). With it in series between that node and the gates of all 26 fingers (``make pa-gate``, ways extracted and extracted_rg), S21 at ss_85 reads 6.2547 dB without and 6.2323 dB with it (-0.022 dB), and K at ff_m40, code 31 reads 1.0847 without and 1.0965 with it (+0.012). The rows therefore hold with the drawn gate resistance as well.

10.5 Rows on the extracted block
--------------------------------

The following table gives each figure at nine corners and three codes as schematic / extracted, from ``signoff sim`` of each bench on the schematic and on the extracted block. K and abs(Delta) are the least and largest from 0.1 to 20 GHz, the damping ratio the least over the three nodes of pa_kick, and pdc the power of pa_idle with the DAC's 0.4 mW added. The rows judge S21 and pdc at code 16 and the others at all three codes.

.. list-table::
   :header-rows: 1

   * - Corner
     - Code
     - S21, dB
     - K least
     - abs(Delta) largest
     - Damping least
     - pdc, mW
   * - tt_27
     - 0
     - 6.424 / 6.288
     - 1.1882 / 1.2848
     - 0.823 / 0.822
     - 0.01101 / 0.04189
     - 3.365 / 3.308
   * - tt_27
     - 16
     - 6.939 / 6.802
     - 1.1476 / 1.2385
     - 0.825 / 0.824
     - 0.01112 / 0.04201
     - 3.874 / 3.800
   * - tt_27
     - 31
     - 7.318 / 7.180
     - 1.1182 / 1.2049
     - 0.827 / 0.826
     - 0.01120 / 0.04210
     - 4.333 / 4.243
   * - tt_m40
     - 0
     - 6.717 / 6.608
     - 1.1531 / 1.2444
     - 0.824 / 0.823
     - 0.01084 / 0.04173
     - 3.359 / 3.299
   * - tt_m40
     - 16
     - 7.232 / 7.119
     - 1.1149 / 1.2005
     - 0.826 / 0.825
     - 0.01094 / 0.04185
     - 3.881 / 3.803
   * - tt_m40
     - 31
     - 7.606 / 7.490
     - 1.0875 / 1.1689
     - 0.828 / 0.827
     - 0.01102 / 0.04193
     - 4.354 / 4.259
   * - tt_85
     - 0
     - 6.039 / 5.885
     - 1.2272 / 1.3299
     - 0.822 / 0.821
     - 0.01110 / 0.04197
     - 3.335 / 3.282
   * - tt_85
     - 16
     - 6.552 / 6.400
     - 1.1849 / 1.2819
     - 0.823 / 0.823
     - 0.01122 / 0.04210
     - 3.830 / 3.761
   * - tt_85
     - 31
     - 6.936 / 6.785
     - 1.1539 / 1.2467
     - 0.825 / 0.824
     - 0.01130 / 0.04220
     - 4.275 / 4.192
   * - ss_m40
     - 0
     - 6.621 / 6.518
     - 1.2340 / 1.3187
     - 0.824 / 0.823
     - 0.01108 / 0.04345
     - 3.257 / 3.199
   * - ss_m40
     - 16
     - 7.135 / 7.028
     - 1.1918 / 1.2713
     - 0.826 / 0.825
     - 0.01119 / 0.04358
     - 3.774 / 3.699
   * - ss_m40
     - 31
     - 7.508 / 7.397
     - 1.1617 / 1.2375
     - 0.828 / 0.827
     - 0.01128 / 0.04367
     - 4.243 / 4.151
   * - ss_27
     - 0
     - 6.288 / 6.160
     - 1.2760 / 1.3659
     - 0.823 / 0.822
     - 0.01122 / 0.04358
     - 3.261 / 3.206
   * - ss_27
     - 16
     - 6.811 / 6.682
     - 1.2303 / 1.3149
     - 0.825 / 0.824
     - 0.01134 / 0.04372
     - 3.766 / 3.694
   * - ss_27
     - 31
     - 7.194 / 7.064
     - 1.1974 / 1.2783
     - 0.827 / 0.826
     - 0.01143 / 0.04381
     - 4.223 / 4.136
   * - ss_85
     - 0
     - 5.869 / 5.725
     - 1.3231 / 1.4188
     - 0.821 / 0.821
     - 0.01131 / 0.04366
     - 3.243 / 3.192
   * - ss_85
     - 16
     - 6.398 / 6.255
     - 1.2746 / 1.3650
     - 0.823 / 0.823
     - 0.01143 / 0.04380
     - 3.735 / 3.669
   * - ss_85
     - 31
     - 6.790 / 6.647
     - 1.2394 / 1.3261
     - 0.825 / 0.824
     - 0.01152 / 0.04390
     - 4.180 / 4.100
   * - ff_m40
     - 0
     - 6.953 / 6.848
     - 1.0576 / 1.1503
     - 0.825 / 0.824
     - 0.01052 / 0.03986
     - 3.443 / 3.380
   * - ff_m40
     - 16
     - 7.446 / 7.337
     - 1.0251 / 1.1122
     - 0.827 / 0.826
     - 0.01061 / 0.03996
     - 3.971 / 3.890
   * - ff_m40
     - 31
     - 7.804 / 7.692
     - 1.0019 / 1.0847
     - 0.829 / 0.828
     - 0.01068 / 0.04003
     - 4.449 / 4.349
   * - ff_27
     - 0
     - 6.672 / 6.539
     - 1.0871 / 1.1853
     - 0.823 / 0.823
     - 0.01070 / 0.04002
     - 3.441 / 3.380
   * - ff_27
     - 16
     - 7.164 / 7.030
     - 1.0528 / 1.1453
     - 0.825 / 0.825
     - 0.01079 / 0.04013
     - 3.953 / 3.876
   * - ff_27
     - 31
     - 7.526 / 7.392
     - 1.0278 / 1.1161
     - 0.827 / 0.826
     - 0.01086 / 0.04020
     - 4.416 / 4.322
   * - ff_85
     - 0
     - 6.289 / 6.138
     - 1.1203 / 1.2249
     - 0.822 / 0.821
     - 0.01079 / 0.04011
     - 3.393 / 3.338
   * - ff_85
     - 16
     - 6.781 / 6.632
     - 1.0846 / 1.1835
     - 0.824 / 0.823
     - 0.01090 / 0.04023
     - 3.889 / 3.818
   * - ff_85
     - 31
     - 7.149 / 7.002
     - 1.0585 / 1.1530
     - 0.825 / 0.825
     - 0.01097 / 0.04031
     - 4.335 / 4.250

Over the nine corners, the extracted block gives S21 of 6.255 dB at least at code 16 (ss_85; schematic 6.398 dB), K of 1.0847 at least (ff_m40, code 31; schematic 1.0019), abs(Delta) of 0.8276 at most (ff_m40; schematic 0.8287), a damping ratio of 0.0399 at least (ff_m40, code 0; schematic 0.0105) and pdc of 3.890 mW at most at code 16 (ff_m40; schematic 3.971 mW). ``signoff run signoff/pa.toml`` judged the same rows on the extracted block and met each: s21_db, kf_min, kf_min_wide, delta_max, delta_max_wide, pdc_idle_mw, damping_min, ring_closed (closed = 1) and op_ok_sp, op_ok_kick and op_ok_idle (1 at every corner). These rows have left the pending list; pa_top judges them again. The layout costs 0.14 dB of S21 at ss_85 and raises K and the damping ratio. Which parasitics raise them was not run apart; a draft whose C_b returned to VSS through single-cut stacks and the Metal1 ring (Section 10.1) left no mode above 1e-4 of the kick's prompt peak after 6 ns, so resistance in series with C_b is one of them. The supply mode of the bond wire with C_b stays near 0.9 GHz, with a damping ratio four times the schematic's.

10.6 Faults
-----------

The six faults of ``signoff/pa.toml`` were caught in the run of 72aa1f8, each in a copy of the project built with ``make gds netlist``.

.. list-table::
   :header-rows: 1

   * - Fault
     - Patch
     - Caught by
   * - r_bias_tenth
     - rppd_14k5 cut to 2.05 um a stripe (about 1.45 kohm), dict and schematic
     - spec:s21_db, 4.833 dB at ss_85 (4.833 to 5.629 dB over the corners)
   * - cb_twentieth_kf
     - cmim_27p5 cut to 2 by 2 units (1.36 pF), dict and schematic
     - spec:kf_min, 0.311 at ff_m40 (0.311 to 0.667)
   * - strap_open_lvs
     - the source-to-OUT TopMetal1 strap cut 3 um wide beside the follower, OUT pin kept
     - lvs: port OUT lacks the follower's source and body, one net more in the layout
   * - strap_open_gain
     - the same cut
     - spec:s21_db, -51.85 dB at ff_27 (-51.85 to -50.12 dB), op_ok 0
   * - ring_spacing
     - the block ring's bottom side 0.1 um from the follower's substrate ring
     - drc, Act.b
   * - ring_broken
     - the block ring's right side deleted
     - spec:ring_closed, closed = 0

With the strap open, the follower's source is a node that only the transistors reach, and in a first run ngspice found no operating point for it at ss_27, which voided the row there and left the fault uncaught. The PA benches now shunt every node to ground with 1 Tohm (``.option rshunt=1e12``); with it the fault reads about -51 dB at every corner. Every row value of the intact block at every corner moved by 4.6e-6 of itself at most between a run without the shunts on the same layout (the working tree that became 4a4431b, kept as ``build/pa_run_ext1``) and the run of 9ac0c9c. The fault cb_twentieth, C_b against ripple_rej_db, waits for pa_ripple.

10.7 CPU time
-------------

``signoff sim signoff/pa.toml BENCH`` on the extracted block under ``taskset -c 0,1`` (``/usr/bin/time``, user and system time of signoff and its children, nine corners, while other jobs ran on other cores) took 24.3 CPU-s for pa_sp (18.0 s of wall time), 188.2 CPU-s for pa_kick (108.2 s) and 13.0 CPU-s for pa_idle (11.9 s). pa_kick is about 21 CPU-s a corner for its three codes, twice the schematic's 10 CPU-s (Section 4.5), and the extracted follower is simulated finger by finger as on the schematic. The architecture asks for these times on the extracted pa_top with the DAC, which waits for pa_top.

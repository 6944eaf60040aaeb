==================
PA design, phase 3
==================

1 Design
========

The PA core is a common-drain stage after "Low-Energy CMOS Common-Drain Power Amplifier for Short-Range Applications", Sections II and III, with an on-die gate stopper and two R-C damping networks that the paper does not have. The schematic is ``blocks/pa/pa.sch`` with its symbol ``blocks/pa/pa.sym``, and ``make`` netlists it to ``build/netlist/pa.spice``. The picture below is ``doc/pa_schematic.svg``, which ``make pictures`` writes from the schematic.

.. image:: pa_schematic.svg

IN reaches the follower gate through the stopper, and VBIAS sets the gate's DC level through R_Bias. The follower drain is VDD, grounded at RF by C_b, and its source drives OUT. One R-C network runs from IN and one from OUT to VSS. The follower is the thin-oxide sg13_lv_nmos of 18 fingers of 5 um at L = 0.13 um, with its body on OUT, as it will be drawn in an isolated p-well. VISO connects to no device in the schematic. The pins are listed in the following table.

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

The values are those of the second feasibility design of the review (architecture, Section 7), and the next issue but one sizes them for the current window. C_b is the kit cell cmim_27p5, which is 81 cap_cmim units of 15 um. Its 27.5 pF value matches. No other cell of the passives issue has a value that the core needs, so the stopper, R_Bias and the damping parts are kit devices placed directly. Their sizes are given in the following table, with the typical value of the kit model at 27 C from an operating point and an AC run at 1 GHz of each bare device, and the follower current of pa_idle at tt_27, all printed by ``make pa-parts`` (``tools/pa_parts.py``) on the schematic of e97a7fa, 2026-12-23.

.. list-table::
   :header-rows: 1

   * - Part
     - Instance
     - Kind
     - Drawn size
     - Typical value
   * - follower
     - M1
     - sg13_lv_nmos
     - w 90 um, ng 18, l 0.13 um
     - 2.70 mA at tt_27, code 16
   * - gate stopper
     - RSTOP
     - rppd
     - w 4 um, l 1.335 um
     - 104.0 ohm
   * - R_Bias
     - RBIAS
     - rppd
     - w 1 um, l 56.2 um
     - 14.51 kohm
   * - gate damping
     - RDG, CDG
     - rppd, cap_cmim
     - w 1 um, l 0.576 um, and 5.36 by 5.36 um
     - 218.0 ohm, 44.0 fF
   * - source damping
     - RDS, CDS
     - rppd, cap_cmim
     - w 4 um, l 0.795 um, and 16.15 by 16.15 um
     - 69.0 ohm, 394 fF
   * - C_b
     - XCB
     - cell cmim_27p5
     - 9 by 9 units of 15 um
     - 27.53 pF

The resistors are straight (b = 0). The layout issue chooses their stripes and sets b and l to the drawn shape.

2 Board and package
===================

Every PA bench reads ``benches/pa_board.inc``, which holds the board networks and the package of the architecture, Section 5.3. The order on each signal pin is source, board network, package, die. At the input, L_in and C_in run in series from the source to the package lead, and L goes from that lead to ground through the DC block C. The 0.2 pF lead capacitance and the 1 nH, 0.1 ohm bond wire then lead to IN. At the output the bond wire leads from OUT to the output lead, where L_load goes to ground with C_out across it and the load is attached. VDD gets the same bond wire and lead from the supply, and the die VSS returns to the board ground through 0.1 nH. Each board inductor has a series R of 2 pi 2.45 GHz L / 12. The values are listed in the following table.

.. list-table::
   :header-rows: 1

   * - Element
     - Value
     - Series R
   * - L_in
     - 0.21 nH
     - 0.269 ohm
   * - C_in
     - 0.26 pF
     -
   * - L (gate lead to ground)
     - 7.5 nH
     - 9.621 ohm
   * - C (DC block)
     - 33 pF
     -
   * - L_load
     - 4.67 nH
     - 5.991 ohm
   * - C_out
     - 1.36 pF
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

``benches/pa_die.inc`` holds what the benches add on the die side. The kit's isolbox device stands for the p-well to nBuLay junction of the isolated follower, which the schematic device lacks. It sits between OUT and the die VDD, with the nBuLay size that the generator draws for an 18-finger isolated dict (19.68 by 23.80 um, built once outside the configuration), and gives 288 fF from OUT at 1.2 V of reverse bias in the AC run at 1 GHz, tt and 27 C of ``make pa-parts`` (``tools/pa_parts.py``) on the schematic of e97a7fa, 2026-12-23.

3 Bench bias
============

Until the DAC exists, the benches set VBIAS with an ideal current into a diode-connected replica of one follower finger (5 um, L = 0.13 um), 1 to 18 against the follower, in ``benches/pa_die.inc``. The replica sits on the die ground, as the DAC's will, and has a supply of its own, so its current stays out of the PA's VDD pin. Codes 0, 16 and 31 scale the current by 0.68 + 0.02 code, which gives 0.68, 1 and 1.3 as a base source of 34 units and 31 trim units would.

The nominal current is 2.70 mA in the follower at tt_27 and code 16. It is the current of the second feasibility design, whose window (2.42 to 5.26 mA) holds it with code 31 and a 3 sigma replica offset (about 1.51 times, 4.1 mA) below the top, and it lies inside the 2 to 3 mA of class AB. The replica current that gives it is 136.6 uA, set once at tt_27 with the follower at 1.2 V of Vds. The follower then carries 19.8 replica currents at code 16, not 18, because the replica runs at Vds = VBIAS (0.61 V), where drain-induced barrier lowering gives it less current per finger. For the same reason code 31 raises the follower current by 1.23 and code 0 lowers it to 0.74 at tt_27, not by 1.3 and 0.68. ``tests/test_pa_bias.py`` holds the current at tt_27 to 2.70 mA within 0.03 mA.

The reference is a fixed ideal current, so it does not move with the resistor corner. That is the fixed-current case of the reference study of design review T1, and the study of the next issue but one replaces it with the reference that the DAC will build. The follower current and VBIAS at code 16 are given in the following table from pa_idle. VBIAS stays between 0.487 and 0.712 V over the nine corners and three codes (pa_sp), well inside the 1.2 V supply.

.. list-table::
   :header-rows: 1

   * - Corner
     - Iq, mA, codes 0, 16, 31
     - VBIAS, V, code 16
     - pdc_mw, code 16
     - pdc_mw, code 31
   * - tt_27
     - 1.992, 2.701, 3.330
     - 0.606
     - 3.241
     - 3.996
   * - tt_m40
     - 1.910, 2.609, 3.230
     - 0.638
     - 3.130
     - 3.876
   * - tt_85
     - 2.058, 2.779, 3.417
     - 0.579
     - 3.334
     - 4.100
   * - ss_m40
     - 1.845, 2.538, 3.155
     - 0.686
     - 3.045
     - 3.786
   * - ss_27
     - 1.915, 2.616, 3.241
     - 0.658
     - 3.139
     - 3.889
   * - ss_85
     - 1.974, 2.685, 3.318
     - 0.634
     - 3.222
     - 3.981
   * - ff_m40
     - 1.962, 2.669, 3.296
     - 0.584
     - 3.203
     - 3.955
   * - ff_27
     - 2.050, 2.768, 3.404
     - 0.552
     - 3.322
     - 4.084
   * - ff_85
     - 2.120, 2.850, 3.495
     - 0.525
     - 3.420
     - 4.194

4 Benches
=========

4.1 pa_sp
---------

``benches/pa_sp.sp`` runs the .sp analysis from 0.1 to 20 GHz in 10 MHz steps, so that 2.45 GHz is a point of the grid, with 50 ohm ports at the source and at the output lead. Its control block scales the replica current for codes 0, 16 and 31 with ``alter``, runs an operating point and the .sp analysis for each, and writes ``pa_sp_code0.s2p``, ``pa_sp_code16.s2p`` and ``pa_sp_code31.s2p`` into the run folder with ``wrs2p`` after ``let Rbase = 50``. An ngspice 45 run that changed the code with ``alterparam`` and ``reset`` before the .sp analysis crashed in a scratch deck, which is why ``alter`` on the source is used.

The post step ``tools/sparams.py`` reads the three files with scikit-rf and prints s21_db, s11_db and f_op_ghz at code 16, kf_min and delta_max from 0.1 to 10 GHz and kf_min_wide and delta_max_wide from 0.1 to 20 GHz, each the worst over the three codes, and the same figures per code under names ending in ``_codeN``. K is the Rollett factor (1 - abs(S11)^2 - abs(S22)^2 + abs(Delta)^2) / (2 abs(S12 S21)). A missing, truncated or garbled file, a sweep short of either end, a grid without 2.45 GHz, a port impedance other than 50 ohm and a zero S12 S21 each stop it with an error and no figures.

Its tests, in ``tests/test_sparams.py`` with files written by ``tests/cases/sparams_cases.py``, compare K and abs(Delta) of matched attenuator pads with the closed forms (1 + a^4) / (2 a^2) and a^2, and the figures of three ngspice runs of a kit nmos stage with the values that ngspice computed from its own S-parameters in the same runs (K of 0.1507002 at 2.59 GHz against 0.1507001, all within 1e-3). They also hold K of 0.999 and 1.001 to their side of 1, pick the worst code with unequal values in both orders, move only the wide figures with a dip at 15 GHz, and refuse missing, truncated and garbled files.

4.2 pa_idle
-----------

``benches/pa_idle.sp`` runs an operating point with the source and the load as 50 ohm resistors and no carrier, and prints pdc_mw, the power into the PA's VDD pin at code 16. Once pa_top exists, the row takes the sum over the VDD pins of the PA and the DAC. ``tests/test_pa_bias.py`` runs the bench outside signoff at tt_27 and holds pdc_mw at codes 16 and 31 within 0.1% of 1.2 V times the follower's drain current, read from the device itself (``@n.xpa.xm1.nsg13_lv_nmos[ids]``), and within 1.2% of the hand figure of 1.2 V times the chosen 2.70 mA.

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
- The PA bench at tt_27 and code 16 is run again outside signoff as pa_kick and as an AC run with a current into the die VDD. The half-power width of the impedance peak gives the damping ratio as width / (2 f). The fit read 0.0102843 at 0.91019 GHz and the AC run 0.0102844 at 0.91020 GHz, and the test holds them within 2%.

4.4 Operating-point guard
-------------------------

An operating point of ngspice can converge to a point that is not physical without a warning. pa_sp at 1.21 times the nominal reference at ff_85 does so at code 16: in the scratch run at the end of this section the die VDD sat at 1.20026 V, above the 1.2 V supply, 2.618 mA flowed back out of the VDD pin, OUT sat at -14.3 mV and S21 read 8.33 dB. The review read about 7.65 dB at 1.20 and 1.22 times (design review of the architecture, Section 7, V1). Every PA bench therefore prints, for each of codes 0, 16 and 31, the current into the die VDD pin (op_ivdd_ma), the DC current out through the output bond wire (op_iout_ma), VBIAS, OUT and the die rails (op_vbias_v, op_vout_v, op_vdd_v, op_vss_v). These are bench-level figures, because the follower's devices are renumbered once the block is extracted. pa_kick takes them at the first time point, which is the operating point before the kick.

``tools/op_guard.py`` runs first in the post step of each bench. It reads these lines from the run log and prints op_ok_codeN as 1 where the VDD pin current is positive and agrees within 2% of it with the bond-wire current, and VBIAS and OUT lie between the die VSS and the die VDD, and 0 otherwise, with op_ok as the least over the codes. The reasons for a 0 go to the post step's log. The bench's other figures are printed whatever op_ok reads, so that a dead follower still fails the rows that its bench measures (design review of the architecture, V2). A missing, garbled, repeated or unknown line, or a code other than 0, 16 and 31, stops the post step with an error and no figures.

The rows op_ok_sp, op_ok_kick and op_ok_idle of ``signoff/pa.toml`` are the project's own and hold op_ok at 1. While pa has no layout, a plain row fails for want of one, and the locked pending list has no row to hold it. Each row is therefore written as a stretch row, and a goal holds its schematic figure (``spec.op_ok_sp.schematic``), which is the least over the nine corners, at 1. The layout issue turns them into plain rows.

``tests/test_op_guard.py`` holds the limits of the guard. A bond-wire current of 0.9799 and 1.0201 times the VDD current fails and 0.9801 and 1.0199 times passes, a VDD current of +1 nA passes where zero and -1 nA fail, and VBIAS and OUT fail 1 uV outside either rail and pass 1 uV inside. op_ok is the least over the codes with the bad code first or last. Logs that are missing, lack a quantity or a code, or hold a garbled, NaN, repeated, unknown or unparsed op_ line are refused. Every bench must run the guard first, print all six quantities at each code, and have its stretch row and goal. ``tests/cases/pa_op_ff_85.sp`` (``make op-case``) holds the circuit of pa_sp with the reference at 1.21 times its nominal value and the PA netlist of e97a7fa, so that it keeps the bad point when the PA changes. Run at ff_85 with pa_sp's own control block, it must give op_ok_code16 = 0 with the VDD current reversed, OUT below VSS and the die VDD above 1.2 V, op_ok_code0 = op_ok_code31 = 1 as good points, and still an S21 of more than 6 dB at code 16 from ``tools/sparams.py``. At tt_27, pa_idle and pa_sp must give op_ok = 1, and the VDD pin current and the bond-wire current of pa_idle at code 31 must agree within 0.1% with the follower's drain current read from the device.

A scratch copy of the project with pa_sp's circuit replaced by that case and ``signoff run signoff/pa.toml --only spec,goals`` (2026-12-23, on the tree that became caa31ec) printed op_ok_sp as 0 at ff_85 and 1 at the eight other corners, failed the goal ``spec.op_ok_sp.schematic: 0 (at least 1)`` and ended SIGNOFF FAIL, with s21_db_code16 still printed as 8.33 dB. Its guard log at ff_85 gave the VDD current of -2.61779 mA and OUT at -0.0142703 V against rails of 0 and 1.20026 V. In the run of Section 5, op_ok is 1 for every bench, code and corner.

4.5 CPU time
------------

The decks of one run of ``signoff run signoff/pa.toml`` on 6ce01f2 were run again one by one on one core (``taskset -c 0``, one ngspice thread). pa_sp took 0.26 to 0.31 CPU-s of ngspice per corner (user and system) and its post step about 1.0 CPU-s (mostly loading scikit-rf), about 11 CPU-s over nine corners. pa_idle took 0.14 to 0.16 CPU-s per corner, 1.3 CPU-s in all. The pa_kick decks of the run of the tree of caa31ec before its commit (Section 5.1), with three codes, were run again in folders of their own through ``tools/spice_run.py`` (the kit's start-up file, one thread) on one idle core (``taskset -c 5``) at tt_27, ss_m40, ss_85, ff_m40 and ff_85, each followed by ``tools/op_guard.py`` and ``tools/decay.py``, and each gave the damping_min of the signoff run. The three transients took 1.97 to 2.03 CPU-s of ngspice per corner and the two post steps 1.05 to 1.10 CPU-s, which comes to about 28 CPU-s over nine corners at that rate (four corners were not timed). The operating-point guard alone took 0.01 to 0.02 CPU-s a run (``/usr/bin/time``, three runs at ff_m40). The fit keeps OpenBLAS to one thread, because a scratch run of the post step with the default threads took 5.5 CPU-s for 0.74 s of wall time. These are schematic figures. Section 6 of the architecture asks for every PA bench to be timed on the extracted pa_top under two cores before it enters CI, which waits for pa_top.

5 Results on the schematic
==========================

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

The plot below is ``doc/pa_sp.png``, which ``make pa-plots`` writes from the same run. It shows abs(S21) and K against frequency at ss_85, tt_27 and ff_m40 for the three codes.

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

The plot below is ``doc/pa_kick.png``, which ``make pa-plots`` writes from the same run. It shows the die VDD response of the least damped run with the fitted envelope over the window, and the least damping ratio of each corner and code against the limit.

.. image:: pa_kick.png

6 Follower gate resistance
==========================

The schematic follower runs with rfmode=0 and no gate resistance. Drawn as an RF nmos of 18 fingers of 5 um (l = 0.13 um, ``gate_bus`` 0.8 um, ``bar`` 4.0 um, ``iso`` 1, the other keys of rfnmos_iso_w5_nf60), its gate resistance from the kit calculation of the kit design document (Section 2.5) is 2.493 ohm. Of this, 1.246 ohm is the fingers, 0.771 ohm the stubs and contacts at their ends, 0.262 ohm the buses and 0.213 ohm the strap from its middle.

``tools/pa_gate.py`` (``make pa-gate``) runs pa_sp at ss_85 and ff_m40 in three ways. It takes the deck that ``signoff sim signoff/pa.toml pa_sp --schematic --corner CORNER`` writes and runs it again itself in ``build/pa_gate/CORNER/WAY`` with a changed copy of its ``cells.spice``. The first way leaves the copy as it is. The second puts rg_ohm in series between net GATE and the follower's gate. The third gives the follower rfmode=1 as one instance, which is the upper bound. The bare follower at tt, 27 C, Vgs 0.7 V and Vds 1.2 V read rg of 41.7 ohm at its operating point with rfmode=1, and Re(Zin) at 2.45 GHz of 42.3 ohm against 1.11 ohm with rfmode=0, in ``make pa-parts`` (``tools/pa_parts.py``) on the schematic of e97a7fa, 2026-12-23. The product schematic is not changed. The unchanged runs gave the same figures as signoff's own. The figures are given in the following table, from ``tools/pa_gate.py build/pa_gate`` on c329227 (2026-12-23).

.. list-table::
   :header-rows: 1

   * - Corner
     - Follower gate
     - S21 at code 16, dB
     - Least K (code 31)
   * - ss_85
     - unchanged
     - 6.426
     - 1.561
   * - ss_85
     - rg_ohm in series
     - 6.409
     - 1.574
   * - ss_85
     - rfmode=1
     - 6.065
     - 1.885
   * - ff_m40
     - unchanged
     - 7.616
     - 1.124
   * - ff_m40
     - rg_ohm in series
     - 7.597
     - 1.136
   * - ff_m40
     - rfmode=1
     - 7.224
     - 1.413

With rg_ohm in series, the least S21 (ss_85, code 16) falls by 0.017 dB and the least K (ff_m40, code 31) rises by 0.012. With rfmode=1 they change by -0.361 dB and +0.290. Both ways lower S21 and raise K, and the calculated resistance is small against the 104 ohm stopper. The S21 margin at ss_85 is 0.41 dB with rg_ohm and 0.07 dB at the bound. Each run took 0.27 to 0.55 CPU-s of ngspice in two runs of the script.

7 Faults
========

The fault r_bias_tenth (``tests/faults/r_bias_tenth.patch``) cuts R_Bias from 14.5 to 1.45 kohm in the schematic and rebuilds its netlist. It is written ``fails = "spec:s21_db/schematic"`` while the PA has no layout, since the row itself fails for want of one. In the run above it was caught: S21 at code 16 fell to 4.61 dB at ss_85 and stayed between 4.61 and 5.43 dB at the nine corners. The layout phase moves the entry to spec:s21_db.

The fault cb_twentieth_kf (``tests/faults/cb_twentieth_kf.patch``) replaces C_b, the cell cmim_27p5 of 27.5 pF, with one cap_cmim of 30.24 um, whose 1.38 pF is a twentieth of it in the kit model at 27 C. It is written ``fails = "spec:kf_min/schematic"``. In the faults check of the run of Section 5.1 it was caught: the least K fell to -0.747 at ff_m40 and stayed between -0.747 and -0.688 at the nine corners. At ff_m40 and code 31, K of that run lies below 0 only from 3.31 to 4.01 GHz, with its least at 3.80 GHz, and reads 1.45 at 2.45 GHz (1.57 at code 16 and 1.76 at code 0), as read from the Touchstone files of the faults check with scikit-rf. C_b grounds the drain at RF, which is the part of it that K sees. The same cut against ripple_rej_db (cb_twentieth) waits for pa_ripple and stands on the pending list. A run of pa_kick on the patched schematic (``signoff sim signoff/pa.toml pa_kick --schematic`` in a patched copy) read damping_min of 0.0270 to 0.0321 with the least damped mode near 3.5 to 3.8 GHz, so the PA between 50 ohm ports does not oscillate with the cut, while K below 0 says that some passive source or load would make it do so.

8 Not covered yet
=================

The following items bear on these rows and are not in the figures above.

- The follower's gate resistance in the figures of Section 5. The schematic device runs with rfmode=0, and Section 6 gives the change with the calculated resistance and with the rfmode=1 bound.
- The 3 sigma offset of the one-finger replica and the reference that the DAC will build, which the current window issue sets.
- Every layout parasitic and the DAC's supply current.
- A growing mode within about 1% of the frequency of the supply mode merges with it in the fit and is not caught on its own (Section 4.3, listed miss).

==========================
Design review of the plan
==========================

1 Findings of the first review
==============================

The plan of the kit and its two blocks went through a design review before design work began. The findings are listed in the following table with the case that fails, the severity, the fix now in the plan or the reason for none, and the test or run that covers each. Rows that a later phase covers name that phase, and nothing is claimed for them here.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Id
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - R1
     - A C_b cut to a twentieth leaves the 10 MHz ripple row unchanged, because the ripple reaches the die through 0.12 ohm while C_b is 318 ohm at 50 pF and 6.4 kohm at a twentieth.
     - critical
     - The entry cb_twentieth is kept and run on the schematic bench first. If it is not caught, it stays as a listed miss, and cb_twentieth_pae holds the row that C_b moves at 2.45 GHz. Neither C_b nor the bench is changed to force a catch.
     - Fault entries cb_twentieth and cb_twentieth_pae, phase 4. Not built yet.
   * - R2
     - Separate settling steps in pa_large take about 132 CPU-minutes over nine corners, over 60 minutes of CI on two cores.
     - critical
     - One continuous stepped transient per corner, a budget of 80 CPU-minutes of simulation, and CI timed under two cores.
     - The closing note of each landing gives the wall time of .ci/run on all cores and under ``taskset -c 0,1``. pa_large itself is phase 4.
   * - R3
     - A 60-finger follower drawn in one call writes 167 KB, a ring around 210 by 210 um 159 KB, since Magic writes every cut as its own boundary.
     - major
     - Finger pairs and ring tiles are unit cells placed with Magic's ``array``. The 60-finger follower with its ring writes 11.7 KB, the isolated one 20.8 KB and the 200 um ring 4.0 KB. MIM arrays are one unit placed as an array, so that C_b of 27.5 pF in 81 units writes 9.9 KB (``make gds`` of the passives landing). A unit's TopVia1 cuts are still written one by one, so the unit stops at 30 um.
     - ``tests/test_build.py`` fails for any built GDS of 50 KB or more. LVS in ``signoff run`` matches the 60 arrayed fingers of 5 um to one schematic device of 300 um, and ``test_follower_fingers_extracted`` checks that the extracted netlist holds the 60 fingers.
   * - R4
     - The replica runs at 0.45 to 0.66 V of Vds and the follower at 1.2 V, so the follower carries 1.9 to 2.5 times N I_DAC over corners.
     - major
     - The ratio is taken from operating points at the follower's Vds, a constant-gm reference is preferred, and the quiescent window is set by pdc_idle_mw at ff_85 and s21_db at the slow corners.
     - The bench replica of the PA schematic shows the effect: the follower carries 19.8 replica currents at tt_27 and code 16, and code 31 raises its current by 1.23 where the replica current rises by 1.3. The sizing test is phase 5, not built yet.
   * - R5
     - The source of a follower in the plain substrate swings to -0.8 V, where its junction to the substrate conducts 3.3 mA at 85 C.
     - major
     - The follower is an sg13_lv_nmos in an isolated p-well (nBuLay under an NWell ring, pin VISO) with its body on its own pin B, so that the PA can tie it to the source.
     - rfnmos_iso_w5_nf60 passes drc, lvs, pex and lef in ``signoff run signoff/primitives.toml``, and its ft_ratio is measured at nine corners. The print of the lowest source voltage and the body current in pa_large is phase 4.
   * - R6
     - The package model sat between the source and the board network, so the gate saw no bond wire.
     - major
     - The order is source, board network, package, IN, and the same on OUT.
     - Every PA bench reads ``benches/pa_board.inc``. ``tests/test_pa_board.py`` follows the series path of each pin and fails when a package element sits on the source side of a board network or a board element on the die side of the package, with eleven wrong includes that each fail.
   * - R7
     - A wildcard fault row with no failing fault under it fails the run, and stretch rows would gate a release.
     - major
     - The locked list names each fault. A fault row is dropped while its fault is caught and put back when it is missed, stretch rows stand under the project's own keys (stretch:), which signoff does not judge, and out_of_reach is set in the lock by its owner.
     - ``signoff run`` with its lock check in CI at every landing. In this landing the rows primitives:faults:ring_spacing and ring_broken are dropped, since both faults are caught.
   * - R8
     - A layout fault built through plain ``make`` writes the pex view, which ``signoff extract`` refuses for a layout that fails LVS.
     - minor
     - Layout faults are built with the gds and netlist targets only.
     - The entries ring_spacing and ring_broken build with ``make gds netlist``. strap_open_lvs and strap_open_gain are phase 4.
   * - R9
     - A follower biased at 0.45 mA (class B) has gm Z / (1 + gm Z) of 0.32 against 0.61 at 2.9 mA, about 5.8 dB less \|S21\|.
     - major
     - Class AB at 2 to 3 mA.
     - The bench replica holds the follower at 2.54 to 2.69 mA at code 16 at the ss corners, where s21_db reads 7.03 dB at ss_m40 and 6.43 dB at ss_85 on the schematic (``signoff run signoff/pa.toml`` on 6ce01f2). The row waits for the layout.

2 Cases of the second review
============================

A second reading of the plan gave the cases below. The PA exists as a schematic since phase 3, and the DAC is not built yet. Each rule is written here for the part it belongs to, and each case stands on the pending list in the reason of the row that the part will close.

.. list-table::
   :header-rows: 1
   :widths: 5 35 35 25

   * - Id
     - Case
     - Rule for the part
     - State
   * - S1
     - The 1 nH gate bond wire resonates with the gate and pad capacitance at 9 to 13 GHz (1 nH with 0.19 pF gives 11.5 GHz), beyond the 10 GHz end of pa_sp. An .sp run linearises an unstable point without warning, and pa_large and pa_ripple read only the carrier, its sidebands and the supply power.
     - The PA gets an own check on the extracted pa_top with the package: a transient without carrier, started by a small kick, with steps of 5 ps or less, that must decay at all nine corners. K is read to at least 15 GHz in that check.
     - pa_sp judges K and abs(Delta) to 20 GHz on the schematic (rows kf_min_wide and delta_max_wide). pa_kick, a transient without carrier kicked at the gate and on VDD with steps of 2 ps or less, judges damping_min at codes 0, 16 and 31 at the nine corners on the schematic (least 0.00965 at ff_m40 and code 0, PA design document, Section 5.1). The row waits for the layout and pa_top.
   * - S2
     - Every PA bench uses one nominal code, while the user can set D[4:0] to 31. At code 31 the follower idles near 31/16 of its nominal current, with a larger gm and a more negative input resistance, so K can fall below 1 at ff or -40 C.
     - pa_sp computes kf_min and delta_max at several codes up to 31 at every corner and prints the worst. Gain and power figures stay at the nominal code.
     - pa_sp judges kf_min and delta_max at codes 0, 16 and 31 on the schematic, least K 1.124 at ff_m40 and code 31 (``signoff run signoff/pa.toml`` on 6ce01f2). The row waits for the layout and the DAC.
   * - S3
     - pa_idle can read only the PA's VDD pin, while pa_top has separate VDD pins for the PA and the DAC. At ff_85, 3.9 mW in the PA and 0.38 mW in the DAC pass their own rows and draw 4.28 mW from the 1.2 V supply.
     - pdc_mw is the sum of the power into both VDD pins of pa_top, and the quiescent window is sized for that sum.
     - pa_idle reads the PA's VDD pin alone until pa_top exists (3.42 mW at ff_85 on the schematic). Listed under pa:spec:pdc_idle_mw.
   * - S4
     - The drain is held at 1.2 V while the source swings to -0.6 to -0.85 V, so the thin-oxide follower sees 1.8 to 2.05 V of Vds at the negative peak and about 1.85 V from drain to gate. "SG13G2 Process Specification", Section 2.1, gives VGS at most 1.65 V at 125 C and BVDSS from 2.0 V (minimum) for the 1.2 V nmos at L = 0.13 um. The isolated p-well protects only the junction to the substrate, and the models do not age or break down.
     - pa_large prints the peak Vds, Vgd and Vgs at P1dB at every corner against those ratings. Where they are exceeded, the follower becomes a stacked pair or a thick-oxide sg13_hv_nmos, which the rfnmos generator must then draw.
     - Still open, by the ratings alone. Listed under pa:spec:p1db_in_dbm.

3 Findings after extraction of the primitives
=============================================

A review of the primitives after RC extraction (on 6f811a0) gave the findings below. Each is listed with the case that fails, its severity, the fix and the test or run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Id
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - Ring corner
     - A ring whose tap sides meet at a single point, diagonally across a corner, was judged closed by ``tools/ring_check.py``, because KLayout joins polygons that touch at a corner when it merges. A point of contact carries no current. The kit's deck flags such a layout (Act.a, Act.b, M1.a and M1.b), so no cell was affected.
     - minor
     - The ring check merges every region with minimum coherence, so such sides stay apart, and it names the point of contact as the gap.
     - The cases corner_contact (diffusion and Metal1) and metal_corner_contact (Metal1 alone) in ``tests/test_ring_check.py`` answer ``closed = 0`` with the point, and all twenty ringed cells answer ``closed = 1`` in the ring bench of ``signoff run signoff/primitives.toml`` on c329227.
   * - U6
     - The mirror figures held only at a bias with 13 to 27 mV of headroom. At ss_85 the nmos mirrors sat at V(IN) = 1.19 V under the 1.2 V supply, and mirror_p1_l2 at 27 mV above ground, so the test output 0.3 V beyond V(IN) lay outside the supply.
     - major
     - Each mirror is fed at a current that keeps both test outputs inside the supply with at least 30 mV to spare at all nine corners, and the post step refuses a run whose V(IN) breaks that headroom. At that bias the plain nmos mirrors read 4.75% and 4.81% at ff_85, so mirror_error_pct is missed and stands on the pending list with that figure. Of six nmos designs tried with bare devices, three met the row, and the cascode whose gates sit on the input and whose lower gates sit an rppd drop below it is drawn as mirror_nc1_l2 (1.71% at ff_85), beside the four plain mirrors (kit design document, Sections 6.5 and 8.4).
     - ``tests/test_matching.py`` refuses V(IN) 0.1 mV past each edge of the headroom and takes it 0.1 mV inside. ``prim_mirror`` in ``signoff run signoff/primitives.toml`` on c329227 gave the figures at nine corners, and ``make mirror-plot`` draws the error against current density (``doc/mirror_error.png``), whose sweep ``tests/test_mirror_plot.py`` holds to the bench's own figures.
   * - U7
     - The kit's rfmode=1 model puts a fixed 40 ohm on each instance, and the extracted netlists carry no finger gate resistance (the gate net is one node behind one resistor).
     - major
     - The kit computes rg_ohm of each RF cell from its dict and the drawn geometry (kit design document, Section 2.5) and prints it in the build log. The PA schematic keeps rfmode=0, and its S21 and K are given with rg_ohm in series and with rfmode=1 as a bound. The pending row on gate resistance keeps its 'tool:' reason and names this check as the one that stands in.
     - ``tests/test_gate_resistance.py`` holds an RC ladder of the drawn network in ngspice within 15% of rg_ohm for all four RF cells (within 0.5% in ``make rg-table`` on c329227), and copies of the calculation with the one-end factor or the poly sheet doubled give an rg_ohm outside that band around the ladder of the unchanged kit. The ladder reads the same network, so a wrong sheet value in the kit itself would move both, and only the hand calculation of ``tests/kit.test`` (rg-hand and rg-parts) catches it. The PA follower's 2.493 ohm lowers S21 at ss_85 by 0.017 dB and raises K at ff_m40 by 0.012, and rfmode=1 by -0.361 dB and +0.290 (PA design document, Section 6).

4 Findings of the feasibility runs and of the revised plan
==========================================================

Schematic feasibility runs of the PA tested the cases of Section 2 and found further faults, and one more reading of the plan as revised after them looked at the seams between the revised parts (design review of the architecture, Sections 4 and 5). Their findings are listed in the following table, where the last column gives only what this project has built and run, and a row that waits for a later part says so.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Id
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - S2
     - The feasibility runs confirmed the code 31 case of Section 2. With the follower current doubled, S21 at ff_m40 rose to 8.91 dB and K fell to 0.944, below 1 from 3.69 to 5.54 GHz.
     - critical
     - The DAC adds a fixed base source of about 34 units, so code 0 gives about 0.68 and code 31 about 1.3 times the nominal current. The stability rows are judged at codes 0, 16 and 31.
     - pa_sp judges kf_min, delta_max and the wide rows at codes 0, 16 and 31 at nine corners on the schematic, with the bench replica scaled to 0.68, 1 and 1.3 of nominal. The least K is 1.124 at ff_m40 and code 31 (``signoff run signoff/pa.toml`` on 6ce01f2). pa_kick judges damping_min at codes 0, 16 and 31 at nine corners, least 0.00965 at ff_m40 and code 0 (PA design document, Section 5.1). The DAC, with dac_dc and iq_code31_ma, is not built, and the rows wait for pa_top.
   * - F1
     - A C_b of a twentieth left the die ripple at 10.0 mV and moved the sidebands from 59.3 to 46.7 dB below the carrier, which still passes ripple_rej_db. The cut acts on the RF ground of the drain instead, and K fell to -0.67 between 2.49 and 2.99 GHz.
     - critical
     - cb_twentieth stays against ripple_rej_db as a listed miss, and a second entry cb_twentieth_kf holds the same cut against kf_min, the row it moves. C_b and the bench are left as designed.
     - The fault cb_twentieth_kf (``tests/faults/cb_twentieth_kf.patch``) replaces C_b with one cap_cmim of 30.24 um (1.38 pF) and is caught on spec:kf_min/schematic by the faults check of ``signoff run signoff/pa.toml``. With it, kf_min read -0.747 at ff_m40 in the faults check of the run of 5822c70 (``.ci/run`` on a fresh clone). cb_twentieth against ripple_rej_db is not built, because pa_ripple does not exist, and stands on the pending list as unbuilt:fault:pa_cb_twentieth.
   * - F2
     - Without a capacitor across L_load, the feasibility design compressed at an input of -4.3 dBm with a PAE of 13.8%.
     - major
     - C_out is placed across L_load in the output tank.
     - C_out of 1.36 pF across L_load is in ``benches/pa_board.inc``, which every PA bench reads. pa_large is not built, so the project has no compression figure yet, and the row stands on the pending list as pa:spec:p1db_in_dbm.
   * - F3
     - No design was stable at ff_m40 without a gate stopper. With Iq held at 2.5 mA, 6 dB of S21 at ss_85 needed about 145 ohm or less and K above 1 at ff_m40 about 148 ohm or more, which leaves a window of a few ohm.
     - critical
     - An on-die gate stopper and the damping networks of F7 give the margin, sized by the study, and the reference kind is chosen by the corner study of T1. The fault r_bias_tenth stays against s21_db, since the cut took S21 from 6.32 to 2.81 dB in the feasibility runs.
     - The window issue sized the stopper (81.3 ohm rppd) and both networks for the follower as extracted with a layout budget (PA design document, Section 9). The stopper holds S21 and K from 74.0 to 84.3 ohm in that form. On the schematic the least s21_db is 6.397 dB (ss_85, code 16) and the least kf_min 1.0016 (ff_m40, code 31), and r_bias_tenth is caught on s21_db/schematic (PA design document, Section 9.8).
   * - F4
     - Equation (1) of "Low-Energy CMOS Common-Drain Power Amplifier for Short-Range Applications" gives 3.35 GHz for the feasibility network, while the peak of abs(S21) with the package and the gate capacitance lies at 2.49 GHz.
     - major
     - The sizing script is compared with a simulation of the circuit that the equations describe, and the shift with the package is printed beside it.
     - The sizing comparison (Tcl sizing script against ngspice .sp within 20%) is not built and stands on the pending list as unbuilt:study:sizing.
   * - F5
     - The primitives were extracted without wire resistance.
     - major
     - Every cell is extracted with ``parasitics = "rc"`` wherever Magic can do it.
     - ``parasitics = "rc"`` is set for every cell of ``signoff/primitives.toml`` and for pa in ``signoff/pa.toml``. rf_ft_ratio is judged on the RC netlists of the primitives in ``signoff run signoff/primitives.toml`` (repair issue).
   * - F6
     - The gain of the feasibility design expanded by about 0.9 dB before it compressed, so the 1 dB point depends on the gain it is taken from.
     - minor
     - P1dB is taken against the gain at -20 dBm, as the locked row defines it, and the peak gain is printed beside it.
     - pa_large is not built, and its test with a synthetic expanding gain curve does not exist yet. The rows stand on the pending list as pa:spec:p1db_in_dbm and pa:spec:pae_p1db_pct.
   * - F7
     - Board values alone could not open the current window, because K lacks loss near 4 GHz. In the first feasibility design K fell only from 1.07 to 0.93 as the current rose from 1.6 to 6 mA, C_in and C_out left the top of the window where it was, and every lossy change that raised K cost gain.
     - critical
     - Series R-C damping networks of rppd and cap_cmim are placed on die from the gate pad and from the source to ground, sized by the study. In the feasibility runs they gave margins of 0.37 dB on S21 at ss_85 and 0.076 on K at ff_m40 at 1.38 times the current, without layout parasitics.
     - The two networks are in ``blocks/pa/pa.sch``, sized by the window study: 202 ohm with 8.3 fF from the gate pad, which no longer sets either edge, and 67.1 ohm with 356 fF from the source (PA design document, Sections 1 and 9.4).
   * - T1
     - A constant-gm reference moves gm toward both binding rows at the locked corners. An rppd resistor is 1.112 times its typical value at ss_85 and 0.891 times at ff_m40, so such a reference sets gm to 0.90 and 1.12 of its tt_27 value, where a fixed 2.5 mA gives 0.94 and 1.08. In the feasibility runs it took S21 at ss_85 to 5.73 dB, and a current raised until ss_85 passed put K at ff_m40 to 0.996.
     - critical
     - The reference kind is chosen by a corner study with the resistor corner and the replica ratio in place.
     - The study ran the constant-gm, Vgs-over-R and resistor-from-VDD references drawn from kit devices in the bench (PA design document, Section 9.5). The constant-gm one spans 0.72 to 1.39 of its tt_27 current and misses S21 at ss_m40 and power at ff_85. Only the Vgs-over-R reference lands inside the window, and the benches now draw it.
   * - T2
     - With the 150 ohm stopper at ff_m40, K was 1.011 at 2.50 mA, 0.993 at 2.94 mA and 0.985 at 3.15 mA, so code 31 at 1.3 times fails kf_min. A one-finger replica adds about 5.3% of Iq per sigma of threshold offset on top.
     - critical
     - The trim span is set from the measured current window, and the replica is sized for a 3 sigma offset of 6% or less.
     - The trim span is 70 base and 31 trim units (0.814 to 1.174 of code 16), which holds a 16% offset either way, and the replica is one finger, set by the DAC's power as finding U8 asks. K at ff_m40 reads 1.0016 at code 31 on the schematic and 1.063 at code 31 with the 3 sigma offset in the budget form (PA design document, Sections 9.3 and 9.6).
   * - T3
     - A ratio of late to early envelope peaks passes a sustained oscillation. A constant tone at 40% of the early peak, added at 4.44 or 11 GHz to recorded kick responses of the stable design, read 0.40 to 0.48 against the 0.5 of the first plan.
     - major
     - damping_min comes from a fit of damped sinusoids, with the kick pulses in one run per code. Its limit of 0.005 leaves a factor of about 2.5 on the slowest mode of the stable design and fails a sustained tone.
     - ``tools/decay.py`` fits damped sinusoids from 6 to 20 ns with a matrix pencil, and no envelope ratio is used. ``tests/test_decay.py`` adds a constant tone at 40% of the prompt peak and a slowly growing tone to a recorded PA kick response (``tests/cases/pa_kick_ff_m40_code31.txt``), and both must read below 0.005. It also reads a parallel RLC tank of known Q in ngspice within 10% (0.0111110 against 0.0111111 at Q = 45), and the supply mode of the PA at tt_27 against the half-power width of an AC run (0.0102843 against 0.0102844). On the schematic the least damping ratio is 0.00965 at ff_m40 and code 0, a factor of 1.93 above the limit (PA design document, Section 5.1). A growing mode counts down to 1e-6 of the prompt peak below 30 GHz (Section 5 of this table).
   * - T4
     - Sixteen steps from -8 dBm end at +6 dBm, below the feasibility P1dB of +6.17 dBm at tt and +7.33 dBm at ss_85. Those corners would print no P1dB, and two rows would fail on a design that meets them.
     - major
     - The sweep steps from -3 dBm until two steps past P1dB, with a hard end at +12 dBm that fails the run.
     - pa_large is not built, and the step plan is not implemented yet.
   * - T5
     - At 0.385 CPU-s per simulated ns on extracted pa_top, the PA benches and the cb_twentieth fault take 62 to 64 of the 80 CPU-minutes of a CI run before anything else runs. That rate was taken before the DAC was part of pa_top.
     - major
     - Every bench and fault is timed on the extracted pa_top, DAC included, under two cores before it enters CI. The step plan of T4 and one kick run per code, which carries both pulses, keep the time down.
     - The CPU time of each PA bench is given in the PA design document, Section 4.5, from runs on the schematic (pa_kick about 3.1 CPU-s a corner for its three codes, post steps included, on the run of Section 5.1 of that document), and the three codes share one deck. The time on the extracted pa_top under two cores cannot be taken, because pa_top does not exist (unbuilt:cell:pa_top).

5 Findings of the review of the PA schematic and its stability bench
=====================================================================

A review of the PA schematic, its stability bench and the repairs landed at e97a7fa ran its cases on a scratch copy of the project. Its findings are listed in the following table with the case that fails, the severity, the fix and the test that covers it. V1 and V2 are the findings of that name in the design review of the architecture, Section 7.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Id
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - V1, V2
     - pa_sp at 1.21 times the nominal reference at ff_85 converged without a warning at code 16 to a point with the die VDD at 1.200262 V, above the supply, 2.618 mA flowing back out of the VDD pin and OUT at -14.3 mV, and read S21 of 8.33 dB against about 7.65 dB at the neighbouring scales. A guard that stopped the bench would turn the open-strap fault of the layout phase into a crash, which signoff counts as no catch.
     - critical
     - Every PA bench prints the VDD pin current, the DC current out through the output bond wire, VBIAS, OUT and the die rails at each code, and ``tools/op_guard.py`` prints op_ok as 1 where the VDD current is positive and within 2% of the bond-wire current and VBIAS and OUT lie between the rails, and 0 otherwise, while the bench still prints its figures. The project's rows op_ok_sp, op_ok_kick and op_ok_idle hold op_ok at 1. Before the layout they were stretch rows with a goal on each schematic figure; with the layout they are plain rows on the extracted block (PA design document, Section 4.4).
     - ``tests/test_op_guard.py`` holds each limit 0.01% or 1 uV either side, the least over codes in both orders and the refused logs, and runs the committed case ``tests/cases/pa_op_ff_85.sp`` with pa_sp's own control block, which must give op_ok_code16 = 0 and good points at codes 0 and 31. A scratch copy with that case as pa_sp's circuit failed the goal at ff_85 alone and ended SIGNOFF FAIL. op_ok is 1 for every bench, code and corner of the run in the PA design document, Section 5.1.
   * - Growing mode
     - ``tools/decay.py`` dropped every pole under 1e-4 of the prompt peak, growing ones included. A tone at 4.44 GHz with a damping ratio of -0.001, added to v(out) of the committed record at 5e-5 of the prompt peak (8.7e-5 in the window), read damping_min 0.00987 and passed.
     - major
     - A growing pole counts down to 1e-6 of the prompt peak below the alternation band, which starts at 0.6 of the Nyquist frequency of the record (30 GHz on the 10 ps grid). The trapezoidal rule's alternation lies in that band, and the fit resolves growing tones with their sign from 3e-7 of the prompt peak. The largest pole in the band is printed as alternation_codeN.
     - ``tests/test_decay.py`` fails the case of the review at every node, counts and leaves out growing tones at 1.25 and 0.8 times the growth floor, counts a growing tone at 28 GHz and leaves one at 32 GHz to the band, and resolves tones of 3e-7 from 0.2 to 29 GHz with their sign. A growing tone on the frequency of the supply mode merges with it and is not caught, which stays in as a listed miss (PA design document, Section 4.3).
   * - Code 0
     - pa_kick kicked codes 16 and 31 only, while damping falls with current, so code 0 is the least damped code (0.009650 against 0.009784 at ff_m40, and 0.010129 against 0.010284 at tt_27, in the review).
     - major
     - pa_kick runs codes 0, 16 and 31, and damping_min is the least over the three, as the locked row now states.
     - The run of the PA design document, Section 5.1, gives 0.00965 at ff_m40 and code 0 as the least over nine corners and three codes, and 0.01013 at tt_27, code 0. ``tests/test_decay.py`` picks the least over nodes and the three codes with the values in both orders.

6 Findings of the review of the PA layout phase
===============================================

The design review of the architecture, Section 7, read the plan of the PA layout phase and the operating-point guard. Its rows V1 to V6 and V8 are listed in the following table with the test or run that covers each, or the issue that will. V7 belongs to the KLayout LVS issue. The runs named here are given with their figures in the PA design document, Section 10.

.. list-table::
   :header-rows: 1
   :widths: 6 30 32 32

   * - Id
     - Finding
     - Fix
     - Covered by
   * - V1
     - The guard compared the VDD current with the follower's drain current, which cannot be probed once signoff renumbers the extracted devices.
     - ``tools/op_guard.py`` compares bench-level currents: the current into the VDD pin against the DC current out through the output bond wire, with VBIAS and OUT inside the die rails.
     - The rows op_ok_sp, op_ok_kick and op_ok_idle are plain rows of ``signoff/pa.toml`` judged on the extracted block at nine corners; all read 1 in the run of 72aa1f8. ``tests/test_op_guard.py`` holds each limit and runs the committed bad point of the review (Section 5 of this document).
   * - V2
     - A guard that stopped the bench would turn the open-strap fault into a crash, which signoff counts as no catch.
     - The benches print op_ok and every figure. With the strap open the follower's source is a node that only the transistors reach, and at ss_27 ngspice found no operating point for it; the PA benches therefore shunt every node to ground with 1 Tohm (``.option rshunt=1e12``, 1.2 pA at 1.2 V).
     - strap_open_gain is caught on spec:s21_db in the run of 72aa1f8, with op_ok 0 and S21 about -51 dB at every corner, and strap_open_lvs on lvs.
   * - V3
     - Rows met with an ideal fixed bench current leave the pending list, and pa_top can then miss them when the real reference moves.
     - The bench replica is fed from the Vgs-over-R reference drawn from kit devices in the bench (``benches/pa_ref_vgsr.inc``), with the DAC's ratio as an ideal controlled source, and pa_idle adds the DAC's 400 uW.
     - The rows met on the extracted block with that reference have left the pending list (``signoff/pending``). The band of dac_dc on iq_nom_ma waits for the DAC issue; pa_top judges the rows again (unbuilt:cell:pa_top).
   * - V4
     - The extraction alone takes about 0.41 dB of the 0.43 dB S21 margin at ss_85.
     - The window was designed with the follower as one-finger instances and a budget per node. The layout takes 0.143 dB at ss_85 against the schematic's 6.398 dB; its node capacitances and source resistance are read from the extracted netlist by ``tools/pa_budget.py`` (``make pa-budget``).
     - The run of 72aa1f8: S21 6.255 dB at ss_85 on the extracted block, 6.232 dB with rg_ohm in series (``make pa-gate``). Gate to OUT (15.8 fF), gate to VDD (4.9 fF), OUT to VSS (65 fF) and the source-to-OUT resistance (0.80 ohm) are over the budget of Section 9.1 of the PA design document, and the rows are met all the same; ``tests/test_pa_budget.py`` holds the reader against a hand-built netlist.
   * - V5
     - The follower's mean current at P1dB is about 17 mA, against 8 mA for one 4 um bar and 0.96 mA for one column, and em_ratio judges only the narrowest bar.
     - The follower's columns and bars are stacked from Metal2 to Metal5 with a cut tile of one contact and one cut of each via level, and every path of the follower and of the block is rated at 17 mA in the build log; a path past its rating stops the build.
     - ``tests/kit.test`` (em-paths to em-table-order) holds the ratings against a hand calculation, with a case just past each limit. The least margin is the column, at 0.54 of its rating (kit design document, Section 2.2, and PA design document, Section 10.3). The check against the mean current that pa_large prints waits for the large-signal issue.
   * - V6
     - r_bias_tenth and cb_twentieth_kf patched only the schematic, so with a layout they fail LVS instead of their rows.
     - Both patches edit the drawn cell's dict and its schematic alike (rppd_14k5 and cmim_27p5).
     - Both are caught on their rows (spec:s21_db and spec:kf_min) in the run of 72aa1f8, with LVS clean.
   * - V8
     - The window's top is set by power at ff_85 long before K.
     - The reference study of the window issue chose the Vgs-over-R reference, whose current holds at the fast and hot corner.
     - pdc_idle_mw reads 3.890 mW at most (ff_m40) on the extracted block in the run of 72aa1f8. The DAC's band on iq_nom_ma waits for the DAC issue.

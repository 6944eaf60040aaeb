# jasrf-layout-kit

jasrf-layout-kit is a set of Tcl layout generators for Magic 8.3 on the IHP SG13G2 open PDK. Each generator draws one primitive from a parameter dict, with every repeated structure (finger pair, ring tile) drawn once as a unit cell and placed as a Magic array, so that each GDS file stays under 50 KB. The kit is proven on two blocks: a 2.45 GHz common-drain power amplifier for BLE-class links, whose follower is the RF nmos of this kit in an isolated p-well, and the 5-bit current-steering DAC that sets its gate bias. Both sit in closed substrate-tie rings.

## 1 Set-up

On a machine with the tools below and the kit in `$PDK_ROOT/ihp-sg13g2`, two commands build and judge everything from source:

    make            # GDS, mag, LEF and schematic netlists of every cell in build/
    make test       # kit and Python tests, then signoff run on every configuration

`.ci/run` does the same from a clean clone, installs the packages that it uses, and ends with a line of passed and failed steps.

## 2 Tools

The project needs the following tools, all used where they are installed.

| tool | use |
|------|-----|
| Magic 8.3 | layout generation in batch, GDS and LEF output |
| xschem | schematics and SPICE netlists of the cells |
| ngspice | benches |
| KLayout Python module (`$PYTHON_EXE`) | substrate-ring check, EXTBlock over rppd in the GDS |
| scikit-rf and matplotlib (`$PYTHON_EXE`) | S-parameter post step of the PA bench, plots in doc/ |
| tclsh 8.6 with tcltest | kit tests |
| pytest | Python tests |
| signoff | DRC, LVS, extraction, LEF, specification table, faults and lock |

Sign-off is the installed `signoff` command, configured in `signoff/primitives.toml` for the primitives and `signoff/pa.toml` for the PA. Its last line gives the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands on `signoff/pending`, which `.ci/run` prints.

LVS runs through signoff, as Magic extraction matched by Netgen with pins and device sizes. The kit's KLayout LVS deck is not run. DRC is the kit's KLayout deck, run by signoff.

## 3 Layout

`make` builds each cell in its own Magic process, in `build/mag/CELL/`, from the dict in `cells/CELL.tcl`. The views are written to the following places.

| view | path |
|------|------|
| GDS | build/gds/CELL.gds |
| Magic cell and its unit cells | build/mag/CELL/ |
| LEF | build/lef/CELL.lef |
| schematic netlist | build/netlist/CELL.spice |
| extracted netlist (`make pex`) | build/extracted/CELL.spice |

A generator NAME lives in `kit/NAME.tcl` with three procedures: `jasrf::NAME::defaults` returns a full dict, `jasrf::NAME::check dict` stops with one line that names the key and its allowed range, and `jasrf::NAME::draw dict` draws into the current cell, labels every port on metal and returns the bounding box and the port positions. A cell file holds the generator's name and every key of its dict, for example:

    generator   rfnmos
    wf          5.0
    nf          60

The primitives of this release are listed in the following table.

| generator | cells | ports |
|-----------|-------|-------|
| rfnmos | rfnmos_w2_nf8, rfnmos_w5_nf20, rfnmos_w5_nf60 | D G S VSS |
| rfnmos (iso 1) | rfnmos_iso_w5_nf60, rfnmos_iso_w5_nf26 (the PA follower, columns and bars stacked to Metal5) | D G S B VISO VSS |
| guardring | gring_p_20, gring_p_200 (ptap), gring_n_20 (ntap in NWell) | D G S VSS, or D G S VDD |
| rppd | rppd_500, rppd_2k0 (straight), rppd_10k (two stripes), rppd_20k (three stripes); with one tap strip in place of the ring (ring 0), the PA's rppd_81 (stopper), rppd_202 and rppd_67 (damping resistors) and rppd_14k5 (R_Bias, two stripes) | PLUS MINUS VSS |
| cmimarray | cmim_1p0, cmim_27p5 (C_b), cmim_5p4_ring (C_dec, with ring), cmim_8f and cmim_0p36 (the PA's damping capacitors) | TOP BOT, or TOP BOT VSS |
| mirror | mirror_n1_l8, mirror_n4_l8 (nmos), mirror_p1_l2, mirror_p8_l4 (pmos) | IN OUT VSS SUB, or IN OUT VDD SUB |
| ccpair | ccpair_n_l3 (nmos), ccpair_p_l1 (pmos) | DA GA DB GB S SUB |
| unitarray | units_4x8, units_2x16 (31 pmos unit sources of the DAC) | G S O1 O2 O4 O8 O16 SUB |
| cascode | mirror_nc1_l2 (nmos cascode mirror biased by its own rppd) | IN OUT VSS SUB |

The mirror, the pair and the unit-source array are drawn from one finger row (`kit/fingers.tcl`), with dummy fingers at both ends of each row and a ptap ring (SUB) around the nmos, or an ntap ring tied to the sources inside an outer ptap ring around the pmos. The unit-source array prints its group order and each group's centroid offset in `build/log/CELL.magic.log`. The cascode mirror (`kit/cascode.tcl`) stacks its lower and cascode fingers in one such row.

`make mirror-plot` writes `doc/mirror_error.png`, the ratio error of each mirror against its input current density from the extracted cells (`tools/mirror_plot.py`), and `tools/mirror_attempts.py` runs the nmos mirror designs that were tried at schematic level ("Kit design and status", Section 8.4).

Magic writes no EXTBlock over rppd, so `make` adds it to each GDS with `tools/extblock.py` after Magic has written it. All 31 cells are extracted with wire resistance and capacitance: `signoff/primitives.toml` sets `parasitics = "rc"` for the whole library, so a cell added to the list takes it too, and every bench figure comes from these RC netlists. No cell is kept at capacitance only. The gate net of an RF cell comes out as one node behind one resistor, so the finger gate resistance is not in the netlist ("Kit design and status", Section 8).

The build log of each RF cell also prints each current path of its drain and source (contacts and vias of a column, the column, the bars) with its width, its rating at 85 C from "SG13G2 Process Specification", Section 2.15, and, where the dict's key `imean` gives a design current, the path's current and ratio; a dict whose current passes a rating is refused in one line. The columns and bars are stacked up to Metal`stack`. The contacts and vias of a stacked column, the TopVia1 cuts of a MIM unit and the contacts of an rppd head are each one tile arrayed at the positions that Magic's output rule gives a single box, which keeps the GDS small with the same geometry. The build log of each RF cell prints rg_ohm, its gate resistance calculated from the drawn fingers, contacts, bars and Metal1 buses (`kit/rfgate.tcl`). `make rg-table` writes `build/rg_table.rst` with rg_ohm, the same network as an RC ladder in ngspice and the kit model's rfmode=1 figure for each RF cell (`tools/gate_resistance.py`, "Kit design and status", Section 2.5).

The design, budgets and rule values are described in doc/design.rst, and the findings of the design review with the test that covers each in doc/design_review.rst.

## 4 PA

The PA core is the xschem schematic `blocks/pa/pa.sch` with its symbol `blocks/pa/pa.sym` (pins IN, VBIAS, OUT, VDD, VSS, VISO), which `make` netlists to `build/netlist/pa.spice`. The schematic places the symbols of the kit cells that the layout places, so LVS matches cell by cell. The layout is assembled in Magic by `blocks/pa/pa.tcl` from those cells, with a closed ptap ring on VSS and the pins on TopMetal2 at the block edge, into `build/gds/pa.gds` (every subcell in it, under 50 KB) and `build/lef/pa.lef`; its build log `build/log/pa.magic.log` prints the block's own current paths, and a path whose rating is below the follower's design current stops the build. `signoff run signoff/pa.toml` passes drc, lvs, pex and lef on it and judges every row on the RC-extracted block at nine corners. Every PA bench reads `benches/pa_board.inc` (board networks and package, in the order source, board network, package, die) and `benches/pa_die.inc` (a bench replica bias in place of the DAC, and the isolated-well junction). The benches are listed in the following table.

| bench | deck | figures |
|-------|------|---------|
| pa_sp | `benches/pa_sp.sp`, post `tools/op_guard.py` and `tools/sparams.py` | s21_db, f_op_ghz, s11_db at code 16; kf_min, delta_max (0.1 to 10 GHz) and kf_min_wide, delta_max_wide (0.1 to 20 GHz), worst over codes 0, 16 and 31 |
| pa_kick | `benches/pa_kick.sp`, post `tools/op_guard.py` and `tools/decay.py` | damping_min, the least damping ratio of the modes above 0.1 GHz fitted from 6 to 20 ns after a 10 ps kick at the gate and on VDD, over codes 0, 16 and 31 and three nodes, with growing modes counted down to 1e-6 of the prompt peak below 30 GHz |
| pa_idle | `benches/pa_idle.sp`, post `tools/op_guard.py` | pdc_mw, power into the PA's VDD pin at code 16 |

Every PA bench prints op_ok, which `tools/op_guard.py` sets to 1 where the operating point of each code is physical: the current into the VDD pin is positive and within 2% of the DC current out through the output bond wire, and VBIAS and OUT lie between the die rails. The bench still prints its figures when op_ok is 0. The rows op_ok_sp, op_ok_kick and op_ok_idle are the project's own, and hold op_ok at 1 on the extracted block at every corner. The ring bench runs `tools/ring_check.py` on `build/gds/pa.gds`.

`make pa-gate` runs pa_sp at ss_85 and ff_m40 with the follower's calculated gate resistance and with rfmode=1 as a bound, on the schematic, and on the extracted block with and without that resistance (`tools/pa_gate.py`, into `build/pa_gate/`). `make pa-budget` prints the capacitance of the extracted block between the nodes of the layout budget and the resistance from the follower's source to OUT, against the budget (`tools/pa_budget.py`). The study tools read the schematic netlist with its kit cells written out as their devices (`flatten` in `tools/spice_run.py`). `make pa-parts` prints the typical values of the PA parts as bare kit devices at tt and 27 C, with the isolbox junction, the follower's gate resistance and the follower current of pa_idle (`tools/pa_parts.py`, into `build/pa_parts/`). `make pa-study` measures the current window of the PA against S21, K and power, the ranges of the stopper and damping resistors, the nine corners at three codes and the bias reference study (`tools/pa_study.py` with `tools/pa_window.py` and `tools/pa_refs.py`, into `build/pa_study/`). `make pa-plots` draws `doc/pa_sp.png` and `doc/pa_kick.png` with tables of S21, K and the damping ratios per corner and code from the last `signoff run signoff/pa.toml`, `make kick-case` writes the recorded kick response that the tests of `tools/decay.py` add tones to, `make op-case` writes the pa_sp circuit at 1.21 times the nominal reference that converges to a non-physical point at ff_85 (`tests/cases/pa_op_ff_85.sp`), and `make pictures` writes the schematic picture `doc/pa_schematic.svg` and the layout picture `doc/pa_layout.png`. The design, the values and the figures are described in doc/pa_design.rst.

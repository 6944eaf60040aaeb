# ------------------------------------------------------------------------
# test_ft.py    prim_rf fT against operating point, and tools/ft.py
# ------------------------------------------------------------------------

import math
import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))

import ft  # noqa: E402
import spice  # noqa: E402

DECK = ROOT / "benches" / "prim_rf.sp"
TOOL = ROOT / "tools" / "ft.py"

DEVICES = ("w2_nf8", "w5_nf20", "w5_nf60", "iso_w5_nf60")
QUANTITIES = ("gm", "cgg", "cgsol", "cgdol", "cdg", "fug")

# Each stand-in cell holds the same kit device as its bare twin in the deck.
STAND_INS = """\
.subckt rfnmos_w2_nf8 D G S VSS
XM1 D G S VSS sg13_lv_nmos w=16u l=0.13u ng=8
.ends
.subckt rfnmos_w5_nf20 D G S VSS
XM1 D G S VSS sg13_lv_nmos w=100u l=0.13u ng=20
.ends
.subckt rfnmos_w5_nf60 D G S VSS
XM1 D G S VSS sg13_lv_nmos w=300u l=0.13u ng=60
.ends
.subckt rfnmos_iso_w5_nf60 D G S B VISO VSS
XM1 D G S B sg13_lv_nmos w=300u l=0.13u ng=60
.ends
"""


# ------------------------------------------------------------------------
# Bench run at tt, 27 C
# ------------------------------------------------------------------------

class Run:
    def __init__(self, text, folder):
        self.text   = text
        self.folder = folder

    def op(self, device, quantity):
        return ft.figure(self.text, f"op_{device}_{quantity}")

    def cgg(self, device):
        return sum(self.op(device, name) for name in ("cgg", "cgsol", "cgdol"))

    def ac_ft(self, device):
        return ft.figure(self.text, f"ft_bare_{device}_ghz") * 1e9


def bench_deck():
    """The prim_rf deck with stand-in cells, operating-point probes and curve dumps."""
    lines = DECK.read_text().splitlines()
    assert "op" in lines and ".endc" in lines, "prim_rf.sp has no op line or no .endc"

    probes = []
    for device in DEVICES:
        for quantity in QUANTITIES:
            probes.append(f"let op_{device}_{quantity} = @n.xmbare_{device}.nsg13_lv_nmos[{quantity}]")
            probes.append(f"print op_{device}_{quantity}")
    dumps = [f"wrdata gain_bare_{device}.txt gain_bare_{device}" for device in DEVICES]

    body = []
    for line in lines[1:]:
        if line == ".endc":
            body += dumps
        body.append(line)
        if line == "op":
            body += probes
    return "\n".join([lines[0], ".include cells.spice", ".temp 27", *body]) + "\n"


@pytest.fixture(scope="module")
def bench(tmp_path_factory):
    folder = tmp_path_factory.mktemp("prim_rf")
    (folder / "cells.spice").write_text(STAND_INS)
    return Run(spice.ngspice(folder, bench_deck(), "bench"), folder)


# ------------------------------------------------------------------------
# Deck figures
# ------------------------------------------------------------------------

def test_deck_prints_one_ratio_of_one_per_cell(bench):
    ratios = ft.figures(bench.text, "ft_ratio")
    assert len(ratios) == 4
    assert all(abs(ratio - 1) < 1e-6 for ratio in ratios), ratios


@pytest.mark.parametrize("device", DEVICES)
def test_deck_prints_cell_and_bare_ft(bench, device):
    cell = ft.figure(bench.text, f"ft_rfnmos_{device}_ghz")
    bare = ft.figure(bench.text, f"ft_bare_{device}_ghz")
    assert 20 < bare < 300
    assert cell == pytest.approx(bare, rel=1e-6)


# ------------------------------------------------------------------------
# Second source: gm / (2 pi Cgg) from the operating point
# ------------------------------------------------------------------------

# Cgg of PSP103 in this build is the intrinsic part alone (cgs + cgd + cgb),
# and the overlap capacitances come as cgsol and cgdol, so all three are summed.
@pytest.mark.parametrize("device", DEVICES)
def test_gate_capacitance_is_the_model_input_capacitance(bench, device):
    first_order = ft.ft_first_order(bench.op(device, "gm"), bench.cgg(device))
    assert first_order == pytest.approx(bench.op(device, "fug"), rel=1e-4)


@pytest.mark.parametrize("device", DEVICES)
def test_ac_crossing_within_15_percent_of_first_order(bench, device):
    first_order = ft.ft_first_order(bench.op(device, "gm"), bench.cgg(device))
    assert ft.agrees(bench.ac_ft(device), first_order, 0.15), (bench.ac_ft(device), first_order)


# The crossing sits about 12% above gm / (2 pi Cgg), because the gate also
# drives the drain through Cdg. Taking that path in explains the whole gap.
@pytest.mark.parametrize("device", DEVICES)
def test_ac_crossing_within_1_percent_with_feedthrough(bench, device):
    cdg = bench.op(device, "cdg") + bench.op(device, "cgdol")
    expected = ft.ft_with_feedthrough(bench.op(device, "gm"), bench.cgg(device), cdg)
    assert ft.agrees(bench.ac_ft(device), expected, 0.01), (bench.ac_ft(device), expected)


@pytest.mark.parametrize("device", DEVICES)
def test_python_crossing_matches_deck_measure(bench, device):
    curve = ft.read_curve(bench.folder / f"gain_bare_{device}.txt")
    assert ft.agrees(ft.unity_crossing(*curve), bench.ac_ft(device), 0.002)


def test_planted_factor_of_two_fails(bench):
    device = "w2_nf8"
    gm, cgg, measured = bench.op(device, "gm"), bench.cgg(device), bench.ac_ft(device)

    def planted_formula(gm, cgg):
        return gm / (math.pi * cgg)

    assert ft.agrees(measured, ft.ft_first_order(gm, cgg), 0.15)
    assert not ft.agrees(measured, ft.ft_first_order(gm, 2 * cgg), 0.15)
    assert not ft.agrees(measured, planted_formula(gm, cgg), 0.15)
    assert not ft.agrees(2 * measured, ft.ft_first_order(gm, cgg), 0.15)
    assert not ft.agrees(measured / 2, ft.ft_first_order(gm, cgg), 0.15)


def test_intrinsic_cgg_alone_fails(bench):
    device = "w2_nf8"
    intrinsic = ft.ft_first_order(bench.op(device, "gm"), bench.op(device, "cgg"))
    assert not ft.agrees(bench.ac_ft(device), intrinsic, 0.15)


# ------------------------------------------------------------------------
# Second source on the extracted RC cells
# ------------------------------------------------------------------------
# signoff judges ft_ratio on the netlists that Magic extracts with wire
# resistance (parasitics = "rc" in signoff/primitives.toml). Here the prim_rf
# deck runs at tt and 27 C on those netlists, as make pex writes them to
# build/extracted, and the AC crossing of each cell is held against
# gm / (2 pi sqrt(Cgg^2 - Cdg^2)) from the operating point of its fingers, with
# the wiring capacitance of the gate net added: all of it to Cgg, and the part
# to the drain net to Cdg as well.
#
# That formula has no resistance in it. The gate is fed by a current, so a
# resistor in series with the gate does not change the current gain, but the
# source and drain wiring lowers fT. The textbook term Cgd (Rs + Rd), added to
# 1 / (2 pi fT) with Rs and Rd read from the mean finger voltages at the
# operating point, takes more than that. The crossing must therefore lie
# between the formula with the term and the formula without it, and within 3%
# of the latter. The figures of a run are in "Kit design and status",
# Section 8.1.

EXTRACTED = ROOT / "build" / "extracted"
CELLS     = {device: f"rfnmos_{device}" for device in DEVICES}
VDD       = 1.2


class Cell:
    """The fingers and the gate wiring of an extracted RF cell."""

    def __init__(self, device):
        self.device = device
        self.path   = EXTRACTED / f"{CELLS[device]}.spice"
        _, body     = spice.subcircuit(self.path, CELLS[device])
        self.fingers = []
        for line in body:
            if re.match(r"(?i)^x", line) and "sg13_lv_nmos" in line:
                name, first, _, third = line.split()[:4]
                drain, source = (first, third) if spice.on_net(first, "D") else (third, first)
                assert spice.on_net(drain, "D") and spice.on_net(source, "S"), line
                self.fingers.append((name.lower(), drain.lower(), source.lower()))
        self.c_gate = self.c_gate_drain = 0.0
        for line in body:
            if re.match(r"(?i)^c", line):
                _, first, second, value = line.split()
                if spice.on_net(first, "G") != spice.on_net(second, "G"):
                    self.c_gate += float(value)
                    if spice.on_net(first, "D") or spice.on_net(second, "D"):
                        self.c_gate_drain += float(value)

    def probes(self):
        lines = []
        for finger, drain, source in self.fingers:
            for quantity in QUANTITIES[:5]:
                lines.append(f"let op_{self.device}_{finger}_{quantity} = "
                             f"@n.xcell_{self.device}.{finger}.nsg13_lv_nmos[{quantity}]")
                lines.append(f"print op_{self.device}_{finger}_{quantity}")
            lines.append(f"let vd_{self.device}_{finger} = v(xcell_{self.device}.{drain})")
            lines.append(f"let vs_{self.device}_{finger} = v(xcell_{self.device}.{source})")
            lines.append(f"print vd_{self.device}_{finger} vs_{self.device}_{finger}")
        return lines


def extracted_deck(cells):
    """The prim_rf deck on the extracted cells, with probes on every finger."""
    lines = DECK.read_text().splitlines()
    assert f".param vdd = {VDD}" in lines, "prim_rf.sp no longer sets vdd to 1.2 V"
    body = []
    for line in lines[1:]:
        body.append(line)
        if line == "op":
            body += [probe for cell in cells.values() for probe in cell.probes()]
    includes = [f'.include "{cell.path}"' for cell in cells.values()]
    return "\n".join([lines[0], *includes, ".temp 27", *body]) + "\n"


class Extracted(Run):
    def __init__(self, text, folder, cells):
        super().__init__(text, folder)
        self.cells = cells

    def total(self, device, quantity):
        return sum(ft.figure(self.text, f"op_{device}_{finger}_{quantity}")
                   for finger, _, _ in self.cells[device].fingers)

    def mean_voltage(self, device, side):
        fingers = self.cells[device].fingers
        return sum(ft.figure(self.text, f"v{side}_{device}_{finger}") for finger, _, _ in fingers) / len(fingers)

    def cgg(self, device):
        return sum(self.total(device, name) for name in ("cgg", "cgsol", "cgdol"))

    def cdg(self, device):
        return self.total(device, "cdg") + self.total(device, "cgdol")

    def cell_ft(self, device):
        return ft.figure(self.text, f"ft_rfnmos_{device}_ghz") * 1e9

    def wiring_r(self, device):
        """Source and drain resistance from the port to the mean finger, in ohm."""
        drain_current = ft.figure(self.text, f"id_rfnmos_{device}_ma") * 1e-3
        return (self.mean_voltage(device, "s") / drain_current,
                (VDD - self.mean_voltage(device, "d")) / drain_current)

    def predicted(self, device, wiring=True):
        cell = self.cells[device]
        c_gate, c_drain = (cell.c_gate, cell.c_gate_drain) if wiring else (0.0, 0.0)
        return ft.ft_with_feedthrough(self.total(device, "gm"), self.cgg(device) + c_gate,
                                      self.cdg(device) + c_drain)

    def predicted_with_resistance(self, device):
        rs, rd = self.wiring_r(device)
        cdg = self.cdg(device) + self.cells[device].c_gate_drain
        return 1 / (1 / self.predicted(device) + 2 * math.pi * cdg * (rs + rd))


@pytest.fixture(scope="module")
def extracted(tmp_path_factory):
    cells = {device: Cell(device) for device in DEVICES}
    folder = tmp_path_factory.mktemp("prim_rf_rc")
    return Extracted(spice.ngspice(folder, extracted_deck(cells), "bench"), folder, cells)


@pytest.mark.parametrize("device", DEVICES)
def test_extracted_cell_is_an_rc_netlist(device):
    counts = spice.wire_resistors(EXTRACTED / f"{CELLS[device]}.spice", CELLS[device])
    assert sum(counts[net] for net in ("D", "G", "S")) >= 10, counts
    assert len(Cell(device).fingers) == int(device.split("nf")[1])


@pytest.mark.parametrize("device", DEVICES)
def test_extracted_crossing_within_3_percent_of_fingers_and_wiring(extracted, device):
    measured, expected = extracted.cell_ft(device), extracted.predicted(device)
    assert ft.agrees(measured, expected, 0.03), (measured, expected)


# Run with pytest -s to print the figures that Section 8.1 of the design
# document gives.
@pytest.mark.parametrize("device", DEVICES)
def test_extracted_crossing_between_formulas_with_and_without_resistance(extracted, device):
    measured = extracted.cell_ft(device)
    upper, lower = extracted.predicted(device), extracted.predicted_with_resistance(device)
    rs, rd = extracted.wiring_r(device)
    cell = extracted.cells[device]
    share = cell.c_gate / (extracted.cgg(device) + cell.c_gate)
    print(f"\n{CELLS[device]}: fT {measured / 1e9:.2f} GHz, {100 * (measured / upper - 1):+.2f}% against the "
          f"formula, {100 * (measured / lower - 1):+.2f}% against it with Cgd (Rs + Rd); Rs {rs:.3f} ohm, "
          f"Rd {rd:.3f} ohm, gm Rs {extracted.total(device, 'gm') * rs:.3f}, wiring {100 * share:.1f}% of Cgg")
    assert 0 < rs < 10 and 0 < rd < 10, (rs, rd)
    assert lower <= measured <= upper, (lower, measured, upper)


# A crossing 3% higher, or the resistance term taken with the wrong sign,
# leaves the bracket.
@pytest.mark.parametrize("device", DEVICES)
def test_extracted_bracket_planted_fails(extracted, device):
    measured, upper = extracted.cell_ft(device), extracted.predicted(device)
    rs, rd = extracted.wiring_r(device)
    cdg = extracted.cdg(device) + extracted.cells[device].c_gate_drain
    wrong_sense = 1 / (1 / upper - 2 * math.pi * cdg * (rs + rd))
    assert not 1.03 * measured <= upper
    assert not wrong_sense <= measured


@pytest.mark.parametrize("device", DEVICES)
def test_extracted_wiring_left_out_fails(extracted, device):
    measured = extracted.cell_ft(device)
    assert not ft.agrees(measured, extracted.predicted(device, wiring=False), 0.03)


def test_extracted_factor_of_two_fails(extracted):
    device = "w2_nf8"
    cell = extracted.cells[device]
    gm = extracted.total(device, "gm")
    cgg, cdg = extracted.cgg(device) + cell.c_gate, extracted.cdg(device) + cell.c_gate_drain
    measured = extracted.cell_ft(device)
    assert ft.agrees(measured, ft.ft_with_feedthrough(gm, cgg, cdg), 0.03)
    assert not ft.agrees(measured, ft.ft_with_feedthrough(gm, 2 * cgg, cdg), 0.03)
    assert not ft.agrees(measured, ft.ft_with_feedthrough(gm / 2, cgg, cdg), 0.03)
    assert not ft.agrees(2 * measured, ft.ft_with_feedthrough(gm, cgg, cdg), 0.03)


# The cell loses fT against its bare twin in the same deck, as signoff's
# ft_ratio row reads it at tt_27.
@pytest.mark.parametrize("device", DEVICES)
def test_extracted_ratio_below_one(extracted, device):
    ratio = ft.figure(extracted.text, f"ft_ratio_rfnmos_{device}")
    assert 0.75 < ratio < 1.0
    assert ratio == pytest.approx(extracted.cell_ft(device) / extracted.ac_ft(device), rel=1e-6)


# ------------------------------------------------------------------------
# Unity crossing
# ------------------------------------------------------------------------

def log_grid(start, stop, per_decade):
    count = round(math.log10(stop / start) * per_decade)
    return [start * 10 ** (k / per_decade) for k in range(count + 1)]


def test_crossing_of_one_over_f():
    frequencies = log_grid(1e8, 1e12, 10)
    gains       = [83.3e9 / f for f in frequencies]
    assert ft.unity_crossing(frequencies, gains) == pytest.approx(83.3e9, rel=1e-9)


def test_crossing_with_feedthrough_floor():
    floor       = 0.4
    frequencies = log_grid(1e8, 1e12, 40)
    gains       = [math.hypot(83.3e9 / f, floor) for f in frequencies]
    expected    = 83.3e9 / math.sqrt(1 - floor ** 2)
    assert ft.unity_crossing(frequencies, gains) == pytest.approx(expected, rel=1e-3)


def test_crossing_on_a_grid_point():
    assert ft.unity_crossing([1e9, 1e10, 1e11], [10.0, 1.0, 0.1]) == 1e10


def test_first_of_two_crossings():
    frequencies = [1e9, 2e9, 3e9, 4e9]
    assert ft.unity_crossing(frequencies, [4.0, 0.5, 2.0, 0.5]) < 2e9
    assert 3e9 < ft.unity_crossing(frequencies, [4.0, 2.0, 1.5, 0.5]) < 4e9


@pytest.mark.parametrize("gains", [
    [50.0, 20.0, 5.0, 1.01],
    [0.9, 0.5, 0.2, 0.1],
    [1.0, 0.5, 0.2, 0.1],
    [0.5, 2.0, 3.0, 0.5],
])
def test_no_crossing_raises(gains):
    with pytest.raises(ft.FtError):
        ft.unity_crossing([1e9, 1e10, 1e11, 1e12], gains)


@pytest.mark.parametrize("frequencies, gains", [
    ([1e9, 1e10, 1e11], [10.0, 1.0]),
    ([1e9], [10.0]),
    ([], []),
    ([1e9, 1e10, 1e11], [10.0, float("nan"), 0.1]),
    ([1e9, 1e10, 1e11], [10.0, float("inf"), 0.1]),
    ([-1e9, 1e10, 1e11], [10.0, 1.0, 0.1]),
    ([1e9, 1e10, 1e11], [10.0, 0.0, 0.1]),
    ([1e9, 1e11, 1e10], [10.0, 1.0, 0.1]),
    ([1e9, 1e9, 1e11], [10.0, 1.0, 0.1]),
    ([1e9, "1e10", 1e11], [10.0, 1.0, 0.1]),
])
def test_garbled_curve_raises(frequencies, gains):
    with pytest.raises(ft.FtError):
        ft.unity_crossing(frequencies, gains)


# ------------------------------------------------------------------------
# Formulas and comparison
# ------------------------------------------------------------------------

def test_first_order_formula():
    assert ft.ft_first_order(2 * math.pi * 1e-14 * 1e11, 1e-14) == pytest.approx(1e11)


def test_feedthrough_formula():
    assert ft.ft_with_feedthrough(1e-2, 2e-14, 0.0) == pytest.approx(ft.ft_first_order(1e-2, 2e-14))
    assert ft.ft_with_feedthrough(1e-2, 2e-14, 1.2e-14) == pytest.approx(1.25 * ft.ft_first_order(1e-2, 2e-14))


@pytest.mark.parametrize("gm, cgg, cdg", [
    (0.0, 1e-14, 0.0), (-1e-3, 1e-14, 0.0), (1e-3, 0.0, 0.0), (1e-3, 1e-14, 1e-14),
    (1e-3, 1e-14, 2e-14), (1e-3, 1e-14, -1e-15), (float("nan"), 1e-14, 0.0),
])
def test_bad_operating_point_raises(gm, cgg, cdg):
    with pytest.raises(ft.FtError):
        ft.ft_with_feedthrough(gm, cgg, cdg)
    if cdg == 0.0:
        with pytest.raises(ft.FtError):
            ft.ft_first_order(gm, cgg)


@pytest.mark.parametrize("measured, expected", [
    (114.9, True), (115.1, False), (85.1, True), (84.9, False),
])
def test_tolerance_edges_both_ways(measured, expected):
    assert ft.agrees(measured, 100.0, 0.15) is expected


@pytest.mark.parametrize("measured, reference", [(1.0, 0.0), (1.0, -1.0), (float("nan"), 1.0), (1.0, float("nan"))])
def test_bad_comparison_raises(measured, reference):
    with pytest.raises(ft.FtError):
        ft.agrees(measured, reference, 0.15)


# ------------------------------------------------------------------------
# Reading ngspice output
# ------------------------------------------------------------------------

LOG = """\
ft_ratio_rfnmos_w2_nf8 = 9.280472e-01
ft_ratio = 9.280472e-01
ft_ratio = 8.472107e-01
fth_bare_w2_nf8     =  9.738350e+10
"""


def test_figures_read_every_value_in_order():
    assert ft.figures(LOG, "ft_ratio") == [0.9280472, 0.8472107]
    assert ft.figure(LOG, "fth_bare_w2_nf8") == 9.73835e10


def test_figure_printed_twice_raises():
    with pytest.raises(ft.FtError):
        ft.figure(LOG, "ft_ratio")


@pytest.mark.parametrize("text", [
    "", "ft_rfnmos_w2_nf8_ghz = 97.4\n", "ft_ratio = failed\n", "ft_ratio = nan\n",
    "ft_ratio = 1.2.3\n", "ft_ratio = 9.2e-01\nft_ratio = \n", "ft_ratio = inf\n",
])
def test_missing_or_garbled_figure_raises(text):
    with pytest.raises(ft.FtError):
        ft.figures(text, "ft_ratio")


# ------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------

def write_curve(path, frequencies, gains):
    path.write_text("".join(f" {f:.8e}  {g:.8e} \n" for f, g in zip(frequencies, gains)))
    return path


def run_tool(*arguments):
    return subprocess.run([sys.executable, str(TOOL), *map(str, arguments)], capture_output=True, text=True, timeout=60)


def test_command_prints_ft(tmp_path):
    frequencies = log_grid(1e8, 1e12, 10)
    curve = write_curve(tmp_path / "curve.txt", frequencies, [83.3e9 / f for f in frequencies])
    done = run_tool(curve)
    assert done.returncode == 0, done.stderr
    assert ft.figure(done.stdout, "ft_ghz") == pytest.approx(83.3, rel=1e-5)


def test_command_fails_without_crossing(tmp_path):
    frequencies = log_grid(1e8, 1e10, 10)
    curve = write_curve(tmp_path / "curve.txt", frequencies, [83.3e9 / f for f in frequencies])
    assert run_tool(curve).returncode == 1


@pytest.mark.parametrize("content", ["", "\n\n", " 1e9 10.0 \n 1e10 x \n", " 1e9 10.0 0.0 \n 1e10 0.1 0.0 \n",
                                     "frequency gain\n 1e9 10.0 \n 1e10 0.1 \n"])
def test_command_fails_on_garbled_file(tmp_path, content):
    curve = tmp_path / "curve.txt"
    curve.write_text(content)
    assert run_tool(curve).returncode == 1


def test_command_fails_on_missing_file(tmp_path):
    assert run_tool(tmp_path / "absent.txt").returncode == 1
    assert run_tool().returncode == 2

# ------------------------------------------------------------------------
# test_ft.py    prim_rf fT against operating point, and tools/ft.py
# ------------------------------------------------------------------------

import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))

import ft  # noqa: E402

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


def run_deck(folder, deck, cells=None):
    """Runs deck in folder with the kit's start-up file, one thread, at tt."""
    kit = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "ngspice"

    # The kit's start-up file loads the OSDI models through $PDK, which the
    # shell may point at another kit, so PDK is set for this run alone.
    shutil.copy(kit / ".spiceinit", folder / ".spiceinit")
    with open(folder / ".spiceinit", "a") as init:
        init.write("\nset num_threads=1\n")
    if cells is not None:
        (folder / "cells.spice").write_text(cells)
    (folder / "bench.sp").write_text(deck)

    environment = os.environ | {"PDK": "ihp-sg13g2", "SPICE_USERINIT_DIR": str(folder), "OMP_NUM_THREADS": "1"}
    done = subprocess.run(["ngspice", "-b", "bench.sp"], cwd=folder, env=environment,
                          capture_output=True, text=True, timeout=300)
    text = done.stdout + done.stderr
    (folder / "bench.log").write_text(text)
    assert done.returncode == 0, text[-2000:]
    errors = re.findall(r"(?im)^.*\b(?:error|fatal)\b.*$", text)
    assert not errors, errors[:5]
    return Run(text, folder)


@pytest.fixture(scope="module")
def bench(tmp_path_factory):
    return run_deck(tmp_path_factory.mktemp("prim_rf"), bench_deck(), STAND_INS)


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
# to the drain net to Cdg as well. The formula has no resistance in it. The
# gate is fed by a current, so a resistor in series with the gate does not
# change the current gain. The source and drain resistance does: in a run of
# this deck the AC crossing lay 0.8% below the formula for rfnmos_w2_nf8 and
# 2.3% below it for rfnmos_w5_nf60, where gm Rs is 0.04 (Rs and Rd of 0.17 ohm
# each, from the mean finger voltages at the operating point). The textbook term
# Cgd (Rs + Rd) added to 1 / (2 pi fT) overshoots to 1.7% above, so the gap is
# left in the 3% tolerance, which is still far under the wiring's share of the
# gate capacitance (19% in the small cell, 8% in the follower).

EXTRACTED = ROOT / "build" / "extracted"
CELLS     = {device: f"rfnmos_{device}" for device in DEVICES}


def subcircuit(cell):
    """Lines of the extracted subcircuit of cell, and its port names."""
    lines = (EXTRACTED / f"{cell}.spice").read_text().splitlines()
    heads = [k for k, line in enumerate(lines) if re.match(rf"(?i)^\.subckt\s+{cell}\s", line)]
    assert len(heads) == 1, f"{cell}: {len(heads)} subcircuits"
    ends = next(k for k in range(heads[0], len(lines)) if re.match(r"(?i)^\.ends", lines[k]))
    return lines[heads[0] + 1:ends], lines[heads[0]].split()[2:]


def on_net(node, net):
    return node == net or node.startswith(net + "__")


def fingers(cell):
    body, _ = subcircuit(cell)
    return [line.split()[0].lower() for line in body if re.match(r"(?i)^x", line) and "sg13_lv_nmos" in line]


def gate_wiring(cell):
    """Extracted capacitance from the gate net to all other nets, and to the drain net alone."""
    body, _ = subcircuit(cell)
    total = to_drain = 0.0
    for line in body:
        if not re.match(r"(?i)^c", line):
            continue
        _, first, second, value = line.split()
        if on_net(first, "G") == on_net(second, "G"):
            continue
        total += float(value)
        if on_net(first, "D") or on_net(second, "D"):
            to_drain += float(value)
    return total, to_drain


def wire_resistors(cell):
    body, _ = subcircuit(cell)
    return [line for line in body if re.match(r"(?i)^r", line)
            and any(on_net(node, net) for node in line.split()[1:3] for net in ("D", "G", "S"))]


def extracted_deck():
    """The prim_rf deck on the extracted cells, with a probe on every finger."""
    lines = DECK.read_text().splitlines()
    probes = []
    for device, cell in CELLS.items():
        for finger in fingers(cell):
            for quantity in QUANTITIES[:5]:
                probes.append(f"let op_{device}_{finger}_{quantity} = "
                              f"@n.xcell_{device}.{finger}.nsg13_lv_nmos[{quantity}]")
                probes.append(f"print op_{device}_{finger}_{quantity}")
    body = []
    for line in lines[1:]:
        body.append(line)
        if line == "op":
            body += probes
    includes = [f'.include "{EXTRACTED / cell}.spice"' for cell in CELLS.values()]
    return "\n".join([lines[0], *includes, ".temp 27", *body]) + "\n"


class Extracted(Run):
    def total(self, device, quantity):
        return sum(ft.figure(self.text, f"op_{device}_{finger}_{quantity}") for finger in fingers(CELLS[device]))

    def cgg(self, device):
        return sum(self.total(device, name) for name in ("cgg", "cgsol", "cgdol"))

    def cdg(self, device):
        return self.total(device, "cdg") + self.total(device, "cgdol")

    def cell_ft(self, device):
        return ft.figure(self.text, f"ft_rfnmos_{device}_ghz") * 1e9

    def predicted(self, device, wiring=True):
        c_gate, c_drain = gate_wiring(CELLS[device]) if wiring else (0.0, 0.0)
        return ft.ft_with_feedthrough(self.total(device, "gm"), self.cgg(device) + c_gate,
                                      self.cdg(device) + c_drain)


@pytest.fixture(scope="module")
def extracted(tmp_path_factory):
    for cell in CELLS.values():
        assert (EXTRACTED / f"{cell}.spice").is_file(), f"{cell} is not extracted: run make pex"
    run = run_deck(tmp_path_factory.mktemp("prim_rf_rc"), extracted_deck())
    return Extracted(run.text, run.folder)


@pytest.mark.parametrize("device", DEVICES)
def test_extracted_cell_is_an_rc_netlist(device):
    assert len(wire_resistors(CELLS[device])) >= 10
    assert len(fingers(CELLS[device])) == int(device.split("nf")[1])


@pytest.mark.parametrize("device", DEVICES)
def test_extracted_crossing_within_3_percent_of_fingers_and_wiring(extracted, device):
    measured, expected = extracted.cell_ft(device), extracted.predicted(device)
    assert ft.agrees(measured, expected, 0.03), (measured, expected)


@pytest.mark.parametrize("device", DEVICES)
def test_extracted_wiring_left_out_fails(extracted, device):
    measured = extracted.cell_ft(device)
    assert not ft.agrees(measured, extracted.predicted(device, wiring=False), 0.03)


def test_extracted_factor_of_two_fails(extracted):
    device = "w2_nf8"
    c_gate, c_drain = gate_wiring(CELLS[device])
    gm, cgg, cdg = extracted.total(device, "gm"), extracted.cgg(device) + c_gate, extracted.cdg(device) + c_drain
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

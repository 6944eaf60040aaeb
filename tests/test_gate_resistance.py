# ============================================================================
# test_gate_resistance.py rg_ohm of the RF cells against an RC ladder
# ============================================================================

import importlib.util
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT  = Path(__file__).resolve().parents[1]
TOOL  = ROOT / "tools" / "gate_resistance.py"
CASES = ROOT / "tests" / "cases" / "gate_dicts"
sys.path.insert(0, str(ROOT / "tools"))

import gate_resistance as gate  # noqa: E402

CELLS = ("rfnmos_w2_nf8", "rfnmos_w5_nf20", "rfnmos_w5_nf60", "rfnmos_iso_w5_nf60")


@pytest.fixture(scope="module")
def figures(tmp_path_factory):
    work = tmp_path_factory.mktemp("gate")
    return {cell: gate.cell_figures(cell, work) for cell in CELLS}


def kit_copy(folder, old, new):
    """kit/ copied into folder with old replaced by new once in rfgate.tcl."""
    kit = folder / "kit"
    shutil.copytree(ROOT / "kit", kit)
    source = kit / "rfgate.tcl"
    text = source.read_text()
    assert text.count(old) == 1, f"'{old}' is in rfgate.tcl {text.count(old)} times"
    source.write_text(text.replace(old, new))
    return kit


def copy_figure(kit, cell):
    return gate.kit_network(ROOT / "cells" / f"{cell}.tcl", kit)["rg_ohm"]


# ----------------------------------------------------------------------------
# Ladder against the calculation
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("cell", CELLS)
def test_ladder_within_15_percent_of_rg_ohm(figures, cell):
    row = figures[cell]
    assert gate.agrees(row["ladder_ohm"], row["rg_ohm"], 0.15), (row["ladder_ohm"], row["rg_ohm"])


# omega R C of the finger is about 0.02 at 2.45 GHz, so the ladder's real
# part hardly depends on the capacitance.
@pytest.mark.parametrize("cell", CELLS)
def test_ladder_input_is_capacitive(figures, cell):
    row = figures[cell]
    assert -row["ladder_x_ohm"] > 20 * row["ladder_ohm"]


@pytest.mark.parametrize("measured, inside", [(1.149, True), (1.151, False), (0.851, True), (0.849, False)])
def test_band_edges(measured, inside):
    assert gate.agrees(measured, 1.0) is inside


def test_band_needs_a_positive_reference():
    with pytest.raises(gate.GateError, match="can't compare"):
        gate.agrees(1.0, 0.0)


@pytest.mark.parametrize("cell", CELLS)
def test_one_end_copy_falls_outside(figures, cell, tmp_path):
    kit = kit_copy(tmp_path, "return [expr {1.0 / 12}]", "return [expr {1.0 / 3}]")
    assert not gate.agrees(figures[cell]["ladder_ohm"], copy_figure(kit, cell), 0.15)


@pytest.mark.parametrize("cell", CELLS)
def test_doubled_poly_copy_falls_outside(figures, cell, tmp_path):
    kit = kit_copy(tmp_path, "variable poly_sheet     7.0", "variable poly_sheet     14.0")
    assert not gate.agrees(figures[cell]["ladder_ohm"], copy_figure(kit, cell), 0.15)


def test_unchanged_copy_stays_inside(figures, tmp_path):
    kit = kit_copy(tmp_path, "variable poly_sheet     7.0", "variable poly_sheet     7.0")
    assert copy_figure(kit, "rfnmos_w5_nf60") == figures["rfnmos_w5_nf60"]["rg_ohm"]


# ----------------------------------------------------------------------------
# Ladder writer on a bare finger
# ----------------------------------------------------------------------------
# One finger of 120 ohm fed at both ends, with every other piece at 1 mohm,
# reads a twelfth, 10 ohm, less 1% for ten segments. Pieces far below 1 mohm
# make the AC solution lose digits against the 8 kohm of the capacitance.

def bare_finger():
    tiny = {"length": 1.0, "width": 1.0, "sheet": 1e-3, "ohm": 1e-3}
    network = {name: dict(tiny) for name in gate.PIECES}
    network["finger"] = {"length": 5.0, "width": 0.13, "sheet": 3.12, "ohm": 120.0}
    network["bus"]["taps"] = [0.5]
    return {"network": network, "fingers": 1, "feed": "test", "parts": {}, "rg_ohm": 10.0}


def test_bare_finger_ladder_is_a_twelfth(tmp_path):
    ohm, reactance, _ = gate.ladder_resistance(tmp_path, bare_finger(), 8.0)
    assert ohm == pytest.approx(10.0, rel=0.015)


# With the end nodes left without capacitance, ten segments read about 20%
# high, as the review found.
def test_inner_nodes_only_reads_high(tmp_path):
    text = TOOL.read_text()
    old = "weight = 0.5 if k in (0, segments) else 1.0"
    assert text.count(old) == 1
    copy = tmp_path / "gate_inner.py"
    copy.write_text(text.replace(old, "weight = 0.0 if k in (0, segments) else 1.0"))
    spec = importlib.util.spec_from_file_location("gate_inner", copy)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    ohm, _, _ = module.ladder_resistance(tmp_path / "run", bare_finger(), 8.0)
    assert ohm > 1.15 * 10.0


def test_fewer_than_ten_segments_refused():
    with pytest.raises(gate.GateError, match="fewer than 10"):
        gate.ladder_deck(bare_finger(), 8.0, 9)


# ----------------------------------------------------------------------------
# Kit model figure
# ----------------------------------------------------------------------------
# rfmode=1 also changes the channel term, so Re(Zin) less the rfmode=0 one
# stays within 15% of the model's own rg over the fingers, not closer.

def test_model_figure_near_operating_point_rg(figures):
    row = figures["rfnmos_w5_nf60"]
    assert gate.agrees(row["model_ohm"], row["rg_op"] / 60, 0.15), (row["model_ohm"], row["rg_op"])



# ----------------------------------------------------------------------------
# Missing and garbled input
# ----------------------------------------------------------------------------

def test_missing_dict(tmp_path):
    with pytest.raises(gate.GateError, match="no dict"):
        gate.kit_network(tmp_path / "none.tcl")


def test_garbled_dict():
    with pytest.raises(gate.GateError, match="is not a dict with a generator key"):
        gate.kit_network(CASES / "garbled.tcl")


def test_dict_past_its_limit_fails_with_the_check():
    with pytest.raises(gate.GateError, match=r"jasrf::rfnmos: key gate_bus is 2.005, out of range"):
        gate.kit_network(CASES / "wide_bus.tcl")


def test_other_generator():
    with pytest.raises(gate.GateError, match="names generator rppd, not rfnmos"):
        gate.kit_network(CASES / "other_generator.tcl")


# The w2_nf8 network printed again as the driver prints it
@pytest.fixture(scope="module")
def printed_network():
    lines = []
    result = gate.kit_network(ROOT / "cells" / "rfnmos_w2_nf8.tcl")
    net = result["network"]
    lines += [f"fingers {result['fingers']}", f"feed {result['feed']}"]
    for name, fields in net.items():
        for field, value in fields.items():
            text = " ".join(map(str, value)) if isinstance(value, list) else str(value)
            lines.append(f"{name} {field} {text}")
    lines += [f"part {name} {ohm}" for name, ohm in result["parts"].items()]
    lines.append(f"rg_ohm {result['rg_ohm']}")
    return lines


def test_reprinted_network_parses(printed_network):
    assert gate.parse_network("\n".join(printed_network))["rg_ohm"] == pytest.approx(3.2327, abs=1e-3)


def test_unparsed_kit_line(printed_network):
    with pytest.raises(gate.GateError, match="unparsed line 'ladder 3'"):
        gate.parse_network("\n".join(printed_network + ["ladder 3"]))


def test_network_without_bus(printed_network):
    lines = [line for line in printed_network if not line.startswith("bus ")]
    with pytest.raises(gate.GateError, match="lacks bus"):
        gate.parse_network("\n".join(lines))


def test_garbled_number_in_network(printed_network):
    lines = [line.replace("rg_ohm 3", "rg_ohm x3") for line in printed_network]
    with pytest.raises(gate.GateError, match="'x3.*' is not a number"):
        gate.parse_network("\n".join(lines))


def test_taps_out_of_order(printed_network):
    lines = [line.replace("bus taps 0.855 1.365", "bus taps 1.365 0.855") for line in printed_network]
    assert lines != printed_network
    with pytest.raises(gate.GateError, match="not increasing"):
        gate.parse_network("\n".join(lines))


@pytest.mark.parametrize("text, message", [
    ("", "printed 0 times"),
    ("rin = 1.5\nrin = 1.6\n", "printed 2 times"),
    ("rin = nan\n", "not a number"),
    ("rin = \n", "not a number"),
])
def test_garbled_ngspice_output(text, message):
    with pytest.raises(gate.GateError, match=message):
        gate.printed(text, "rin")


def test_command_line_error_is_one_line(tmp_path):
    done = subprocess.run([sys.executable, str(TOOL), "--work", str(tmp_path), "rfnmos_none"],
                          cwd=ROOT, capture_output=True, text=True, timeout=60)
    assert done.returncode == 1
    assert len(done.stderr.strip().splitlines()) == 1
    assert "no dict" in done.stderr

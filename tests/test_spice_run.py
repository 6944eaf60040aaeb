# ============================================================================
# test_spice_run.py       tests of the shared ngspice runner
# ============================================================================

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tools"))

import spice_run  # noqa: E402

DIVIDER = """divider
V1 a 0 1
R1 a b 1k
R2 b 0 3k
.control
op
print v(b)
.endc
.end
"""


def test_divider(tmp_path):
    stdout, cpu = spice_run.run(tmp_path, DIVIDER)
    assert "v(b) = 7.500000e-01" in stdout
    assert cpu >= 0
    assert (tmp_path / "run.log").is_file()
    assert "set num_threads=1" in (tmp_path / ".spiceinit").read_text()


def test_error_line_fails(tmp_path):
    with pytest.raises(spice_run.SpiceError, match="error"):
        spice_run.run(tmp_path, DIVIDER.replace("R2 b 0 3k", "R2 b 0 3k\nX1 a b nosuchcell"))


def test_missing_start_up_file(tmp_path, monkeypatch):
    monkeypatch.setattr(spice_run, "KIT", tmp_path / "nokit")
    with pytest.raises(spice_run.SpiceError, match="no kit start-up file"):
        spice_run.run(tmp_path / "run", DIVIDER)


def test_missing_ngspice(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(spice_run.SpiceError, match="not on the path"):
        spice_run.run(tmp_path / "run", DIVIDER)


# ----------------------------------------------------------------------------
# flatten
# ----------------------------------------------------------------------------
# The case holds a one-element cell, a follower whose elements begin with
# the instance's name, and a cell of two units with a net of its own.

BLOCK = Path(__file__).resolve().parent / "cases" / "flat_block.spice"


def top_lines(text):
    lines = text.splitlines()
    start = lines.index(".subckt top IN OUT VDD VSS")
    return lines[start + 1:lines.index(".ends", start)]


def test_flatten_names_and_nets():
    flat = spice_run.flatten(BLOCK.read_text(), "top")
    assert top_lines(flat) == [
        "XR IN G VSS rppd w=4.0u l=0.985u m=1 b=0",
        "XM[1] VDD G OUT OUT sg13_lv_nmos w=5u l=0.13u ng=1 m=1",
        "XM[0] VDD G OUT OUT sg13_lv_nmos w=5u l=0.13u ng=1 m=1",
        "XC_XC1[1] VDD XC_MID cap_cmim w=15u l=15u m=1",
        "XC_XC1[0] XC_MID VSS cap_cmim w=15u l=15u m=1",
    ]
    # the cells written out are dropped
    assert ".subckt res_cell" not in flat and ".subckt cap_cell" not in flat


def test_flatten_keeps_a_flat_netlist():
    text = ".subckt top A B\nR1 A B 1k\n.ends\n"
    assert spice_run.flatten(text, "top") == text


def test_flatten_pin_count_fails():
    text = BLOCK.read_text().replace("XC VDD VSS cap_cell", "XC VDD cap_cell")
    with pytest.raises(spice_run.SpiceError, match="gives 1 nets to cap_cell, which has 2 pins"):
        spice_run.flatten(text, "top")


def test_flatten_missing_top_fails():
    with pytest.raises(spice_run.SpiceError, match="no subcircuit pa"):
        spice_run.flatten(BLOCK.read_text())


def test_flatten_truncated_fails():
    text = BLOCK.read_text().rsplit(".ends", 1)[0]
    with pytest.raises(spice_run.SpiceError, match="has no .ends"):
        spice_run.flatten(text, "top")


def test_flatten_nested_cell_fails():
    text = BLOCK.read_text().replace("XR1 PLUS MINUS VSS rppd", "XR1 PLUS MINUS VSS cap_cell")
    with pytest.raises(spice_run.SpiceError):
        spice_run.flatten(text, "top")


def test_flatten_garbled_line_fails():
    text = BLOCK.read_text().replace("XR IN G VSS res_cell", "XR res_cell")
    with pytest.raises(spice_run.SpiceError, match="unparsed element line"):
        spice_run.flatten(text, "top")

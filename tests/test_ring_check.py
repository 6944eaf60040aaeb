# ------------------------------------------------------------------------
# test_ring_check.py    tests of the substrate-tie ring check
# ------------------------------------------------------------------------

import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT    = Path(__file__).resolve().parent.parent
TOOL    = ROOT / "tools" / "ring_check.py"
CASES   = ROOT / "tests" / "cases"
FIGURE  = re.compile(r"^\s*\S+\s*=\s*[-+0-9.eE]+\s*$")


def run(*arguments):
    result = subprocess.run([sys.executable, str(TOOL), *map(str, arguments)],
                            capture_output=True, text=True, timeout=60)
    return result.returncode, result.stdout, result.stderr


def figures(stdout):
    return [line for line in stdout.splitlines() if FIGURE.match(line)]


def assert_refused(code, stdout, stderr):
    assert code != 0
    assert "closed" not in stdout
    assert len(stderr.strip().splitlines()) == 1


@pytest.fixture(scope="session")
def gds(tmp_path_factory):
    folder = tmp_path_factory.mktemp("ring_cases")
    subprocess.run([sys.executable, str(CASES / "ring_cases.py"), str(folder)], check=True, timeout=60)
    return folder


# ------------------------------------------------------------------------
# Single cell
# ------------------------------------------------------------------------

@pytest.mark.parametrize("name, closed, reason", [
    ("closed_ring",          1, None),
    ("diffusion_gap",        0, "diffusion loop broken near (3.360, 0.000)-(3.365, 0.600) um"),
    ("metal_gap",            0, "Metal1 loop broken near (3.360, 0.100)-(3.365, 0.500) um"),
    ("gate_at_ring",         1, None),
    ("gate_past_ring",       0, "gate at (2.920, 5.400)-(3.050, 5.405) um lies in no closed ring"),
    ("two_rings",            1, None),
    ("two_rings_left_open",  0, "diffusion loop broken near (3.360, 0.000)"),
    ("two_rings_right_open", 0, "diffusion loop broken near (10.360, 0.000)"),
    ("nested_rings",         1, None),
    ("isolated",             1, None),
    ("isolated_outer_open",  0, "diffusion loop broken near (8.040, 0.000)-(8.045, 0.600) um"),
    ("passives_inside",      1, None),
    ("resistor_outside",     0, "resistor at (10.005, 2.000)"),
    ("mim_outside",          0, "MIM at (10.005, 2.000)-(12.005, 4.000) um"),
    ("arrayed_ring",         1, None),
    ("arrayed_ring_short",   0, "diffusion loop broken near (6.360, 5.640)-(6.960, 6.360) um"),
    ("no_contacts",          0, "has no contact"),
    ("corner_contact",       0, "diffusion loop broken near (5.400, 0.600)-(5.400, 0.600) um"),
    ("metal_corner_contact", 0, "Metal1 loop broken near (5.500, 0.500)-(5.500, 0.500) um"),
    ("ntap_ring",            0, "no contacted ptap ring found"),
])
def test_verdict(gds, name, closed, reason):
    code, stdout, stderr = run(gds / f"{name}.gds", name)
    assert code == 0, stderr
    assert figures(stdout) == [f"closed = {closed}"]
    if reason:
        assert reason in stdout
    else:
        assert "open:" not in stdout


def test_body_ring_is_no_substrate_tie(gds):
    """With the substrate ring open, the closed body ring over nBuLay does not hold the gate."""
    code, stdout, stderr = run(gds / "isolated_outer_open.gds", "isolated_outer_open")
    assert code == 0, stderr
    assert "gate at (7.420, 7.000)-(7.550, 9.000) um lies in no closed ring" in stdout


@pytest.mark.parametrize("path, cell", [
    ("missing.gds", "closed_ring"),
    (CASES / "garbled.gds", "garbled"),
    ("truncated.gds", "closed_ring"),
    ("closed_ring.gds", "nocell"),
])
def test_refused(gds, path, cell):
    assert_refused(*run(gds / path, cell))


def test_usage():
    assert_refused(*run("--netlist"))


# ------------------------------------------------------------------------
# Bench mode
# ------------------------------------------------------------------------

def netlist(folder, *names):
    path = folder / "cells.spice"
    path.write_text("* extracted\n" + "".join(f".subckt {name} D G S VSS\n.ends\n" for name in names))
    return path


@pytest.mark.parametrize("names, values", [
    (("closed_ring", "diffusion_gap"), ["closed = 1", "closed = 0"]),
    (("diffusion_gap", "closed_ring"), ["closed = 0", "closed = 1"]),
])
def test_bench(gds, tmp_path, names, values):
    code, stdout, stderr = run("--netlist", netlist(tmp_path, *names), "--gds-dir", gds)
    assert code == 0, stderr
    assert figures(stdout) == values
    cells = [line for line in stdout.splitlines() if line.startswith("cell: ")]
    assert cells == [f"cell: {name}" for name in names]


def test_bench_refused(gds, tmp_path):
    assert_refused(*run("--netlist", tmp_path / "missing.spice", "--gds-dir", gds))
    assert_refused(*run("--netlist", netlist(tmp_path), "--gds-dir", gds))
    assert_refused(*run("--netlist", netlist(tmp_path, "closed_ring", "nocell"), "--gds-dir", gds))

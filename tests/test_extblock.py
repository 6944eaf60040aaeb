# ------------------------------------------------------------------------
# test_extblock.py    tests of tools/extblock.py and of the built rppd cells
# ------------------------------------------------------------------------

import shutil
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

ROOT  = Path(__file__).resolve().parent.parent
TOOL  = ROOT / "tools" / "extblock.py"
CASES = ROOT / "tests" / "cases"
RES_CELLS = ("rppd_500", "rppd_2k0", "rppd_10k", "rppd_20k")

ENCLOSURE = 180   # nm, Rppd.d


def run(*arguments):
    done = subprocess.run([sys.executable, str(TOOL), *map(str, arguments)],
                          capture_output=True, text=True, timeout=60)
    return done.returncode, done.stdout, done.stderr


@pytest.fixture()
def gds(tmp_path):
    subprocess.run([sys.executable, str(CASES / "extblock_cases.py"), str(tmp_path)], check=True, timeout=60)
    return tmp_path


def layers(path, name=None):
    layout = db.Layout()
    layout.read(str(path))
    cell = layout.cell(name) if name else layout.top_cell()
    get = lambda number: db.Region(cell.begin_shapes_rec(layout.layer(number, 0))).merged()
    return {"poly": get(5), "body": get(128), "block": get(111)}, layout.dbu


def shortfall(shapes):
    """Resistor poly that lacks 0.18 um of EXTBlock around it."""
    resistor = (shapes["poly"] + shapes["body"]).merged().interacting(shapes["body"])
    return resistor.sized(ENCLOSURE) - shapes["block"]


# ------------------------------------------------------------------------
# Cases
# ------------------------------------------------------------------------

@pytest.mark.parametrize("name, count", [("resistor", 1), ("close_pair", 1), ("hierarchy", 2)])
def test_encloses_resistors(gds, name, count):
    code, stdout, stderr = run(gds / f"{name}.gds", name)
    assert code == 0, stderr
    shapes, _ = layers(gds / f"{name}.gds", name)
    assert shortfall(shapes).is_empty()
    assert shapes["block"].count() == count


def test_leaves_the_gate_out(gds):
    run(gds / "resistor.gds", "resistor")
    shapes, _ = layers(gds / "resistor.gds", "resistor")
    gate = shapes["poly"] - shapes["poly"].interacting(shapes["body"])
    assert not gate.is_empty()
    assert (gate & shapes["block"]).is_empty()
    assert shapes["block"].bbox() == db.Box(-180, -610, 1180, 5610)


def test_runs_twice_alike(gds):
    run(gds / "resistor.gds", "resistor")
    first, _ = layers(gds / "resistor.gds", "resistor")
    run(gds / "resistor.gds", "resistor")
    second, _ = layers(gds / "resistor.gds", "resistor")
    assert (first["block"] ^ second["block"]).is_empty()


def test_no_resistor_no_change(gds):
    before = (gds / "plain.gds").read_bytes()
    code, stdout, stderr = run(gds / "plain.gds", "plain")
    assert code == 0 and "0 EXTBlock shapes" in stdout
    assert (gds / "plain.gds").read_bytes() == before


@pytest.mark.parametrize("arguments", [
    ("missing.gds", "resistor"),
    (CASES / "garbled.gds",),
    ("resistor.gds", "nocell"),
    ("two_tops.gds",),
    (),
    ("-h",),
])
def test_refused(gds, arguments):
    copy = [gds / word if str(word).endswith(".gds") and not Path(word).is_absolute() else word
            for word in arguments]
    code, stdout, stderr = run(*copy)
    assert code == 2
    assert len(stderr.strip().splitlines()) == 1


def test_truncated_refused(gds):
    data = (gds / "resistor.gds").read_bytes()
    (gds / "truncated.gds").write_bytes(data[: len(data) // 2])
    code, stdout, stderr = run(gds / "truncated.gds", "resistor")
    assert code == 2 and "cannot read" in stderr


# ------------------------------------------------------------------------
# Built cells
# ------------------------------------------------------------------------

@pytest.mark.parametrize("cell", RES_CELLS)
def test_built_rppd_has_extblock(cell):
    shapes, _ = layers(ROOT / "build/gds" / f"{cell}.gds", cell)
    assert not shapes["body"].is_empty()
    assert shortfall(shapes).is_empty()

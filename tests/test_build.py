# ============================================================================
# test_build.py           built views: GDS size, bad dicts, arrayed devices
# ============================================================================

import os
import pathlib
import re
import shutil
import subprocess

import pytest

from spice import wire_resistors

ROOT = pathlib.Path(__file__).resolve().parents[1]
CELLS = sorted(path.stem for path in (ROOT / "cells").glob("*.tcl"))
LIMIT_BYTES = 50 * 1024
MAGICRC = pathlib.Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc"


# ----------------------------------------------------------------------------
# GDS size
# ----------------------------------------------------------------------------

def gds_sizes(folder, cells):
    """Size of each cell's GDS; a missing file is an error, not a pass."""
    sizes = {}
    for cell in cells:
        path = folder / f"{cell}.gds"
        if not path.is_file():
            raise FileNotFoundError(f"{path} was not built")
        sizes[cell] = path.stat().st_size
    return sizes


def test_cells_are_configured():
    """Every cell file is signed off in the primitives configuration."""
    text = (ROOT / "signoff/primitives.toml").read_text()
    listed = re.search(r"^cells\s*=\s*\[(.*?)\]", text, re.MULTILINE | re.DOTALL)
    assert listed, "no cells list in signoff/primitives.toml"
    assert sorted(re.findall(r'"(\w+)"', listed[1])) == CELLS


@pytest.mark.parametrize("cell", CELLS)
def test_gds_under_50_kb(cell):
    size = gds_sizes(ROOT / "build/gds", [cell])[cell]
    assert size < LIMIT_BYTES, f"{cell}.gds is {size} bytes"


def test_gds_size_missing_file_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        gds_sizes(tmp_path, ["nocell"])


def test_gds_size_limit_is_50_kb(tmp_path):
    (tmp_path / "big.gds").write_bytes(b"\0" * LIMIT_BYTES)
    (tmp_path / "small.gds").write_bytes(b"\0" * (LIMIT_BYTES - 1))
    sizes = gds_sizes(tmp_path, ["big", "small"])
    assert sizes["big"] >= LIMIT_BYTES > sizes["small"]


# ----------------------------------------------------------------------------
# A bad dict stops the build with one line
# ----------------------------------------------------------------------------

def build_copy(tmp_path, cell, text):
    """Runs kit/build.tcl on a copy of the project's kit with one cell file."""
    shutil.copytree(ROOT / "kit", tmp_path / "kit")
    (tmp_path / "cells").mkdir()
    (tmp_path / "cells" / f"{cell}.tcl").write_text(text)
    return subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(MAGICRC), "kit/build.tcl", cell],
                          cwd=tmp_path, capture_output=True, text=True, timeout=120)


GOOD = (ROOT / "cells/rfnmos_w2_nf8.tcl").read_text()
RES  = (ROOT / "cells/rppd_10k.tcl").read_text()
CAP  = (ROOT / "cells/cmim_5p4_ring.tcl").read_text()
UNIT = (ROOT / "cells/units_4x8.tcl").read_text()


@pytest.mark.parametrize("text, change, key", [
    (GOOD, ("wf          2.0", "wf          -2.0"), "wf"),
    (GOOD, ("nf          8", "nf          0"), "nf"),
    (GOOD, ("l           0.13", "l           0.132"), "l"),
    (GOOD, ("ring_gap    1.0", "ring_gap    1.0\nring_space  1.0"), "ring_space"),
    (GOOD, ("bar         1.0\n", ""), "bar"),
    (RES,  ("w           1.0", "w           0.4"), "w"),
    (RES,  ("segments    2", "segments    two"), "segments"),
    (RES,  ("ps          0.18\n", ""), "ps"),
    (RES,  ("l           18.69", "l           18.69\nb           1"), "b"),
    (CAP,  ("unit_w      15.0", "unit_w      75.0"), "unit_w"),
    (CAP,  ("nx          4", "nx          4.5"), "nx"),
    (CAP,  ("ring        1", "ring        yes"), "ring"),
    (UNIT, ("53545354 45251545", "53545354 45251555"), "order"),
    (UNIT, ("rows        4", "rows        9"), "rows"),
])
def test_bad_dict_one_line(tmp_path, text, change, key):
    assert change[0] in text
    done = build_copy(tmp_path, "bad_cell", text.replace(*change))
    lines = [line for line in done.stderr.splitlines() if line.strip()]
    assert done.returncode != 0
    assert len(lines) == 1, done.stderr
    assert re.search(rf"\bkey {key}\b", lines[0]), lines[0]
    assert not (tmp_path / "build/gds/bad_cell.gds").exists()


def test_good_dict_builds(tmp_path):
    done = build_copy(tmp_path, "good_cell", GOOD)
    assert done.returncode == 0, done.stderr
    assert (tmp_path / "build/gds/good_cell.gds").stat().st_size > 0


# ----------------------------------------------------------------------------
# Arrayed finger pairs are one device to LVS
# ----------------------------------------------------------------------------
# The PA follower is drawn as 30 arrayed finger pairs. Magic extracts 60
# fingers of 5 um, and its schematic holds one device of 300 um, so that the
# sign-off LVS passes only where the parallel fingers merge.

def devices(path):
    found = []
    for line in path.read_text().splitlines():
        if re.match(r"(?i)^x\S*\s", line) and "sg13_lv_nmos" in line:
            width = re.search(r"\bw=([\d.]+)u", line)
            found.append(float(width[1]))
    return found


def test_follower_fingers_extracted():
    extracted = ROOT / "build/extracted/rfnmos_w5_nf60.spice"
    widths = devices(extracted)
    assert len(widths) == 60 and set(widths) == {5.0}
    assert devices(ROOT / "build/netlist/rfnmos_w5_nf60.spice") == [300.0]


# ----------------------------------------------------------------------------
# Extracted netlists hold wire resistance
# ----------------------------------------------------------------------------
# signoff/primitives.toml sets parasitics = "rc" for every cell, so Magic splits
# each net into pieces (NET__*) joined by resistors. A net that lost its
# resistors, because the setting lapsed or the extraction dropped them, shows
# as a port with no resistor on it; spice.wire_resistors counts them.

CASES = ROOT / "tests/cases/extracted"
RF_CELLS = ["rfnmos_w2_nf8", "rfnmos_w5_nf20", "rfnmos_w5_nf60", "rfnmos_iso_w5_nf60"]


def unresisted(path, cell, ports):
    """The ports of the list that carry no resistor."""
    counts = wire_resistors(path, cell)
    return [port for port in ports if counts.get(port, 0) == 0]


# The four RF cells, the follower among them, carry resistors on drain, gate
# and source, the nets whose wiring sets fT.
@pytest.mark.parametrize("cell", RF_CELLS)
def test_rf_cell_extracted_with_wire_resistance(cell):
    assert unresisted(ROOT / f"build/extracted/{cell}.spice", cell, ["D", "G", "S"]) == []


def test_follower_holds_resistors_on_every_finger():
    counts = wire_resistors(ROOT / "build/extracted/rfnmos_w5_nf60.spice", "rfnmos_w5_nf60")
    assert counts["D"] >= 60 and counts["S"] >= 60, counts


@pytest.mark.parametrize("cell", CELLS)
def test_every_cell_extracted_with_wire_resistance(cell):
    counts = wire_resistors(ROOT / f"build/extracted/{cell}.spice", cell)
    assert sum(counts.values()) > 0, counts


def test_rc_case_passes():
    assert unresisted(CASES / "rc.spice", "case_rc", ["D", "G", "S"]) == []


def test_capacitance_only_case_fails():
    assert unresisted(CASES / "c.spice", "case_rc", ["D", "G", "S"]) == ["D", "G", "S"]
    assert sum(wire_resistors(CASES / "c.spice", "case_rc").values()) == 0


def test_gate_without_resistor_fails():
    assert unresisted(CASES / "no_gate_r.spice", "case_rc", ["D", "G", "S"]) == ["G"]


@pytest.mark.parametrize("name, cell", [
    ("garbled.spice", "case_rc"), ("garbled.spice", "case_value"), ("rc.spice", "nocell"), ("rc.spice", "case"),
])
def test_garbled_or_missing_netlist_raises(name, cell):
    with pytest.raises(ValueError):
        wire_resistors(CASES / name, cell)


def test_missing_netlist_raises(tmp_path):
    with pytest.raises(FileNotFoundError):
        wire_resistors(tmp_path / "absent.spice", "case_rc")


def test_netlist_without_ends_raises(tmp_path):
    text = (CASES / "rc.spice").read_text().replace(".ends case_rc\n", "")
    (tmp_path / "cut.spice").write_text(text)
    with pytest.raises(ValueError):
        wire_resistors(tmp_path / "cut.spice", "case_rc")


# ----------------------------------------------------------------------------
# PA block and the cut tiles
# ----------------------------------------------------------------------------
# The block's GDS holds every subcell, and stays under the same limit.

def test_pa_gds_under_50_kb():
    size = gds_sizes(ROOT / "build/gds", ["pa"])["pa"]
    assert size < LIMIT_BYTES, f"pa.gds is {size} bytes"


def flat_count(gds, cell, layer):
    import klayout.db as klayout
    layout = klayout.Layout()
    layout.read(str(gds))
    region = klayout.Region(layout.cell(cell).begin_shapes_rec(layout.layer(*layer)))
    return region.merged().count()


# Hand count, as in tests/kit.test: 12 by 12 TopVia1 (129/0) on each of the
# 81 units of C_b, and 11 contacts (6/0) on each of the two 4 um heads of the
# stopper, drawn as arrayed tiles, with 5 more in its tap strip (one a ring
# tile of 0.36 um over its 1.845 um).

def test_tiled_cuts_in_the_gds():
    assert flat_count(ROOT / "build/gds/cmim_27p5.gds", "cmim_27p5", (129, 0)) == 81 * 144
    assert flat_count(ROOT / "build/gds/rppd_81.gds", "rppd_81", (6, 0)) == 2 * 11 + 5

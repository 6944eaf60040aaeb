# ============================================================================
# test_passives.py        drawn R and C of the passives, prim_res and prim_cap
# ============================================================================

import math
import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
TOOL = ROOT / "tools" / "passives.py"
sys.path.insert(0, str(ROOT / "tools"))

import passives  # noqa: E402
import spice  # noqa: E402
from spice import MODELS  # noqa: E402

RES_CELLS = ("rppd_500", "rppd_2k0", "rppd_10k", "rppd_20k")
CAP_CELLS = ("cmim_1p0", "cmim_5p4_ring", "cmim_27p5")


def post(kind, log, cwd=ROOT, tool=TOOL):
    done = subprocess.run([sys.executable, str(tool), kind, str(log)], cwd=cwd,
                          capture_output=True, text=True, timeout=60)
    return done.returncode, done.stdout, done.stderr


def figure(text, name):
    values = re.findall(rf"^{name}\s*=\s*(\S+)$", text, re.MULTILINE)
    assert len(values) == 1, f"{name} printed {len(values)} times"
    return float(values[0])


# ----------------------------------------------------------------------------
# Hand calculations
# ----------------------------------------------------------------------------
# Worked here from the kit's typical values: rppd 260 ohm per square on
# w + 12 nm, 35e-6 ohm m / w a head, a bend 2 / 1.85 (w + 6 nm) + ps long;
# cap_cmim 1.5 fF/um2 and 0.04 fF/um of edge.

# rppd_10k: w 1 um, l 18.69 um, one bend, ps 0.18 um
R_10K = 2 * 35e-6 / 1e-6 + 260.0 * (2 * 18.69 + 2 / 1.85 * 1.006 + 0.18) / 1.012
# rppd_500: w 1 um, l 1.675 um, straight, so the heads are 14% of it
R_500 = 2 * 35e-6 / 1e-6 + 260.0 * 1.675 / 1.012
# cmim_5p4_ring: 16 units of 15 by 15 um
C_5P4 = 16 * (1.5e-15 * 15 * 15 + 40e-18 * 4 * 15)
# one unit of 2 by 2 um, where the edge is 5% of C
C_2UM = 1.5e-15 * 4 + 40e-18 * 8


def test_hand_values():
    assert R_10K == pytest.approx(9999.22, abs=0.01)
    assert R_500 == pytest.approx(500.34, abs=0.01)
    assert C_5P4 == pytest.approx(5.4384e-12, rel=1e-6, abs=0)


def bench_drawn(tmp_path, kind, cell, value, tool=TOOL):
    """The drawn value that the bench's post step prints for a built cell."""
    log = tmp_path / "run.log"
    prefix = "r_ohm_" if kind == "res" else "c_pf_"
    log.write_text(f"{prefix}{cell} = {value}\n")
    code, stdout, stderr = post(kind, log, tool=tool)
    assert code == 0, stderr
    if kind == "res":
        return figure(stdout, f"r_drawn_ohm_{cell}")
    return figure(stdout, f"c_drawn_pf_{cell}") * 1e-12


@pytest.mark.parametrize("kind, cell, hand", [
    ("res", "rppd_10k", R_10K),
    ("res", "rppd_500", R_500),
    ("cap", "cmim_5p4_ring", C_5P4),
])
def test_bench_drawn_matches_hand(tmp_path, kind, cell, hand):
    assert bench_drawn(tmp_path, kind, cell, 1.0) == pytest.approx(hand, rel=0.01, abs=0)


def test_small_unit_matches_hand():
    assert passives.c_drawn(2.0, 2.0, 1) == pytest.approx(C_2UM, rel=0.01, abs=0)


# A factor of 2 planted in a copy of the formula must fail the comparison.
@pytest.mark.parametrize("old, new, kind, cell, hand", [
    ("RSH_RPPD * leff", "2 * RSH_RPPD * leff", "res", "rppd_10k", R_10K),
    ("2 * RZSPEC_RPPD / w", "4 * RZSPEC_RPPD / w", "res", "rppd_500", R_500),
    ("CAREA * w_um * l_um", "2 * CAREA * w_um * l_um", "cap", "cmim_5p4_ring", C_5P4),
])
def test_planted_factor_of_two_fails(tmp_path, old, new, kind, cell, hand):
    text = TOOL.read_text()
    assert text.count(old) == 1
    copy = tmp_path / "passives.py"
    copy.write_text(text.replace(old, new))
    assert bench_drawn(tmp_path, kind, cell, 1.0, tool=copy) != pytest.approx(hand, rel=0.01, abs=0)


def test_planted_edge_factor_fails_on_small_unit(tmp_path):
    text = TOOL.read_text()
    old = "CPERI * 2 * (w_um + l_um)"
    assert text.count(old) == 1
    copy = tmp_path / "planted.py"
    copy.write_text(text.replace(old, "CPERI * 4 * (w_um + l_um)"))
    done = subprocess.run([sys.executable, "-c", f"import sys; sys.path.insert(0, {str(tmp_path)!r}); "
                           "import planted; print(planted.c_drawn(2.0, 2.0, 1))"],
                          capture_output=True, text=True, timeout=60)
    assert float(done.stdout) != pytest.approx(C_2UM, rel=0.01, abs=0)


# ----------------------------------------------------------------------------
# Second source: the kit's own devices in ngspice at tt, 27 C
# ----------------------------------------------------------------------------

DECK = """passives against bare kit devices
.lib {models}/cornerRES.lib res_typ
.lib {models}/cornerCAP.lib cap_typ
V1 a 0 0.1
X1 a 0 0 rppd w=1u l=10u b=0
V2 b 0 0.1
X2 b 0 0 rppd w=1u l=10u b=2 ps=0.18u
V3 c 0 0.1
X3 c 0 0 rppd w=0.5u l=3u b=1 ps=0.5u
V4 t 0 dc 0 ac 1
V5 u 0 0
X4 t u cap_cmim w=15u l=15u
.control
op
let straight = 0.1 / (-i(v1))
let bent = 0.1 / (-i(v2))
let narrow = 0.1 / (-i(v3))
print straight
print bent
print narrow
ac lin 1 10meg 10meg
let cap = imag(i(v5)) / (2 * pi * 10e6)
print cap
.endc
.end
"""


@pytest.fixture(scope="module")
def bare(tmp_path_factory):
    log = spice.ngspice(tmp_path_factory.mktemp("bare"), DECK.format(models=MODELS), "bare", timeout=120)
    return [figure(log, name) for name in ("straight", "bent", "narrow", "cap")]


def test_r_drawn_against_kit_model(bare):
    straight, bent, narrow, _ = bare
    assert passives.r_drawn(1.0, 10.0, 0, 0.18) == pytest.approx(straight, rel=1e-4)
    assert passives.r_drawn(1.0, 10.0, 2, 0.18) == pytest.approx(bent, rel=1e-4)
    assert passives.r_drawn(0.5, 3.0, 1, 0.5) == pytest.approx(narrow, rel=1e-4)


def test_c_drawn_against_kit_model(bare):
    assert passives.c_drawn(15.0, 15.0, 1) == pytest.approx(bare[3], rel=1e-4, abs=0)


# ----------------------------------------------------------------------------
# Error figure
# ----------------------------------------------------------------------------

def test_error_both_senses():
    assert passives.error_pct(115.01, 100.0) == pytest.approx(15.01)
    assert passives.error_pct(84.99, 100.0) == pytest.approx(15.01)
    assert passives.error_pct(114.99, 100.0) < 15 < passives.error_pct(115.01, 100.0)


@pytest.mark.parametrize("value", [0.0, -100.0, math.nan, math.inf])
def test_error_refuses_no_value(value):
    with pytest.raises(passives.PassiveError):
        passives.error_pct(value, 100.0)


def test_post_prints_every_cell(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("r_ohm_rppd_500 = 5.5e+02\nr_ohm_rppd_10k = 9.0e+03\n")
    code, stdout, stderr = post("res", log)
    assert code == 0, stderr
    errors = [float(value) for value in re.findall(r"^error_pct = (\S+)$", stdout, re.MULTILINE)]
    assert errors == pytest.approx([abs(550 / R_500 - 1) * 100, abs(9000 / R_10K - 1) * 100], rel=1e-3)


# ----------------------------------------------------------------------------
# Bad inputs fail with one line
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("text, words", [
    ("", "no r_ohm_CELL line"),
    ("r_ohm_rppd_500 = lots\n", "unreadable line"),
    ("r_ohm_rppd_500 = -5.0e+02\n", "not a positive number"),
    ("r_ohm_nocell = 5.0e+02\n", "no ports file"),
])
def test_post_refuses(tmp_path, text, words):
    log = tmp_path / "run.log"
    log.write_text(text)
    code, stdout, stderr = post("res", log)
    assert code != 0 and stdout == ""
    assert len(stderr.strip().splitlines()) == 1 and words in stderr


def test_post_refuses_missing_log(tmp_path):
    code, stdout, stderr = post("cap", tmp_path / "none.log")
    assert code != 0 and "no run log" in stderr


def test_post_refuses_a_cap_read_as_a_resistor(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("r_ohm_cmim_1p0 = 5.0e+02\n")
    code, stdout, stderr = post("res", log)
    assert code != 0 and "lacks b, ps" in stderr


@pytest.mark.parametrize("line, words", [
    ("drawn w 1.0 l 2.0 b 0\n", "lacks ps"),
    ("drawn w 1.0 l two b 0 ps 0.18\n", "not a number"),
    ("drawn w 1.0 l\n", "not key and value pairs"),
    ("port PLUS m1 0 0 1 1\n", "0 drawn lines"),
])
def test_drawn_line_refused(tmp_path, line, words):
    ports = tmp_path / "cell.ports"
    ports.write_text(line)
    with pytest.raises(passives.PassiveError, match=words):
        passives.drawn_value("res", passives.read_drawn(str(ports)), str(ports))


# ----------------------------------------------------------------------------
# Schematics agree with the drawn sizes
# ----------------------------------------------------------------------------

def spice_value(text):
    scale = {"u": 1.0, "n": 1e-3, "": 1e6}
    match = re.fullmatch(r"([-+0-9.eE]+)([un]?)", text)
    return float(match[1]) * scale[match[2]]


def devices(cell, model):
    lines = (ROOT / "build/netlist" / f"{cell}.spice").read_text().splitlines()
    found = []
    for line in lines:
        words = line.split()
        if words and words[0].lower().startswith("x") and model in words:
            found.append(dict(word.split("=", 1) for word in words if "=" in word))
    return found


@pytest.mark.parametrize("cell", RES_CELLS)
def test_resistor_schematic_is_drawn_size(cell):
    sizes = passives.read_drawn(str(ROOT / "build/mag" / cell / f"{cell}.ports"))
    found = devices(cell, "rppd")
    assert len(found) == 1
    assert spice_value(found[0]["w"]) == pytest.approx(sizes["w"], rel=1e-5)
    assert spice_value(found[0]["l"]) == pytest.approx(sizes["l"], rel=1e-5)
    assert int(found[0]["b"]) == sizes["b"]
    assert "ps" not in found[0] and sizes["ps"] == 0.18, "the kit symbol leaves ps at the model's 0.18 um"


@pytest.mark.parametrize("cell", CAP_CELLS)
def test_cap_schematic_is_drawn_size(cell):
    sizes = passives.read_drawn(str(ROOT / "build/mag" / cell / f"{cell}.ports"))
    found = devices(cell, "cap_cmim")
    assert len(found) == sizes["units"]
    for device in found:
        assert spice_value(device["w"]) == pytest.approx(sizes["w"], rel=1e-5)
        assert spice_value(device["l"]) == pytest.approx(sizes["l"], rel=1e-5)
        assert device.get("m", "1") == "1"

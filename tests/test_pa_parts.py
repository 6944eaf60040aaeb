# ============================================================================
# test_pa_parts.py        PA part figures against hand calculations
# ============================================================================

import subprocess
import sys
from pathlib import Path

import pytest

ROOT    = Path(__file__).resolve().parents[1]
TOOL    = ROOT / "tools" / "pa_parts.py"
NETLIST = ROOT / "build" / "netlist" / "pa.spice"
sys.path.insert(0, str(ROOT / "tests"))

import spice  # noqa: E402


def run(out, netlist=NETLIST):
    done = subprocess.run([sys.executable, str(TOOL), "--netlist", str(netlist), str(out)],
                          cwd=ROOT, capture_output=True, text=True, timeout=120)
    return done.returncode, done.stdout, done.stderr


@pytest.fixture(scope="module")
def figures(tmp_path_factory):
    if not NETLIST.is_file():
        subprocess.run(["make", "build/netlist/pa.spice"], cwd=ROOT, check=True)
    code, stdout, stderr = run(tmp_path_factory.mktemp("pa_parts"))
    assert code == 0, stderr
    return {name: float(value) for name, value in spice.printed(stdout).items()}


# ----------------------------------------------------------------------------
# Hand calculations
# ----------------------------------------------------------------------------
# rppd and cap_cmim with the kit's typical values of tests/test_passives.py:
# 260 ohm per square on w + 12 nm, 35e-6 ohm m / w a head, 1.5 fF/um2 and
# 0.04 fF/um of edge. The isolbox is the area and edge junction of the kit's
# dincaparea_mod (0.9672 fF/um2, vj 0.7312 V, mj 0.3436; 0.436 fF/um,
# php 0.7036 V, mjsw 0.3234) on (w - 2.1) (l - 2.1) um2 and 2 (w + l) - 11.4 um.

# RSTOP: w 4 um, l 1.335 um, straight, 104.015 ohm
R_STOP = 2 * 35e-6 / 4e-6 + 260.0 * 1.335 / 4.012
# CDS: 16.15 by 16.15 um, 393.82 fF
C_DS = 1.5e-15 * 16.15 ** 2 + 40e-18 * 4 * 16.15
# C_b: 81 units of 15 by 15 um, 27.53 pF
C_B = 81 * (1.5e-15 * 15 * 15 + 40e-18 * 4 * 15)
# isolbox 19.68 by 23.8 um at 1.2 V of reverse bias, 288.2 fF
C_ISO = (0.9672e-15 * (19.68 - 2.1) * (23.8 - 2.1) / (1 + 1.2 / 0.7312) ** 0.3436
         + 0.436e-15 * (2 * (19.68 + 23.8) - 11.4) / (1 + 1.2 / 0.7036) ** 0.3234)

# Nominal of pa_idle at tt_27 and code 16 that tests/test_pa_bias.py holds
IQ_NOMINAL = 2.70


@pytest.mark.parametrize("name, scale, hand", [
    ("r_ohm_rstop", 1.0, R_STOP),
    ("c_ff_cds", 1e-15, C_DS),
    ("c_pf_cb", 1e-12, C_B),
    ("c_ff_isolbox", 1e-15, C_ISO),
])
def test_against_hand(figures, name, scale, hand):
    assert figures[name] * scale == pytest.approx(hand, rel=0.01)


def test_cell_units(figures):
    assert figures["units_cb"] == 81


# The AC input of the follower and the model's own rg at the operating point
# are two readings of the same gate resistance. rfmode=1 adds a channel term
# of about 1.5%.
@pytest.mark.parametrize("mode", [0, 1])
def test_follower_input_is_rg(figures, mode):
    assert figures[f"rin_ohm_follower_rfmode{mode}"] == pytest.approx(
        figures[f"rg_ohm_follower_rfmode{mode}"], rel=0.05)


def test_follower_current(figures):
    assert figures["iq_ma_code16"] == pytest.approx(IQ_NOMINAL, abs=0.03)


# ----------------------------------------------------------------------------
# Bad inputs fail with one line
# ----------------------------------------------------------------------------

def copy(tmp_path, old, new):
    text = NETLIST.read_text()
    assert text.count(old) == 1, f"'{old}' is in the netlist {text.count(old)} times"
    path = tmp_path / "pa.spice"
    path.write_text(text.replace(old, new))
    return path


def fails(out, netlist, words):
    code, stdout, stderr = run(out, netlist)
    assert code == 1 and stdout == ""
    assert len(stderr.strip().splitlines()) == 1 and words in stderr, stderr


def test_missing_netlist(tmp_path):
    fails(tmp_path, tmp_path / "none.spice", "no ")


@pytest.mark.parametrize("old, words", [
    ("XRDS OUT DAMP_S VSS rppd w=4.0u l=0.795u m=1 b=0\n", "0 lines of part XRDS"),
    ("XCB VDD VSS cmim_27p5\n", "0 lines of part XCB"),
])
def test_missing_part(tmp_path, old, words):
    fails(tmp_path, copy(tmp_path, old, ""), words)


@pytest.mark.parametrize("old, new, words", [
    ("l=0.795u", "l=0.795x", "unparsed size '0.795x'"),
    ("w=5.36u l=5.36u", "w=5,36u l=5.36u", "unparsed size '5,36u'"),
    ("w=90u l=0.13u ng=18", "w=90u l=0.13u", "'XM1' lacks ng"),
    ("l=0.576u m=1 b=0", "l=0.576u m=1 b=0 ps=0.2u", "'XRDG' sets ps"),
    ("w=16.15u l=16.15u m=1", "w=16.15u l=16.15u m=2", "'XCDS' sets m=2"),
])
def test_garbled_size(tmp_path, old, new, words):
    fails(tmp_path, copy(tmp_path, old, new), words)


# pa_idle instantiates the whole subcircuit, so an unknown device there fails
# the ngspice run after the bare parts have run.
def test_failed_run(tmp_path):
    netlist = copy(tmp_path, "XCB VDD VSS cmim_27p5\n", "XCB VDD VSS cmim_27p5\nXBAD VDD VSS no_such_cell\n")
    fails(tmp_path, netlist, "pa_idle")

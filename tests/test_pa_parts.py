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

def rppd(w, l):
    """Straight rppd of w by l um, ohm."""
    return 2 * 35e-6 / (w * 1e-6) + 260.0 * l / (w + 0.012)


def cmim(w, l):
    """cap_cmim of w by l um, F."""
    return 1.5e-15 * w * l + 40e-18 * 2 * (w + l)


# RSTOP: w 4 um, l 0.985 um, 81.33 ohm
R_STOP = rppd(4.0, 0.985)
# RBIAS: w 1 um, l 56.2 um, 14508.7 ohm
R_BIAS = rppd(1.0, 56.2)
# RDG: w 1 um, l 0.515 um, 202.31 ohm
R_DG = rppd(1.0, 0.515)
# RDS: w 4 um, l 0.765 um, 67.08 ohm
R_DS = rppd(4.0, 0.765)
# CDG: 2.3 by 2.3 um, 8.303 fF
C_DG = cmim(2.3, 2.3)
# CDS: 15.36 by 15.36 um, 356.35 fF
C_DS = cmim(15.36, 15.36)
# C_b: 81 units of 15 by 15 um, 27.53 pF
C_B = 81 * cmim(15.0, 15.0)
# isolbox 23.76 by 23.8 um at 1.2 V of reverse bias, 352.07 fF
C_ISO = (0.9672e-15 * (23.76 - 2.1) * (23.8 - 2.1) / (1 + 1.2 / 0.7312) ** 0.3436
         + 0.436e-15 * (2 * (23.76 + 23.8) - 11.4) / (1 + 1.2 / 0.7036) ** 0.3234)

# Nominal of pa_idle at tt_27 and code 16 that tests/test_pa_bias.py holds
IQ_NOMINAL = 2.895


@pytest.mark.parametrize("name, scale, hand", [
    ("r_ohm_rstop", 1.0, R_STOP),
    ("r_ohm_rbias", 1.0, R_BIAS),
    ("r_ohm_rdg", 1.0, R_DG),
    ("r_ohm_rds", 1.0, R_DS),
    ("c_ff_cdg", 1e-15, C_DG),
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

def copy(tmp_path, old, new, times=1):
    text = NETLIST.read_text()
    assert text.count(old) == times, f"'{old}' is in the netlist {text.count(old)} times"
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
    ("XRDS OUT DAMP_S VSS rppd_67\n", "0 lines of part XRDS"),
    ("XCB VDD VSS cmim_27p5\n", "no lines of part XCB"),
])
def test_missing_part(tmp_path, old, words):
    fails(tmp_path, copy(tmp_path, old, ""), words)


@pytest.mark.parametrize("old, new, words", [
    ("l=0.765u", "l=0.765x", "unparsed size '0.765x'"),
    ("w=2.3u l=2.3u", "w=2,3u l=2.3u", "unparsed size '2,3u'"),
    ("l=0.515u m=1 b=0", "l=0.515u m=1 b=0 ps=0.2u", "'XRDG' sets ps"),
    ("w=7.655u l=7.655u m=1", "w=7.655u l=7.655u m=2", "'XCDS_XC1[3]' sets m=2"),
])
def test_garbled_size(tmp_path, old, new, words):
    fails(tmp_path, copy(tmp_path, old, new, 4 if "7.655u" in old else 1), words)


# ----------------------------------------------------------------------------
# Follower instances
# ----------------------------------------------------------------------------
# The follower is the 26 lines XM1[25] to XM1[0] of one finger each in the
# follower cell, which the PA places as XM1; a change to all of them is made
# on the text they share. A net that is no pin of the cell is its own net.

FINGER = "D G S B sg13_lv_nmos w=5u l=0.13u ng=1 m=1\n"


@pytest.mark.parametrize("old, new, times, words", [
    ("XM1[", "XM2[", 26, "no follower lines XM1[k]"),
    (f"XM1[0] {FINGER}", f"XM1[0] {FINGER}XM1[26] {FINGER.replace('w=5u', 'w=4u')}", 1,
     "the follower instances differ in nets or sizes"),
    ("XM1[7] D G S B", "XM1[7] D G VSS B", 1, "the follower instances differ in nets or sizes"),
    (f"XM1[0] {FINGER}", f"XM1[0] {FINGER}XM1[3] {FINGER}", 1, "not numbered one-finger instances"),
    (f"XM1[7] {FINGER}", "", 1, "not numbered one-finger instances"),
    ("ng=1 m=1\n", "ng=2 m=1\n", 26, "not numbered one-finger instances"),
    ("ng=1 m=1\n", "m=1\n", 26, "follower sizes unread"),
    ("w=5u l=0.13u", "w=5x l=0.13u", 26, "follower sizes unread"),
    ("ng=1 m=1\n", "ng=1 m=2\n", 26, "carry m=2"),
], ids=["missing", "second_unequal", "one_unequal_net", "twice", "gap", "two_fingers_each",
        "lacks_ng", "w_garbled", "m2"])
def test_follower_refused(tmp_path, old, new, times, words):
    fails(tmp_path, copy(tmp_path, old, new, times), words)


# pa_parts runs the bare follower with its own rfmode, so a follower key that
# it does not read must be refused, as on the other parts.
def test_follower_key_not_read(tmp_path):
    fails(tmp_path, copy(tmp_path, "ng=1 m=1\n", "ng=1 m=1 rfmode=1\n", 26), "rfmode")


# w=5e-6 is the same 5 um finger in metres
def test_follower_width_in_metres(tmp_path, figures):
    code, stdout, stderr = run(tmp_path, copy(tmp_path, "w=5u l=0.13u", "w=5e-6 l=0.13u", 26))
    assert code == 0, stderr
    metres = {name: float(value) for name, value in spice.printed(stdout).items()}
    assert metres["rg_ohm_follower_rfmode0"] == pytest.approx(figures["rg_ohm_follower_rfmode0"], rel=1e-6)


# pa_idle instantiates the whole subcircuit, so an unknown device there fails
# the ngspice run after the bare parts have run.
def test_failed_run(tmp_path):
    netlist = copy(tmp_path, "XCB VDD VSS cmim_27p5\n", "XCB VDD VSS cmim_27p5\nXBAD VDD VSS no_such_cell\n")
    fails(tmp_path, netlist, "pa_idle")

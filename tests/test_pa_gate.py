# ============================================================================
# test_pa_gate.py         follower lines, netlist variants and code pick
# ============================================================================

import subprocess
import sys
from pathlib import Path

import pytest

ROOT    = Path(__file__).resolve().parents[1]
NETLIST = ROOT / "build" / "netlist" / "pa.spice"
sys.path.insert(0, str(ROOT / "tools"))

import pa_gate  # noqa: E402

FINGERS = 26
FINGER  = "VDD GATE OUT OUT sg13_lv_nmos w=5u l=0.13u ng=1 m=1"


def follower_lines(finger=FINGER, indices=range(FINGERS - 1, -1, -1)):
    return "".join(f"XM1[{k}] {finger}\n" for k in indices)


# The unit cell comes first, as in the cells file that signoff writes
UNIT = """\
.subckt cmim_27p5 TOP BOT
XC1[0] TOP BOT cap_cmim w=15u l=15u m=1
.ends cmim_27p5
"""
HEAD = """\
.subckt pa IN VBIAS OUT VDD VSS VISO
XRSTOP IN GATE VSS rppd w=4.0u l=0.985u m=1 b=0
"""
TAIL = """\
XRDS OUT DAMP_S VSS rppd w=4.0u l=0.765u m=1 b=0
XCB VDD VSS cmim_27p5
.ends pa
"""
CELLS = UNIT + HEAD + follower_lines() + TAIL


def with_follower(lines):
    return UNIT + HEAD + lines + TAIL


def inside_pa(lines):
    """Body lines of subcircuit pa."""
    start = lines.index(".subckt pa IN VBIAS OUT VDD VSS VISO")
    return lines[start + 1:lines.index(".ends pa")]


# ----------------------------------------------------------------------------
# Follower lines
# ----------------------------------------------------------------------------

def test_follower_sizes():
    assert pa_gate.follower(CELLS) == (26, 5.0, 0.13)


def test_netlist_follower_sizes():
    if not NETLIST.is_file():
        subprocess.run(["make", "build/netlist/pa.spice"], cwd=ROOT, check=True)
    assert pa_gate.follower(pa_gate.flat(NETLIST.read_text())) == (26, 5.0, 0.13)


def test_follower_geometry_is_rg_of_26_fingers():
    result, overrides = pa_gate.follower_rg(26, 5.0, 0.13)
    assert overrides.startswith("wf 5.000 nf 26 l 0.130")
    assert result["fingers"] == 26
    assert result["network"]["bus"]["width"] == 0.8


UNEQUAL = FINGER.replace("w=5u", "w=4u")


@pytest.mark.parametrize("text, message", [
    (CELLS.replace("XM1[", "XM2["), r"no follower lines XM1\[k\]"),
    (with_follower("XM1 VDD GATE OUT OUT sg13_lv_nmos w=130u l=0.13u ng=26 m=1\n"), r"no follower lines XM1\[k\]"),
    (with_follower(follower_lines() + f"XM1[26] {UNEQUAL}\n"), "differ in nets or sizes"),
    (with_follower(follower_lines(indices=range(25)) + f"XM1[25] {UNEQUAL}\n"), "differ in nets or sizes"),
    (with_follower(follower_lines(indices=range(25))
                   + "XM1[25] VDD GATE VSS OUT sg13_lv_nmos w=5u l=0.13u ng=1 m=1\n"), "differ in nets or sizes"),
    (CELLS + HEAD + follower_lines() + TAIL, "not numbered one-finger instances"),
    (with_follower(follower_lines(indices=[k for k in range(FINGERS) if k != 7])), "not numbered one-finger"),
    (with_follower(follower_lines(indices=range(1, FINGERS + 1))), "not numbered one-finger"),
    (with_follower(follower_lines(FINGER.replace("ng=1", "ng=2"))), "not numbered one-finger"),
    (with_follower(follower_lines(FINGER.replace("ng=1", "ng=x"))), "follower sizes unread"),
    (with_follower(follower_lines(FINGER.replace("ng=1", "nf=1"))), "set nf, which is not read"),
    (with_follower(follower_lines(FINGER.replace("w=5u", "w=5x"))), "follower sizes unread"),
    (with_follower(follower_lines(FINGER.replace("m=1", "m=2"))), "carry m=2"),
    (with_follower(follower_lines(FINGER + " rfmode=1")), "set rfmode, which is not read"),
], ids=["missing", "one_line_form", "second_unequal", "one_unequal_size", "one_unequal_net", "twice",
        "gap", "not_from_zero", "two_fingers_each", "ng_garbled", "nf_for_ng", "w_garbled", "m2", "rfmode"])
def test_follower_refuses(text, message):
    with pytest.raises(pa_gate.PaGateError, match=message):
        pa_gate.follower(text)


# The rg variant needs the gate on net GATE, so a follower on another gate
# net must be refused with a PaGateError, not fail in the tool.
def test_follower_off_net_gate_refuses():
    with pytest.raises(pa_gate.PaGateError):
        pa_gate.follower(CELLS.replace("VDD GATE OUT OUT", "VDD GATE2 OUT OUT"))


# w=5e-6 is 5 um in metres
def test_follower_width_in_metres():
    sizes = pa_gate.follower(with_follower(follower_lines(FINGER.replace("w=5u", "w=5e-6"))))
    assert sizes == pytest.approx((26, 5.0, 0.13))


# ----------------------------------------------------------------------------
# Variants
# ----------------------------------------------------------------------------

def test_plain_variant_is_unchanged():
    assert pa_gate.variant(CELLS, "plain", 1.9655) == CELLS


def test_rg_variant_puts_the_resistor_before_every_gate():
    lines = pa_gate.variant(CELLS, "rg", 1.9655).splitlines()
    body = inside_pa(lines)
    assert "RG_FOLLOWER GATE GATE_RG 1.9655" in body
    for k in range(FINGERS):
        assert f"XM1[{k}] VDD GATE_RG OUT OUT sg13_lv_nmos w=5u l=0.13u ng=1 m=1" in body
    assert len([line for line in lines if line.startswith("XM1")]) == FINGERS
    assert "XRSTOP IN GATE VSS rppd w=4.0u l=0.985u m=1 b=0" in body
    # the one-unit C_b cell of the case is written out as its unit
    assert "XCB VDD VSS cap_cmim w=15u l=15u m=1" in body


def test_rfmode_variant_is_one_instance():
    lines = pa_gate.variant(CELLS, "rfmode1", 1.9655).splitlines()
    body = inside_pa(lines)
    followers = [line for line in lines if line.startswith("XM1")]
    assert followers == ["XM1 VDD GATE OUT OUT sg13_lv_nmos w=130u l=0.13u ng=26 m=1 rfmode=1"]
    assert followers[0] in body
    assert "XCB VDD VSS cap_cmim w=15u l=15u m=1" in body


@pytest.mark.parametrize("way", ["plain", "rg", "rfmode1"])
def test_variant_without_follower_fails(way):
    with pytest.raises(pa_gate.PaGateError, match=r"no follower lines XM1\[k\]"):
        pa_gate.variant(CELLS.replace("XM1[", "XM9["), way, 1.9655)


@pytest.mark.parametrize("text, message", [
    (CELLS.replace(".ends pa\n", ""), "no .ends"),
    (CELLS.replace(".subckt pa ", ".subckt pa_core "), "no subcircuit pa"),
])
@pytest.mark.parametrize("way", ["rg", "rfmode1"])
def test_variant_outside_pa_fails(way, text, message):
    with pytest.raises(pa_gate.PaGateError, match=message):
        pa_gate.variant(text, way, 1.9655)


def test_unknown_variant_fails():
    with pytest.raises(pa_gate.PaGateError, match="unknown way"):
        pa_gate.variant(CELLS, "rfmode0", 1.9655)


# ----------------------------------------------------------------------------
# Code pick and plain rerun
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("values, code", [((1.3, 1.2, 1.1), 31), ((1.1, 1.2, 1.3), 0), ((1.3, 1.1, 1.2), 16)])
def test_least_kf_code_in_either_order(values, code):
    figures = {f"kf_min_code{c}": v for c, v in zip((0, 16, 31), values)}
    assert pa_gate.least_kf_code(figures) == code


def own_figures(folder, s21, kf):
    folder.mkdir(exist_ok=True)
    (folder / "post.log").write_text(f"s21_db = {s21}\nkf_min = {kf}\n")
    return folder


def test_plain_rerun_matches_signoff(tmp_path):
    pa_gate.check_plain({"s21_db": 6.42612, "kf_min": 1.12376}, own_figures(tmp_path, 6.426123, 1.123759))


@pytest.mark.parametrize("figures", [{"s21_db": 6.43, "kf_min": 1.12376}, {"s21_db": 6.42612, "kf_min": 1.1245}])
def test_plain_rerun_that_differs_fails(tmp_path, figures):
    with pytest.raises(pa_gate.PaGateError, match="signoff's own"):
        pa_gate.check_plain(figures, own_figures(tmp_path, 6.426123, 1.123759))


def test_plain_rerun_without_signoff_figures_fails(tmp_path):
    with pytest.raises(pa_gate.PaGateError, match="no .*post.log"):
        pa_gate.check_plain({"s21_db": 6.4, "kf_min": 1.1}, tmp_path)
    (tmp_path / "post.log").write_text("s21_db = 6.4\nkf_min 1.1\n")
    with pytest.raises(pa_gate.PaGateError, match="unparsed line"):
        pa_gate.check_plain({"s21_db": 6.4, "kf_min": 1.1}, tmp_path)


def test_command_line_usage():
    assert pa_gate.main([]) == 2


# ----------------------------------------------------------------------------
# The extracted block with rg_ohm
# ----------------------------------------------------------------------------

EXTRACTED = """.subckt pa IN VBIAS OUT VDD VSS VISO
X0 VDD__1 gate OUT__1 OUT__2 sg13_lv_nmos w=5u l=0.13u
X1 OUT__3 gate VDD__2 OUT__4 sg13_lv_nmos w=5u l=0.13u
X2 VDD net_1 VSS cap_cmim l=15u w=15u
.ends
"""


def test_extracted_rg_moves_every_finger():
    text = pa_gate.variant_extracted(EXTRACTED, "extracted_rg", 1.965)
    assert len([line for line in text.splitlines() if " gate_rg " in line and "sg13_lv_nmos" in line]) == 2
    assert " gate OUT__" not in text
    assert "RG_FOLLOWER gate gate_rg 1.965\n.ends" in text
    assert pa_gate.variant_extracted(EXTRACTED, "extracted", 1.965) == EXTRACTED


def test_extracted_without_gate_node_fails():
    with pytest.raises(pa_gate.PaGateError, match="no follower finger"):
        pa_gate.variant_extracted(EXTRACTED.replace(" gate ", " g "), "extracted_rg", 1.965)

# ============================================================================
# test_pa_gate.py         follower line, netlist variants and code pick
# ============================================================================

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))

import pa_gate  # noqa: E402

CELLS = """\
.subckt pa IN VBIAS OUT VDD VSS VISO
XRSTOP IN GATE VSS rppd w=4.0u l=1.335u m=1 b=0
XM1 VDD GATE OUT OUT sg13_lv_nmos w=90u l=0.13u ng=18 m=1
.ends
"""


def test_follower_sizes():
    assert pa_gate.follower(CELLS) == (90.0, 0.13, 18)


def test_follower_geometry_is_rg_of_18_fingers():
    result, overrides = pa_gate.follower_rg(90.0, 0.13, 18)
    assert overrides.startswith("wf 5.000 nf 18 l 0.130")
    assert result["fingers"] == 18
    assert result["network"]["bus"]["width"] == 0.8


@pytest.mark.parametrize("text, message", [
    (CELLS.replace("XM1", "XM2"), "0 follower lines"),
    (CELLS + CELLS, "2 follower lines"),
    (CELLS.replace("ng=18", "ng=x"), "sizes unread"),
    (CELLS.replace("ng=18", "nf=18"), "sizes unread"),
    (CELLS.replace("m=1\n.ends", "m=1 rfmode=1\n.ends"), "sets rfmode already"),
])
def test_follower_refuses(text, message):
    with pytest.raises(pa_gate.PaGateError, match=message):
        pa_gate.follower(text)


def test_plain_variant_is_unchanged():
    assert pa_gate.variant(CELLS, "plain", 2.5) == CELLS


def test_rg_variant_puts_the_resistor_before_the_gate():
    lines = pa_gate.variant(CELLS, "rg", 2.4928).splitlines()
    assert "RG_FOLLOWER GATE GATE_RG 2.4928" in lines
    assert "XM1 VDD GATE_RG OUT OUT sg13_lv_nmos w=90u l=0.13u ng=18 m=1" in lines
    assert "XRSTOP IN GATE VSS rppd w=4.0u l=1.335u m=1 b=0" in lines


def test_rfmode_variant():
    lines = pa_gate.variant(CELLS, "rfmode1", 2.5).splitlines()
    assert "XM1 VDD GATE OUT OUT sg13_lv_nmos w=90u l=0.13u ng=18 m=1 rfmode=1" in lines


def test_variant_without_follower_fails():
    with pytest.raises(pa_gate.PaGateError, match="does not hold the follower"):
        pa_gate.variant(CELLS.replace("XM1", "XM9"), "rg", 2.5)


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

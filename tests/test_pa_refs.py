# ============================================================================
# test_pa_refs.py         DAC reference candidates and their parser
# ============================================================================

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
OUT  = ROOT / "build" / "pa_refs" / "pytest"
sys.path.insert(0, str(ROOT / "tools"))
sys.path.insert(0, str(ROOT / "tests"))

import pa_refs  # noqa: E402
import spice  # noqa: E402
import spice_run  # noqa: E402

TARGET_A    = (20e-6, 40e-6)
POWER_MAX_W = 100e-6

# Lines as the deck of pa_refs prints them
POWER = "ref_power = 6.4977713338e-05"
RAMP  = "ref_ramp            =  2.620011e-05"


# ----------------------------------------------------------------------------
# Candidates at tt_27
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("kind", pa_refs.KINDS)
def test_current_at_typical(kind):
    values = pa_refs.measure(kind, "tt_27", OUT / "typical")
    assert TARGET_A[0] <= values["current"] <= TARGET_A[1]
    assert 0 < values["power"] < POWER_MAX_W


def test_currents_at_every_corner():
    currents = pa_refs.currents("rvdd", OUT / "corners")
    assert list(currents) == list(pa_refs.CORNERS)
    assert all(current > 0 for current in currents.values())


# ----------------------------------------------------------------------------
# Hand check of the plain resistor
# ----------------------------------------------------------------------------
# The rppd of pa_ref_rvdd.inc alone, 1 V across it, gives R; the reference
# current must be the drop from the supply to the diode over that R.

def test_rvdd_against_bare_resistor():
    values = pa_refs.measure("rvdd", "tt_27", OUT / "hand", probes=("v(ref_diode)",))

    deck = "\n".join(["bare rppd of pa_ref_rvdd at tt_27"]
                     + spice_run.models(*pa_refs.CORNERS["tt_27"])
                     + ["Vbare bare 0 1",
                        "Xbare bare 0 0 rppd w=1u l=100u b=0",
                        ".control", "set numdgt=10", "op", "let r_bare = -1 / i(vbare)",
                        "print r_bare", ".endc", ".end"]) + "\n"
    text = spice.ngspice(OUT / "hand_bare", deck)
    resistance = pa_refs.printed(text, "r_bare", "bare rppd")

    hand = (pa_refs.VDD - values["v(ref_diode)"]) / resistance
    assert values["current"] == pytest.approx(hand, rel=0.01)


# ----------------------------------------------------------------------------
# Parser
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("line, reason", [
    ("",                               "printed 0 times"),
    ("i(vref_sense) = 2.6e-05 2.7e-05", "printed 0 times"),
    ("i(vref_sense) = 2.6e-0x5",       "not a number"),
    ("i(vref_sense) = nan",            "not a number"),
    ("i(vref_sense) = 0.000000e+00",   "not positive"),
    ("i(vref_sense) = -2.62e-05",      "not positive"),
])
def test_parser_refuses(line, reason):
    with pytest.raises(pa_refs.RefError, match=reason):
        pa_refs.parse("\n".join([line, POWER, RAMP]), "cgm tt_27")


def test_parser_refuses_a_repeated_current():
    text = "\n".join(["i(vref_sense) = 2.62e-05", "i(vref_sense) = 2.62e-05", POWER, RAMP])
    with pytest.raises(pa_refs.RefError, match="printed 2 times"):
        pa_refs.parse(text, "cgm tt_27")


def test_parser_refuses_a_loop_that_did_not_start():
    text = "\n".join(["i(vref_sense) = 2.62e-05", POWER, "ref_ramp = 1.3e-11"])
    with pytest.raises(pa_refs.RefError, match="did not start"):
        pa_refs.parse(text, "cgm tt_27")


def test_parser_reads_a_good_run():
    values = pa_refs.parse("\n".join(["i(vref_sense) = 2.62e-05", POWER, RAMP]), "cgm tt_27")
    assert values["current"] == pytest.approx(26.2e-6)


# A run without Vref_sense fails with the kind and corner named
def test_missing_sense_source(tmp_path, monkeypatch):
    text = (ROOT / "benches" / "pa_ref_rvdd.inc").read_text()
    (tmp_path / "pa_ref_rvdd.inc").write_text(text.replace("Vref_sense", "Vref_other"))
    monkeypatch.setattr(pa_refs, "BENCHES", tmp_path)
    with pytest.raises(pa_refs.RefError, match="rvdd tt_27"):
        pa_refs.measure("rvdd", "tt_27", OUT / "missing")

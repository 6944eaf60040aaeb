# ============================================================================
# test_pa_budget.py       tests of the PA's parasitic budget reader
# ============================================================================

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tools"))

import pa_budget  # noqa: E402

CASE = Path(__file__).resolve().parent / "cases" / "pa_budget_case.spice"


def rows(text):
    return {name: (figure, within) for name, figure, budget, within in pa_budget.figures(text)}


def test_hand_figures():
    found = rows(CASE.read_text())
    assert found["gate_out_ff"][0] == pytest.approx(7.0)
    assert found["gate_vdd_ff"][0] == pytest.approx(2.0)
    assert found["gate_vss_ff"][0] == pytest.approx(1.0)
    assert found["in_vss_ff"][0] == pytest.approx(9.0)
    assert found["out_vss_ff"][0] == pytest.approx(40.0)
    assert found["out_vdd_ff"][0] == pytest.approx(5.0)
    assert found["source_out_ohm"][0] == pytest.approx(0.2 + 1 / (1 / 0.4 + 1 / 0.4 + 1 / 9.4), rel=1e-6)
    assert all(found[name][1] == 1 for name in ("gate_out_ff", "in_vss_ff", "source_out_ohm"))


# 0.3042 + 0.19583 is 0.50003 ohm, just past the 0.5 ohm budget, and
# 0.3041 + 0.19583 just inside it.
def test_just_past_each_budget():
    text = CASE.read_text()
    over = text.replace("C1 OUT gate 4e-15", "C1 OUT gate 5.001e-15").replace("R0 OUT OUT__a 0.2", "R0 OUT OUT__a 0.3042")
    found = rows(over)
    assert found["gate_out_ff"] == (pytest.approx(8.001), 0)
    assert found["source_out_ohm"][1] == 0
    under = text.replace("C1 OUT gate 4e-15", "C1 OUT gate 4.999e-15").replace("R0 OUT OUT__a 0.2", "R0 OUT OUT__a 0.3041")
    found = rows(under)
    assert found["gate_out_ff"][1] == 1 and found["source_out_ohm"][1] == 1


def test_resistance_in_either_order_of_a_resistor():
    text = CASE.read_text().replace("R1 OUT__a OUT__s1 0.4", "R1 OUT__s1 OUT__a 0.4")
    assert rows(text)["source_out_ohm"][0] == pytest.approx(rows(CASE.read_text())["source_out_ohm"][0])


def test_unreached_source_fails():
    text = CASE.read_text().replace("R0 OUT OUT__a 0.2\n", "")
    with pytest.raises(pa_budget.BudgetError, match="no finger's source is reached"):
        pa_budget.figures(text)


def test_garbled_value_fails():
    with pytest.raises(pa_budget.BudgetError, match="unparsed value"):
        pa_budget.figures(CASE.read_text().replace("C4 IN VSS 9e-15", "C4 IN VSS nine"))


def test_truncated_fails():
    with pytest.raises(pa_budget.BudgetError, match="no .ends"):
        pa_budget.figures(CASE.read_text().replace(".ends", ""))


def test_missing_file_fails(tmp_path, capsys):
    assert pa_budget.main([str(tmp_path / "nopa.spice")]) == 1
    assert "no " in capsys.readouterr().err

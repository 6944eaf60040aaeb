# ============================================================================
# test_sparams.py         pa_sp post step: K, Delta and S21 from Touchstone
# ============================================================================

import contextlib
import io
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
TOOL = ROOT / "tools" / "sparams.py"
sys.path.insert(0, str(ROOT / "tools"))
sys.path.insert(0, str(ROOT / "tests" / "cases"))

import sparams  # noqa: E402
import sparams_cases as cases  # noqa: E402
import spice  # noqa: E402
from spice import MODELS  # noqa: E402

STEP_GHZ = 0.01


# The tool runs in this process, as a separate one takes a third of a second
# to import scikit-rf. The command-line tests at the end run it apart.
def run(*arguments):
    stdout, stderr = io.StringIO(), io.StringIO()
    with contextlib.redirect_stdout(stdout), contextlib.redirect_stderr(stderr):
        code = sparams.main([str(argument) for argument in arguments])
    return code, stdout.getvalue(), stderr.getvalue()


def run_apart(*arguments, env=None):
    done = subprocess.run([sys.executable, str(TOOL), *map(str, arguments)], cwd=ROOT, env=env,
                          capture_output=True, text=True, timeout=60)
    return done.returncode, done.stdout, done.stderr


printed = spice.printed


def figures(folder):
    code, stdout, stderr = run(folder)
    assert code == 0, stderr
    return {name: float(value) for name, value in printed(stdout).items()}


def pad_of(attenuation_db, reflection=0.0):
    return lambda grid: cases.pad(grid, attenuation_db, reflection)


def flat_of(k, delta):
    return lambda grid: cases.flat(grid, k, delta)


# ----------------------------------------------------------------------------
# Attenuator pads in closed form
# ----------------------------------------------------------------------------

def matched_k(a):
    """K of a matched pad, S11 = S22 = 0 and S21 = S12 = a."""
    return (1 + a ** 4) / (2 * a ** 2)


def matched_delta(a):
    return a ** 2


def pad_k(a, r):
    """K of a pad with S11 = S22 = r, where Delta = r^2 - a^2."""
    return (1 - 2 * r ** 2 + (r ** 2 - a ** 2) ** 2) / (2 * a ** 2)


@pytest.mark.parametrize("attenuation_db", [0.5, 3.0, 10.0, 20.0])
def test_matched_pad_against_closed_form(tmp_path, attenuation_db):
    a = 10 ** (-attenuation_db / 20)
    path = cases.write(tmp_path / "pad.s2p", cases.sweep(), cases.pad(cases.sweep(), attenuation_db))
    frequencies, s = sparams.read(path)
    for high in (sparams.F_BAND, sparams.F_WIDE):
        k, f_k, delta, f_delta = sparams.band_extremes(frequencies, s, high, str(path))
        assert k == pytest.approx(matched_k(a), rel=1e-5)
        assert delta == pytest.approx(matched_delta(a), rel=1e-5)
        assert f_k == f_delta == 0.1e9


# pads with reflection, for S11 in dB
def test_pads_on_the_command_line(tmp_path):
    pads = {0: (3.0, 0.05), 16: (6.0, 0.1), 31: (10.0, 0.2)}
    cases.write_codes(tmp_path, {code: pad_of(*pad) for code, pad in pads.items()})
    found = figures(tmp_path)
    for code, (attenuation_db, r) in pads.items():
        a = 10 ** (-attenuation_db / 20)
        for suffix in ("", "_wide"):
            assert found[f"kf_min{suffix}_code{code}"] == pytest.approx(pad_k(a, r), rel=1e-5)
            assert found[f"delta_max{suffix}_code{code}"] == pytest.approx(abs(r ** 2 - a ** 2), rel=1e-5)
        assert found[f"s21_db_code{code}"] == pytest.approx(-attenuation_db, rel=1e-5)
        assert found[f"s11_db_code{code}"] == pytest.approx(20 * math.log10(r), rel=1e-5)
    a0 = 10 ** (-3 / 20)
    for suffix in ("", "_wide"):
        assert found[f"kf_min{suffix}"] == pytest.approx(pad_k(a0, 0.05), rel=1e-5)
        assert found[f"delta_max{suffix}"] == pytest.approx(a0 ** 2 - 0.05 ** 2, rel=1e-5)
    assert found["s21_db"] == pytest.approx(-6.0, rel=1e-5)
    assert found["s11_db"] == pytest.approx(-20.0, rel=1e-5)

    # first point of flat curves
    assert found["f_op_ghz"] == found["kf_min_code0_ghz"] == found["delta_max_wide_code31_ghz"] == 0.1


# no S11 in dB
def test_matched_pad_on_the_command_line_fails(tmp_path):
    cases.write_codes(tmp_path, {0: pad_of(3.0, 0.05), 16: pad_of(6.0), 31: pad_of(10.0, 0.2)})
    fails(tmp_path, "S11 is zero at 2.45 GHz")


def test_every_figure_printed_once(tmp_path):
    cases.write_codes(tmp_path, {code: flat_of(1.2, 0.4) for code in cases.CODES})
    names = set(figures(tmp_path))
    expected = {"s21_db", "f_op_ghz", "s11_db", "kf_min", "delta_max", "kf_min_wide", "delta_max_wide"}
    for code in cases.CODES:
        expected |= {f"{name}_code{code}" for name in ("s21_db", "s11_db", "f_op_ghz")}
        for name in ("kf_min", "delta_max", "kf_min_wide", "delta_max_wide"):
            expected |= {f"{name}_code{code}", f"{name}_code{code}_ghz"}
    assert names == expected


# ----------------------------------------------------------------------------
# Second source: ngspice's own S-parameters of a kit nmos stage
# ----------------------------------------------------------------------------
# A common-source sg13_lv_nmos stage at tt and 27 C, of one gate bias and
# drain inductance per code. ngspice finds the extremes of its own K and
# |Delta| with meas before it writes the file.

DECK = """common-source stage for sparams
.lib {models}/cornerMOSlv.lib mos_tt
Vdd   vdd  0    1.2
Vbias bias 0    {vbias}
V1    in   0    dc 0 ac 1 portnum 1 z0 50
Cin   in   g1   10p
Lg    g1   g    2n
Rb    bias g    5k
XM1   d    g    0 0 sg13_lv_nmos w=20u l=0.13u ng=4
Ld    vdd  d    {ld}
Rd    vdd  d    500
Cf    g    d    50f
Cout  d    out  10p
V2    out  0    dc 0 ac 0 portnum 2 z0 50
.control
sp lin 1991 100meg 20g
let delta = S_1_1 * S_2_2 - S_1_2 * S_2_1
let kf = (1 - mag(S_1_1)^2 - mag(S_2_2)^2 + mag(delta)^2) / (2 * mag(S_1_2 * S_2_1))
let dmag = mag(delta)
let s21 = db(S_2_1)
let s11 = db(S_1_1)
meas sp kf_min min kf from=100meg to=10g
meas sp delta_max max dmag from=100meg to=10g
meas sp kf_min_wide min kf from=100meg to=20g
meas sp delta_max_wide max dmag from=100meg to=20g
meas sp s21_db find s21 at=2.45g
meas sp s11_db find s11 at=2.45g
meas sp s21_peak max s21 from=100meg to=20g
let Rbase = 50
wrs2p pa_sp_code{code}.s2p
.endc
.end
"""

STAGES = {0: ("0.55", "1n"), 16: ("0.7", "3n"), 31: ("0.85", "1n")}


def measured(log, name):
    """Value and, where meas gives one, place of a meas line."""
    found = re.findall(rf"(?m)^{name}\s*=\s*(\S+)(?:\s+at=\s*(\S+))?", log)
    assert len(found) == 1, f"{name} printed {len(found)} times"
    value, where = found[0]
    return float(value), float(where) if where else None


@pytest.fixture(scope="module")
def stages(tmp_path_factory):
    folder = tmp_path_factory.mktemp("pa_sp")
    logs = {}
    for code, (vbias, ld) in STAGES.items():
        deck = DECK.format(models=MODELS, vbias=vbias, ld=ld, code=code)
        logs[code] = spice.ngspice(folder, deck, f"stage_code{code}", timeout=120)
    return folder, logs, figures(folder)


def test_stages_dip_inside_the_band(stages):
    _, logs, _ = stages
    for log in logs.values():
        k, where = measured(log, "kf_min")
        assert k < 1 and 0.1e9 < where < 10e9
    # wide peak past 10 GHz
    assert measured(logs[0], "delta_max_wide")[0] > measured(logs[0], "delta_max")[0]


@pytest.mark.parametrize("code", list(STAGES))
@pytest.mark.parametrize("name", ["kf_min", "delta_max", "kf_min_wide", "delta_max_wide"])
def test_stability_against_ngspice(stages, code, name):
    _, logs, found = stages
    value, where = measured(logs[code], name)
    assert found[f"{name}_code{code}"] == pytest.approx(value, rel=1e-3)
    # Values within print rounding of each other may pick a neighbour point.
    assert found[f"{name}_code{code}_ghz"] == pytest.approx(where / 1e9, abs=STEP_GHZ * 1.001)


@pytest.mark.parametrize("code", list(STAGES))
def test_carrier_and_peak_against_ngspice(stages, code):
    _, logs, found = stages
    assert found[f"s21_db_code{code}"] == pytest.approx(measured(logs[code], "s21_db")[0], rel=1e-3)
    assert found[f"s11_db_code{code}"] == pytest.approx(measured(logs[code], "s11_db")[0], rel=1e-3)
    assert found[f"f_op_ghz_code{code}"] == pytest.approx(measured(logs[code], "s21_peak")[1] / 1e9,
                                                          abs=STEP_GHZ * 1.001)


def test_worst_over_stages_against_ngspice(stages):
    _, logs, found = stages
    for name, pick in (("kf_min", min), ("delta_max", max), ("kf_min_wide", min), ("delta_max_wide", max)):
        assert found[name] == pytest.approx(pick(measured(log, name)[0] for log in logs.values()), rel=1e-3)
    assert found["s21_db"] == pytest.approx(measured(logs[16], "s21_db")[0], rel=1e-3)


# ----------------------------------------------------------------------------
# K near 1
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("k", [0.999, 1.001, 0.9995, 1.0005, 1 - 1e-9, 1 + 1e-9])
def test_k_near_one_prints_on_its_side(tmp_path, k):
    cases.write_codes(tmp_path, {0: flat_of(1.2, 0.5), 16: flat_of(1.2, 0.5), 31: flat_of(k, 0.5)}, digits=15)
    code, stdout, stderr = run(tmp_path)
    assert code == 0, stderr
    text = printed(stdout)
    for name in ("kf_min", "kf_min_wide", "kf_min_code31"):
        assert (float(text[name]) < 1) == (k < 1), (name, text[name])
        assert (float(text[name]) > 1) == (k > 1), (name, text[name])
        assert float(text[name]) == pytest.approx(k, rel=1e-10)


@pytest.mark.parametrize("value", [0.9995, 1.0005, 0.99999999, 1.00000001, 5.99999999, 6.00000001,
                                   -1e-9, 1.0, 12.3456789, -0.0357348])
def test_printed_keeps_side_and_digits(value):
    text = sparams.printed(value)
    assert math.floor(float(text)) == math.floor(value)
    assert (float(text) == math.floor(value)) == (value == math.floor(value))
    assert len(re.sub(r"[^0-9]", "", text.split("e")[0]).lstrip("0")) >= 5, text


# ----------------------------------------------------------------------------
# Worst over codes
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("ks, deltas, k_code, delta_code", [
    ((1.1, 1.3, 1.2), (0.3, 0.35, 0.4), 0, 31),
    ((1.2, 1.3, 1.1), (0.4, 0.35, 0.3), 31, 0),
])
def test_worst_over_codes_both_orders(tmp_path, ks, deltas, k_code, delta_code):
    cases.write_codes(tmp_path, {code: flat_of(k, delta) for code, k, delta in zip(cases.CODES, ks, deltas)})
    found = figures(tmp_path)
    for code, k, delta in zip(cases.CODES, ks, deltas):
        assert found[f"kf_min_code{code}"] == pytest.approx(k, rel=1e-5)
        assert found[f"delta_max_code{code}"] == pytest.approx(delta, rel=1e-5)
    for suffix in ("", "_wide"):
        assert found[f"kf_min{suffix}"] == found[f"kf_min_code{k_code}"] == pytest.approx(min(ks), rel=1e-5)
        assert found[f"delta_max{suffix}"] == found[f"delta_max_code{delta_code}"]
        assert found[f"delta_max{suffix}"] == pytest.approx(max(deltas), rel=1e-5)


# ----------------------------------------------------------------------------
# Bands
# ----------------------------------------------------------------------------

THROUGH, REFLECTION = math.sqrt(0.3), 0.3


def dip_k(height):
    """K where S11 = 0.3 + b, S22 = -b and S21 = S12 = sqrt(0.3)."""
    s11 = REFLECTION + height
    return (1 - s11 ** 2 - height ** 2 + (0.3 + height * s11) ** 2) / 0.6


def dip_delta(height):
    return 0.3 + height * (REFLECTION + height)


def dip_of(center, half_width, height):
    return lambda grid: cases.dipped(grid, THROUGH, REFLECTION, cases.bump(grid, center, half_width, height))


def test_dip_between_10_and_20_ghz_moves_only_the_wide_figures(tmp_path):
    quiet = cases.write_codes(tmp_path / "quiet", {code: dip_of(15e9, 2e9, 0.0) for code in cases.CODES})
    dipped = cases.write_codes(tmp_path / "dipped", {0: dip_of(15e9, 2e9, 0.0), 16: dip_of(15e9, 2e9, 0.0),
                                                     31: dip_of(15e9, 2e9, 0.4)})
    before, after = figures(quiet), figures(dipped)
    assert dip_k(0.4) < dip_k(0.0) and dip_delta(0.4) > dip_delta(0.0)
    for name in ("kf_min", "delta_max"):
        assert after[name] == before[name]
        assert after[f"{name}_code31"] == before[f"{name}_code31"]
    assert before["kf_min"] == before["kf_min_wide"] == pytest.approx(dip_k(0.0), rel=1e-5)
    assert before["delta_max"] == before["delta_max_wide"] == pytest.approx(dip_delta(0.0), rel=1e-5)
    assert after["kf_min_wide"] == pytest.approx(dip_k(0.4), rel=1e-5)
    assert after["delta_max_wide"] == pytest.approx(dip_delta(0.4), rel=1e-5)
    assert after["kf_min_wide_code31_ghz"] == after["delta_max_wide_code31_ghz"] == 15.0
    assert after["kf_min_wide_code0"] == before["kf_min_wide_code0"]


# one-point dips at the band edges
@pytest.mark.parametrize("start, stop, at, narrow, wide", [
    (0.1e9,  20e9,   0.1e9,  True,  True),
    (0.09e9, 20e9,   0.09e9, False, False),
    (0.1e9,  20e9,   10e9,   True,  True),
    (0.1e9,  20e9,   10.01e9, False, True),
    (0.1e9,  20.1e9, 20e9,   False, True),
    (0.1e9,  20.1e9, 20.01e9, False, False),
])
def test_band_edges(tmp_path, start, stop, at, narrow, wide):
    grid = cases.sweep(start, stop)
    cases.write_codes(tmp_path, {0: dip_of(at, 0, 0.4), 16: dip_of(at, 0, 0.0), 31: dip_of(at, 0, 0.0)}, grid)
    found = figures(tmp_path)
    for suffix, inside in (("", narrow), ("_wide", wide)):
        height = 0.4 if inside else 0.0
        assert found[f"kf_min{suffix}"] == pytest.approx(dip_k(height), rel=1e-5)
        assert found[f"delta_max{suffix}"] == pytest.approx(dip_delta(height), rel=1e-5)
        if inside:
            assert found[f"kf_min{suffix}_code0_ghz"] == pytest.approx(at / 1e9, rel=1e-9)


# ----------------------------------------------------------------------------
# S21 at the carrier and its peak
# ----------------------------------------------------------------------------

def resonance_db(peak, center, quality, f):
    """20 log10 |g / (1 + j Q (f / f0 - f0 / f))|, g at f0."""
    return 20 * math.log10(peak / math.hypot(1, quality * (f / center - center / f)))


@pytest.mark.parametrize("center", [2.45e9, 3.2e9, 13.5e9])
def test_s21_at_carrier_and_peak(tmp_path, center):
    # codes 0 and 31 peak higher elsewhere
    cases.write_codes(tmp_path, {
        0:  lambda grid: cases.resonance(grid, 4.0, 5e9, 5.0),
        16: lambda grid: cases.resonance(grid, 2.0, center, 5.0),
        31: lambda grid: cases.resonance(grid, 3.0, 7e9, 5.0),
    })
    found = figures(tmp_path)
    assert found["s21_db"] == pytest.approx(resonance_db(2.0, center, 5.0, 2.45e9), rel=1e-5)
    assert found["f_op_ghz"] == pytest.approx(center / 1e9, rel=1e-9)
    assert found["s11_db"] == pytest.approx(20 * math.log10(0.2), rel=1e-5)
    assert found["s21_db_code0"] == pytest.approx(resonance_db(4.0, 5e9, 5.0, 2.45e9), rel=1e-5)
    assert found["f_op_ghz_code0"] == 5.0 and found["f_op_ghz_code31"] == 7.0


# ----------------------------------------------------------------------------
# Faults in a file fail with one line
# ----------------------------------------------------------------------------

def good(folder):
    return cases.write_codes(folder, {code: flat_of(1.2, 0.4) for code in cases.CODES})


def data_lines(lines):
    return [k for k, line in enumerate(lines) if line.strip() and line.lstrip()[0] not in "!#"]


def edit_lines(change):
    def edit(text):
        lines = text.splitlines(keepends=True)
        change(lines, data_lines(lines))
        return "".join(lines)
    return edit


def cut_line(lines, data):
    lines[data[700]] = " ".join(lines[data[700]].split()[:5]) + "\n"


def swap_lines(lines, data):
    lines[data[10]], lines[data[11]] = lines[data[11]], lines[data[10]]


def replace_value(word):
    def change(lines, data):
        words = lines[data[500]].split()
        words[3] = word
        lines[data[500]] = " " + "   ".join(words) + "\n"
    return edit_lines(change)


FAULTS = {
    "empty":             (lambda text: "", "is empty"),
    "truncated":         (lambda text: "".join(text.splitlines(keepends=True)[:1000]), "short of 20 GHz"),
    "cut inside a line": (lambda text: text.rstrip("\n")[:-20], "no line end"),
    "cut line":          (edit_lines(cut_line), "holds 5 values, not 9"),
    "line dropped":      (edit_lines(lambda lines, data: lines.pop(data[900])), "points missing"),
    "lines swapped":     (edit_lines(swap_lines), "does not rise"),
    "garbled number":    (replace_value("9.8x07e-01"), "garbled line"),
    "word for number":   (replace_value("ReS21"), "garbled line"),
    "column names":      (lambda text: text.replace("!freq", "freq"), "garbled line 5"),
    "nan":               (replace_value("nan"), "non-finite value nan"),
    "minus nan":         (replace_value("-nan"), "non-finite value -nan"),
    "inf":               (replace_value("inf"), "non-finite value inf"),
    "75 ohm":            (lambda text: text.replace("R 50", "R 75"), "port impedance 75 ohm"),
    "49.99 ohm":         (lambda text: text.replace("R 50", "R 49.99"), "port impedance 49.99 ohm"),
    "no impedance":      (lambda text: text.replace(" R 50", ""), "no port impedance"),
    "Y parameters":      (lambda text: text.replace("# Hz S", "# Hz Y"), "Y parameters, not S"),
    "no option line":    (lambda text: text.replace("# Hz S RI R 50\n", ""), "no option line"),
    "two option lines":  (lambda text: text.replace("# Hz S RI R 50\n", "# Hz S RI R 50\n# GHz S RI R 50\n"),
                          "follows another option"),
    "garbled options":   (lambda text: text.replace("# Hz S RI", "# Hz S RJ"), "garbled option line"),
    "Touchstone 2":      (lambda text: "[Version] 2.0\n" + text, "Touchstone 2 keyword"),
    "header alone":      (lambda text: text.split("!freq")[0], "no data lines"),
}


def fails(folder, words):
    code, stdout, stderr = run(folder)
    assert code == 1 and stdout == ""
    assert len(stderr.strip().splitlines()) == 1, stderr
    assert "pa_sp_code16.s2p" in stderr and words in stderr, stderr


@pytest.mark.parametrize("fault", list(FAULTS))
def test_faulty_file_fails(tmp_path, fault):
    edit, words = FAULTS[fault]
    path = good(tmp_path) / "pa_sp_code16.s2p"
    path.write_text(edit(path.read_text()))
    fails(tmp_path, words)


def test_missing_file_fails(tmp_path):
    (good(tmp_path) / "pa_sp_code16.s2p").unlink()
    fails(tmp_path, "no Touchstone file")


# sweep limits, met and missed
@pytest.mark.parametrize("start, stop, words", [
    (0.1e9,     20e9,     None),
    (0.11e9,    20e9,     "starts at 0.11 GHz, above 0.1 GHz"),
    (0.1e9,     19.99e9,  "stops at 19.99 GHz, short of 20 GHz"),
    (0.0905e9,  20.0005e9, None),
    (0.0885e9,  20.0085e9, "no point within 1 MHz of 2.45 GHz"),
])
def test_sweep_limits(tmp_path, start, stop, words):
    grid = cases.sweep(start, stop)
    cases.write_codes(tmp_path, {code: flat_of(1.2, 0.4) for code in cases.CODES})
    cases.write(tmp_path / "pa_sp_code16.s2p", grid, cases.flat(grid, 1.2, 0.4))
    if words:
        fails(tmp_path, words)
    else:
        assert figures(tmp_path)["kf_min_code16"] == pytest.approx(1.2, rel=1e-5)


# zero |S12 S21| in and past the bands
@pytest.mark.parametrize("at, words", [
    (5e9,     "|S12 S21| is zero at 5 GHz"),
    (15e9,    "|S12 S21| is zero at 15 GHz"),
    (20.01e9, None),
])
def test_zero_reverse_gain(tmp_path, at, words):
    grid = cases.sweep(0.1e9, 20.1e9)
    parameters = cases.flat(grid, 1.2, 0.4)
    parameters[2][np.abs(grid - at) < 1] = 0
    cases.write_codes(tmp_path, {code: flat_of(1.2, 0.4) for code in cases.CODES})
    cases.write(tmp_path / "pa_sp_code16.s2p", grid, parameters)
    if words:
        fails(tmp_path, words)
    else:
        assert figures(tmp_path)["kf_min_code16"] == pytest.approx(1.2, rel=1e-5)


# A product of 1e-320 is not zero, but K of it overflows.
@pytest.mark.parametrize("reverse, words", [
    (1e-200, "|S12 S21| is zero at 5 GHz"),
    (1e-160, "K is not finite at 5 GHz"),
])
def test_vanishing_reverse_gain(tmp_path, reverse, words):
    grid = cases.sweep()
    parameters = cases.flat(grid, 1.2, 0.4)
    parameters[1][np.abs(grid - 5e9) < 1] = 1e-160
    parameters[2][np.abs(grid - 5e9) < 1] = reverse
    cases.write_codes(tmp_path, {code: flat_of(1.2, 0.4) for code in cases.CODES})
    cases.write(tmp_path / "pa_sp_code16.s2p", grid, parameters)
    fails(tmp_path, words)


def test_zero_s21_at_carrier_fails(tmp_path):
    grid = cases.sweep()
    parameters = cases.flat(grid, 1.2, 0.4)
    parameters[1][np.abs(grid - 2.45e9) < 1] = 0
    cases.write_codes(tmp_path, {code: flat_of(1.2, 0.4) for code in cases.CODES})
    cases.write(tmp_path / "pa_sp_code16.s2p", grid, parameters)
    fails(tmp_path, "S21 is zero at 2.45 GHz")


# scikit-rf failing, or reading other than the lines counted
@pytest.mark.parametrize("fault, words", [
    ("raises", "scikit-rf cannot read it: planted"),
    ("short",  "scikit-rf read 1990 points"),
])
def test_scikit_rf_disagreeing_fails(tmp_path, monkeypatch, fault, words):
    good(tmp_path)

    class Planted:
        def __init__(self, path):
            if fault == "raises":
                raise ValueError("planted")
            self.f = cases.sweep()[:-1]
            self.s = np.zeros((self.f.size, 2, 2), complex)

    monkeypatch.setattr(sparams.skrf, "Network", Planted)
    code, stdout, stderr = run(tmp_path)
    assert code == 1 and stdout == "" and words in stderr and "pa_sp_code0.s2p" in stderr, stderr


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

def test_folder_from_signoff_dir(tmp_path):
    good(tmp_path)
    environment = {key: value for key, value in os.environ.items() if key != "SIGNOFF_DIR"}
    code, stdout, stderr = run_apart(env=environment | {"SIGNOFF_DIR": str(tmp_path)})
    assert code == 0, stderr
    assert float(printed(stdout)["kf_min"]) == pytest.approx(1.2, rel=1e-5)


def test_fault_fails_apart(tmp_path):
    (good(tmp_path) / "pa_sp_code31.s2p").unlink()
    code, stdout, stderr = run_apart(tmp_path)
    assert code == 1 and stdout == ""
    assert stderr.strip() == f"sparams: no Touchstone file {tmp_path / 'pa_sp_code31.s2p'}"


@pytest.mark.parametrize("arguments, words", [
    ((), "SIGNOFF_DIR is not set"),
    (("a", "b"), "usage"),
    (("nofolder",), "no folder nofolder"),
])
def test_command_line_refused(monkeypatch, arguments, words):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    code, stdout, stderr = run(*arguments)
    assert code == 1 and stdout == "" and words in stderr

# ============================================================================
# test_decay.py           pa_kick post step: damping of the kicked modes
# ============================================================================

import contextlib
import io
import math
import re
import subprocess
import sys
import tomllib
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
TOOL = ROOT / "tools" / "decay.py"
NETLIST = ROOT / "build" / "netlist" / "pa.spice"
sys.path.insert(0, str(ROOT / "tools"))
sys.path.insert(0, str(ROOT / "tests"))
sys.path.insert(0, str(ROOT / "tests" / "cases"))

import decay  # noqa: E402
import decay_cases as cases  # noqa: E402
import spice  # noqa: E402


def locked_limit():
    limits = tomllib.loads((ROOT / "signoff" / "pa.limits.toml").read_text())
    row = next(spec for spec in limits["spec"] if spec["name"] == "damping_min")
    assert row["figure"] == "pa_kick.damping_min"
    return row["min"]


LIMIT = locked_limit()


def run(*arguments):
    stdout, stderr = io.StringIO(), io.StringIO()
    with contextlib.redirect_stdout(stdout), contextlib.redirect_stderr(stderr):
        code = decay.main([str(argument) for argument in arguments])
    return code, stdout.getvalue(), stderr.getvalue()


def printed(stdout):
    return {name: float(value) for name, value in spice.printed(stdout).items()}


def folder_of(tmp_path, records):
    """A run folder with one record a code, from {code: (time, columns)}."""
    for code, (time, columns) in records.items():
        cases.write(tmp_path / f"pa_kick_code{code}.txt", time, columns)
    return tmp_path


def least(folder, time, columns):
    """Least damping ratio of one record's nodes, as the post step picks it."""
    path = cases.write(folder / "record.txt", time, columns)
    found = decay.judge(str(path))[0]
    return min(mode[1] for mode in found.values() if mode is not None)


# ----------------------------------------------------------------------------
# Tank of known Q, a second simulation
# ----------------------------------------------------------------------------
# A parallel RLC tank kicked by a 10 ps current pulse in ngspice, written on
# the bench's grid, has the damping ratio sqrt(L / C) / (2 R). Q = 45 is the
# supply mode of the review, and Q = 99 and 101 sit just either side of the
# limit of 0.005.

TANK = """\
* parallel RLC tank kicked by a current pulse
.param l_tank = 1n
.param c_tank = {capacitance}
.param r_tank = {resistance}
L1 tank 0 {{l_tank}}
C1 tank 0 {{c_tank}}
R1 tank 0 {{r_tank}}
I1 0 tank pulse(0 1m 100p 1p 1p 9p)
.control
set wr_singlescale
set wr_vecnames
option numdgt = 10
tran 10p 20n 0 2p
linearize v(tank)
wrdata tank.txt v(tank)
.endc
.end
"""


def tank(tmp_path, frequency, quality):
    inductance = 1e-9
    capacitance = 1 / ((2 * math.pi * frequency) ** 2 * inductance)
    resistance = quality * math.sqrt(inductance / capacitance)
    spice.ngspice(tmp_path, TANK.format(capacitance=capacitance, resistance=resistance))
    time, columns = decay.read(str(tmp_path / "tank.txt"), ["v(tank)"])
    step = decay.check_time(time, "tank")
    modes, _, _ = decay.modes(time, columns["v(tank)"], step, 0.0)
    expected = math.sqrt(inductance / capacitance) / (2 * resistance)
    return modes, expected


def test_tank_of_q_45(tmp_path):
    modes, expected = tank(tmp_path, 0.7e9, 45)
    assert len(modes) == 1
    frequency, damping, _ = modes[0]
    assert expected == pytest.approx(1 / 90)
    assert damping == pytest.approx(expected, rel=0.10)
    assert frequency == pytest.approx(0.7e9 * math.sqrt(1 - expected ** 2), rel=0.01)


@pytest.mark.parametrize("quality, passes", [(99, True), (101, False)])
def test_tank_either_side_of_the_limit(tmp_path, quality, passes):
    modes, expected = tank(tmp_path, 0.7e9, quality)
    damping = modes[0][1]
    assert damping == pytest.approx(expected, rel=0.005)
    assert (damping >= LIMIT) == passes


# ----------------------------------------------------------------------------
# Recorded PA kick with tones added
# ----------------------------------------------------------------------------
# The committed record is pa_kick at ff_m40, code 31, on the schematic. A
# sustained tone at 40% of its prompt peak passed the late-over-early ratio
# of the first plan, so it must fail here, as must a tone that grows slowly
# from a thousandth of the prompt peak.

def prompt_of(time, columns):
    before = time < decay.T_START
    return max(np.max(np.abs(values[before] - values[0])) for values in columns.values())


def test_recorded_kick_passes(tmp_path):
    time, columns = cases.recorded()
    assert least(tmp_path, time, columns) >= LIMIT


@pytest.mark.parametrize("node", cases.COLUMNS)
@pytest.mark.parametrize("frequency", [4.44e9, 11e9])
def test_recorded_kick_with_a_constant_tone_fails(node, frequency, tmp_path):
    time, columns = cases.recorded()
    peak = prompt_of(time, columns)
    columns[node] = columns[node] + cases.tone(time, frequency, 0.4 * peak, start=0.0)
    assert least(tmp_path, time, columns) < LIMIT


@pytest.mark.parametrize("node", cases.COLUMNS)
def test_recorded_kick_with_a_growing_tone_fails(node, tmp_path):
    time, columns = cases.recorded()
    peak = prompt_of(time, columns)
    columns[node] = columns[node] + cases.tone(time, 4.44e9, 1e-3 * peak, start=0.0, damping=-0.001)
    assert least(tmp_path, time, columns) < 0


# ----------------------------------------------------------------------------
# Growing modes under the floor
# ----------------------------------------------------------------------------
# A growing tone counts down to GROWING, 1e-6 of the prompt peak, below the
# alternation band. The fit gives a tone that starts at the kick the peak
# it reaches at the end of the window, so each tone here is started at the
# size that puts that peak where the case wants it.

def growing_tone(time, frequency, share, peak, damping=-0.001):
    """A tone that grows from the start of the record to share of the
    prompt peak at the end of the window."""
    omega = 2 * math.pi * frequency / math.sqrt(1 - damping ** 2)
    growth = math.exp(-damping * omega * decay.T_STOP)
    return cases.tone(time, frequency, share * peak / growth, start=0.0, damping=damping)


def recorded_with(node, tone):
    time, columns = cases.recorded()
    peak = prompt_of(time, columns)
    columns[node] = columns[node] + tone(time, peak)
    return time, columns


# The case of the review: 5e-5 of the prompt peak at the start, 8.7e-5 in
# the window, under the floor of 1e-4.
@pytest.mark.parametrize("node", cases.COLUMNS)
def test_growing_tone_under_the_floor_fails(node, tmp_path):
    time, columns = recorded_with(node, lambda time, peak: cases.tone(time, 4.44e9, 5e-5 * peak, start=0.0,
                                                                        damping=-0.001))
    found = least(tmp_path, time, columns)
    assert found < 0
    assert found == pytest.approx(-0.001, rel=0.05)


@pytest.mark.parametrize("share, counted", [(0.8, False), (1.25, True)])
@pytest.mark.parametrize("node", cases.COLUMNS)
def test_growth_floor_either_side(node, share, counted, tmp_path):
    time, columns = recorded_with(node, lambda time, peak: growing_tone(time, 4.44e9, share * decay.GROWING, peak))
    path = cases.write(tmp_path / "record.txt", time, columns)
    found = decay.judge(str(path))[0]
    damping = min(mode[1] for mode in found.values() if mode is not None)
    assert (damping < 0) == counted
    if not counted:
        assert damping >= LIMIT

    # Below the growth floor the fit still resolves the tone with its sign
    peak = prompt_of(time, columns)
    every, _, _ = decay.modes(time, columns[node], cases.STEP, 0.0)
    tone = [mode for mode in every if abs(mode[0] - 4.44e9) < 0.01e9]
    assert len(tone) == 1
    assert tone[0][1] == pytest.approx(-0.001, rel=0.2)
    assert tone[0][2] == pytest.approx(share * decay.GROWING * peak, rel=0.05)


# The fit resolves a growing tone with its sign far below the growth floor,
# from the lowest counted frequency to the band, at every node: here a tone
# that starts at 3e-7 of the prompt peak.
@pytest.mark.parametrize("frequency", [0.2e9, 2.4e9, 4.44e9, 11e9, 19.5e9, 29e9])
@pytest.mark.parametrize("node", cases.COLUMNS)
def test_fit_resolves_a_growing_tone_below_the_growth_floor(node, frequency):
    time, columns = recorded_with(node, lambda time, peak: cases.tone(time, frequency, 3e-7 * peak, start=0.0,
                                                                        damping=-0.001))
    every, _, _ = decay.modes(time, columns[node], cases.STEP, 0.0)
    nearest = min(every, key=lambda mode: abs(mode[0] - frequency))
    assert nearest[0] == pytest.approx(frequency, rel=0.01)
    assert nearest[1] < 0


# The band starts at 0.6 of the 50 GHz Nyquist frequency of the 10 ps grid.
# A growing tone of 1e-5, between the two floors, counts at 28 GHz and is
# left to the band at 32 GHz, where it is printed as the alternation.
@pytest.mark.parametrize("frequency, counted", [(28e9, True), (32e9, False)])
def test_alternation_band_either_side(frequency, counted, tmp_path):
    assert decay.ALTERNATE / (2 * cases.STEP) == pytest.approx(30e9)
    time, columns = recorded_with("v(out)", lambda time, peak: growing_tone(time, frequency, 1e-5, peak))
    path = cases.write(tmp_path / "record.txt", time, columns)
    found, _, _, band = decay.judge(str(path))
    damping = min(mode[1] for mode in found.values() if mode is not None)
    assert (damping < 0) == counted
    if not counted:
        assert damping >= LIMIT
        assert band == pytest.approx(1e-5, rel=0.05)


# The floor still counts every pole in the band that reaches it.
def test_mode_in_the_band_above_the_floor_counts(tmp_path):
    time, columns = recorded_with("v(out)", lambda time, peak: cases.tone(time, 45e9, 1e-3 * peak,
                                                                            start=0.0, damping=0.0002))
    assert least(tmp_path, time, columns) == pytest.approx(0.0002, rel=0.05)


# The alternation of the committed record lies in the band, where the
# growing poles of the fit sit, and below the band no growing pole reaches
# the growth floor, so the record passes as it did under the floor alone.
def test_recorded_alternation_is_in_the_band(tmp_path):
    time, columns = cases.recorded()
    path = cases.write(tmp_path / "record.txt", time, columns)
    found, _, left, band = decay.judge(str(path))
    assert min(mode[1] for mode in found.values() if mode is not None) >= LIMIT
    assert 1e-6 < band < decay.FLOOR
    assert left < decay.FLOOR


# Listed miss: a growing tone within about 1% of the frequency of the supply
# mode, which is a thousand times larger at the die VDD, merges with it into
# one pole whose damping ratio stays above the limit, so it is not caught.
@pytest.mark.xfail(strict=True, reason="listed miss: a growing tone on the supply mode's frequency merges with it")
def test_growing_tone_on_the_supply_mode_fails(tmp_path):
    time, columns = recorded_with("v(vdd)", lambda time, peak: cases.tone(time, 0.959e9, 1e-5 * peak,
                                                                            start=0.0, damping=-0.001))
    assert least(tmp_path, time, columns) < LIMIT


# ----------------------------------------------------------------------------
# Synthetic records
# ----------------------------------------------------------------------------

def record(modes):
    time = cases.grid()
    return time, cases.kicked(time, modes)


@pytest.mark.parametrize("damping, passes", [(0.0049, False), (0.0051, True)])
def test_damping_just_either_side_of_the_limit(damping, passes, tmp_path):
    time, columns = record({"v(vdd)": [(0.9e9, damping, 2e-4)]})
    found = least(tmp_path, time, columns)
    assert found == pytest.approx(damping, rel=1e-3)
    assert (found >= LIMIT) == passes


@pytest.mark.parametrize("slow, fast", [(0.004, 0.02), (0.02, 0.004)])
def test_least_of_two_modes_at_one_node(slow, fast, tmp_path):
    time, columns = record({"v(out)": [(0.9e9, slow, 2e-4), (4.4e9, fast, 2e-4)]})
    assert least(tmp_path, time, columns) == pytest.approx(min(slow, fast), rel=1e-3)


def test_mode_below_0p1_ghz_is_not_counted(tmp_path):
    time, columns = record({"v(out)": [(0.09e9, 0.001, 2e-4), (0.9e9, 0.02, 2e-4)]})
    assert least(tmp_path, time, columns) == pytest.approx(0.02, rel=1e-3)
    time, columns = record({"v(out)": [(0.11e9, 0.001, 2e-4), (0.9e9, 0.02, 2e-4)]})
    assert least(tmp_path, time, columns) == pytest.approx(0.001, rel=1e-2)


# The floor is 1e-4 of the prompt peak, so a steady tone of 0.9 floors is
# not counted and one of 1.1 floors is.
@pytest.mark.parametrize("share, counted", [(0.9, False), (1.1, True)])
def test_floor_either_side(share, counted, tmp_path):
    time = cases.grid()
    columns = cases.kicked(time, {"v(out)": [(0.9e9, 0.02, 2e-4)]})
    floor = decay.FLOOR * prompt_of(time, columns)
    columns["v(vdd)"] = columns["v(vdd)"] + cases.tone(time, 2e9, share * floor, start=decay.T_START)
    found = least(tmp_path, time, columns)
    assert (found == pytest.approx(0.0, abs=1e-4)) == counted
    _, _, left, _ = decay.judge(str(tmp_path / "record.txt"))
    if not counted:
        assert left == pytest.approx(share * decay.FLOOR, rel=1e-3)


# Each case puts the least damped mode at another node and code, and the
# others at larger ratios, so a pick by order or of the largest shows.
PLACES = [
    ((0, "v(out)"), 0.006),
    ((0, "v(xpa.gate)"), 0.007),
    ((0, "v(vdd)"), 0.008),
    ((16, "v(out)"), 0.009),
    ((16, "v(xpa.gate)"), 0.010),
    ((16, "v(vdd)"), 0.011),
    ((31, "v(out)"), 0.012),
    ((31, "v(xpa.gate)"), 0.013),
    ((31, "v(vdd)"), 0.014),
]


@pytest.mark.parametrize("order", ["rising", "falling"])
def test_least_over_nodes_and_codes(tmp_path, order):
    places = PLACES if order == "rising" else [(place, 0.020 - value) for place, value in PLACES]
    records = {}
    for code in decay.CODES:
        modes = {node: [(0.9e9, value, 2e-4)] for (where, node), value in places if where == code}
        records[code] = record(modes)
    code, stdout, stderr = run(folder_of(tmp_path, records))
    assert code == 0, stderr
    figures = printed(stdout)
    expected_code = 0 if order == "rising" else 31
    assert figures["damping_min"] == pytest.approx(0.006, rel=1e-3)
    assert figures["damping_min_code"] == expected_code
    assert figures["damping_min_ghz"] == pytest.approx(0.9, rel=1e-3)
    for (where, node), value in places:
        name = {"v(out)": "out", "v(xpa.gate)": "gate", "v(vdd)": "vdd"}[node]
        assert figures[f"damping_code{where}_{name}"] == pytest.approx(value, rel=1e-3)


def test_a_quiet_node_is_printed_as_no_modes(tmp_path):
    records = {code: record({"v(vdd)": [(0.9e9, 0.02, 2e-4)]}) for code in decay.CODES}
    code, stdout, stderr = run(folder_of(tmp_path, records))
    assert code == 0, stderr
    figures = printed(stdout)
    assert figures["modes_code16_out"] == 0
    assert figures["modes_code31_gate"] == 0
    assert figures["damping_min"] == pytest.approx(0.02, rel=1e-3)


# ----------------------------------------------------------------------------
# Refused records
# ----------------------------------------------------------------------------

def good(tmp_path, name="pa_kick_code16.txt", **grid):
    time = cases.grid(**grid)
    return cases.write(tmp_path / name, time, cases.kicked(time, {"v(out)": [(0.9e9, 0.02, 2e-4)]}))


def edit(path, change):
    path.write_text(change(path.read_text()))
    return path


def replace_line(number, text):
    def change(content):
        lines = content.splitlines()
        lines[number] = text
        return "\n".join(lines) + "\n"
    return change


REFUSED = [
    ("missing", lambda path: path.unlink(), "no record"),
    ("empty", lambda path: path.write_text(""), "is empty"),
    ("no header", lambda path: edit(path, lambda text: text.split("\n", 1)[1]), "not a wrdata header"),
    ("node missing", lambda path: edit(path, lambda text: text.replace("v(vdd)", "v(vss)", 1)),
     "names v\\(vdd\\) 0 times"),
    ("short row", lambda path: edit(path, replace_line(40, " 3.9e-10 1.0 2.0")), "line 41 holds 3 values"),
    ("garbled value", lambda path: edit(path, replace_line(40, " 3.9e-10 1.0 2.0 x3")), "garbled value x3"),
    ("nan", lambda path: edit(path, replace_line(40, " 3.9e-10 1.0 2.0 nan")), "garbled value nan"),
    ("one point", lambda path: edit(path, lambda text: "\n".join(text.splitlines()[:2]) + "\n"),
     "fewer than two"),
    ("too short", lambda path: edit(path, lambda text: "\n".join(text.splitlines()[:1502]) + "\n"),
     "too short for the window"),
    ("late start", lambda path: edit(path, lambda text: "\n".join(text.splitlines()[:1] + text.splitlines()[2:]) + "\n"),
     "not at 0"),
    ("uneven grid", lambda path: edit(path, replace_line(700, " 6.985e-09 0.015 0.61 1.2")), "not on a uniform grid"),
]


@pytest.mark.parametrize("case, change, message", REFUSED, ids=[case for case, _, _ in REFUSED])
def test_refused_record(tmp_path, case, change, message):
    path = good(tmp_path)
    change(path)
    with pytest.raises(decay.DecayError, match=message):
        decay.judge(str(path))


def test_coarse_step_is_refused(tmp_path):
    path = good(tmp_path, step=20e-12)
    with pytest.raises(decay.DecayError, match="coarser than 10 ps"):
        decay.judge(str(path))


# STEP_MAX holds with a slack of 1e-3 of the step, so 10.02 ps is just past
# it and 9.99 ps just inside.
@pytest.mark.parametrize("step, refused", [(10.02e-12, True), (9.99e-12, False)])
def test_step_either_side_of_the_limit(tmp_path, step, refused):
    path = good(tmp_path, step=step, stop=20.05e-9)
    if refused:
        with pytest.raises(decay.DecayError, match="coarser than 10 ps"):
            decay.judge(str(path))
    else:
        decay.judge(str(path))


# A step of 1e-7 V in a kicked ring is not a sum of modes, but the fit
# takes it at a high order with a small residual (5.7e-4 of the window's
# RMS; 0.62 before the order was held short of full rank, when the
# full-rank pencil was singular). The comparison is held at the measured
# residual of the stepped record, with the limit set 0.1% either side of it.
@pytest.mark.parametrize("scale, refused", [(0.999, True), (1.001, False)])
def test_residual_either_side_of_the_limit(tmp_path, monkeypatch, scale, refused):
    time = cases.grid()
    values = cases.kicked(time, {"v(out)": [(0.9e9, 0.02, 2e-4)]})["v(out)"] + np.where(time > 13e-9, 1e-7, 0.0)
    window = (time >= decay.T_START) & (time <= decay.T_STOP)
    _, _, residual = decay.pencil(values[window] - values[0], cases.STEP)
    assert residual > 0
    monkeypatch.setattr(decay, "RESIDUAL", residual * scale)
    if refused:
        with pytest.raises(decay.DecayError, match="the fit leaves"):
            decay.modes(time, values, cases.STEP, 0.0)
    else:
        decay.modes(time, values, cases.STEP, 0.0)


# A ring with white noise at 1.5e-5 of its peak (3e-7 of the prompt) fills
# every singular value above the order tolerance, and the fit must still
# find the ring alone (the gate record of pa_kick at tt_27 with the 26
# one-finger instances read 0.73 of its RMS with the full-rank pencil).
def test_full_rank_record_still_fits():
    time = cases.grid()
    values = cases.kicked(time, {"v(out)": [(0.9e9, 0.011, 2e-5)]})["v(out)"]
    values = values + np.random.default_rng(1).normal(0.0, 3e-10, time.size)
    window = (time >= decay.T_START) & (time <= decay.T_STOP)
    samples = values[window] - values[0]
    depth = samples.size // 3
    hankel = np.lib.stride_tricks.sliding_window_view(samples, depth + 1)
    singular = np.linalg.svd(np.array(hankel), compute_uv=False)
    assert np.all(singular > decay.SV_TOL * singular[0])
    found, _, _ = decay.modes(time, values, cases.STEP, 1e-7, decay.GROWING * 1e-3)
    assert len(found) == 1
    assert found[0][0] == pytest.approx(0.9e9, rel=1e-3)
    assert found[0][1] == pytest.approx(0.011, rel=0.02)


def test_record_without_a_kick_is_refused(tmp_path):
    time = cases.grid()
    columns = {name: np.full(time.shape, level) for name, level in zip(cases.COLUMNS, cases.LEVELS)}
    path = cases.write(tmp_path / "flat.txt", time, columns)
    with pytest.raises(decay.DecayError, match="kick is missing"):
        decay.judge(str(path))


# A step inside the window is no sum of damped sines, and the fit of it
# leaves nearly all of its RMS.
def test_record_that_is_no_sum_of_modes_is_refused(tmp_path):
    time = cases.grid()
    columns = cases.kicked(time, {"v(out)": [(0.9e9, 0.02, 2e-4)]})
    columns["v(vdd)"] = columns["v(vdd)"] + np.where(time > 13e-9, 1e-4, 0.0)
    path = cases.write(tmp_path / "step.txt", time, columns)
    with pytest.raises(decay.DecayError, match="vdd: the fit leaves"):
        decay.judge(str(path))


def test_missing_code_fails_the_post(tmp_path):
    good(tmp_path, "pa_kick_code16.txt")
    good(tmp_path, "pa_kick_code31.txt")
    code, stdout, stderr = run(tmp_path)
    assert code == 1
    assert stdout == ""
    assert "no record" in stderr and "pa_kick_code0.txt" in stderr


def test_no_mode_anywhere_fails_the_post(tmp_path):
    time = cases.grid()
    records = {code: (time, cases.kicked(time, {})) for code in decay.CODES}
    code, stdout, stderr = run(folder_of(tmp_path, records))
    assert code == 1
    assert "no mode above 0.1 GHz" in stderr


@pytest.mark.parametrize("arguments, message", [
    (["a", "b"], "usage"),
    (["-h"], "usage"),
    (["/nonexistent/folder"], "no folder"),
])
def test_command_line_refused(arguments, message):
    code, stdout, stderr = run(*arguments)
    assert code == 1 and stdout == "" and message in stderr


def test_command_line_without_folder(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    code, _, stderr = run()
    assert code == 1 and "SIGNOFF_DIR is not set" in stderr


def test_command_line_apart(tmp_path):
    records = {code: cases.recorded() for code in decay.CODES}
    folder_of(tmp_path, records)
    done = subprocess.run([sys.executable, str(TOOL)], cwd=ROOT, capture_output=True, text=True, timeout=120,
                          env={"SIGNOFF_DIR": str(tmp_path), "PATH": "/usr/bin:/bin"})
    assert done.returncode == 0, done.stderr
    figures = printed(done.stdout)
    assert figures["damping_min"] >= LIMIT


# ----------------------------------------------------------------------------
# PA supply mode against an AC run
# ----------------------------------------------------------------------------
# The bench at tt_27 and code 16 is run twice: as pa_kick, fitted here, and
# as an AC run with a current into the die VDD, whose impedance peak has a
# half-power width of 2 zeta f. The two must agree within 2%.

HEADER = spice.typical("pa_kick at tt_27 for the tests", NETLIST)

AC = """
Iprobe 0 vdd dc 0 ac 1
.control
ac lin 4001 0.7g 1.1g
wrdata supply.txt mag(v(vdd))
.endc
"""


def bench(control):
    body = spice.bench_body("pa_kick")
    if control is not None:
        body = re.sub(r"(?s)\.control.*\.endc", control, body)
    return HEADER + body


def half_power(path):
    data = np.loadtxt(path)
    frequency, magnitude = data[:, 0], data[:, 1]
    top = int(np.argmax(magnitude))
    assert 0 < top < frequency.size - 1, "no peak inside the sweep"
    level = magnitude[top] / math.sqrt(2)
    below = np.interp(level, magnitude[:top + 1], frequency[:top + 1])
    above = np.interp(level, magnitude[top:][::-1], frequency[top:][::-1])
    return frequency[top], (above - below) / (2 * frequency[top])


@pytest.fixture(scope="module")
def supply_mode(tmp_path_factory):
    if not NETLIST.is_file():
        subprocess.run(["make", "build/netlist/pa.spice"], cwd=ROOT, check=True)
    kick = tmp_path_factory.mktemp("pa_kick")
    spice.ngspice(kick, bench(None))
    found = decay.judge(str(kick / "pa_kick_code16.txt"))[0]
    ac = tmp_path_factory.mktemp("pa_ac")
    spice.ngspice(ac, bench(AC))
    return found["vdd"], half_power(ac / "supply.txt")


def test_supply_mode_against_ac(supply_mode):
    (frequency, damping, _), (peak, width) = supply_mode
    assert frequency == pytest.approx(peak, rel=0.002)
    assert damping == pytest.approx(width, rel=0.02)


# With white noise at 1e-6 of the prompt, as in the records of pa_kick with
# the 26 one-finger instances of the follower, a fit at the order of the
# singular value tolerance left noise poles that grew above the growth floor
# (a stable ring read below 0). The order now stops at ten times the noise.
@pytest.mark.parametrize("sigma", [1e-9, 3e-9])
def test_noise_at_the_growth_floor_reads_no_growing_mode(sigma):
    time = cases.grid()
    values = cases.kicked(time, {"v(out)": [(0.9e9, 0.011, 2e-5)]})["v(out)"]
    values = values + np.random.default_rng(1).normal(0.0, sigma, time.size)
    found, _, _ = decay.modes(time, values, cases.STEP, 1e-7, decay.GROWING * 1e-3)
    assert len(found) == 1
    assert found[0][0] == pytest.approx(0.9e9, rel=1e-3)
    assert found[0][1] == pytest.approx(0.011, rel=0.02)

# ============================================================================
# test_op_guard.py        operating-point guard of the PA benches
# ============================================================================

import contextlib
import io
import re
import subprocess
import sys
import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
NETLIST = ROOT / "build" / "netlist" / "pa.spice"
CASE = ROOT / "tests" / "cases" / "pa_op_ff_85.sp"
sys.path.insert(0, str(ROOT / "tools"))
sys.path.insert(0, str(ROOT / "tests"))

import op_guard  # noqa: E402
import sparams  # noqa: E402
import spice  # noqa: E402

BENCHES = ("pa_sp", "pa_kick", "pa_idle")
FINGERS = 26

# A physical point at code 16, as pa_idle prints it at tt_27
GOOD = {"op_ivdd_ma": 2.895, "op_iout_ma": 2.895, "op_vbias_v": 0.574, "op_vout_v": 0.0144,
        "op_vdd_v": 1.1997, "op_vss_v": 0.0}


def log_text(points):
    """A run log with the op_ lines of {code: {quantity: value}}."""
    lines = ["Doing analysis at TEMP = 27.000000 and TNOM = 27.000000"]
    for code, point in points.items():
        lines += [f"{quantity}_code{code} = {value!r}" for quantity, value in point.items()]
    return "\n".join(lines) + "\n"


def points_with(code=None, **change):
    points = {code_: dict(GOOD) for code_ in op_guard.CODES}
    if code is not None:
        points[code].update(change)
    return points


def run(folder):
    stdout, stderr = io.StringIO(), io.StringIO()
    with contextlib.redirect_stdout(stdout), contextlib.redirect_stderr(stderr):
        status = op_guard.main([str(folder)])
    return status, stdout.getvalue(), stderr.getvalue()


def guard(tmp_path, points):
    (tmp_path / "run.log").write_text(log_text(points))
    status, stdout, stderr = run(tmp_path)
    assert status == 0, stderr
    return {name: int(value) for name, value in spice.printed(stdout).items()}, stderr


# ----------------------------------------------------------------------------
# Limits
# ----------------------------------------------------------------------------

def test_good_point_passes(tmp_path):
    figures, stderr = guard(tmp_path, points_with())
    assert figures == {"op_ok_code0": 1, "op_ok_code16": 1, "op_ok_code31": 1, "op_ok": 1}
    assert stderr == ""


# The output current may differ from the VDD current by 2% of it either way.
@pytest.mark.parametrize("share, ok", [(0.9801, 1), (0.9799, 0), (1.0199, 1), (1.0201, 0)])
def test_agreement_either_side(tmp_path, share, ok):
    figures, stderr = guard(tmp_path, points_with(16, op_iout_ma=GOOD["op_ivdd_ma"] * share))
    assert figures["op_ok_code16"] == ok and figures["op_ok"] == ok
    assert ("bond wire" in stderr) == (not ok)


@pytest.mark.parametrize("current, ok", [(1e-6, 1), (0.0, 0), (-1e-6, 0), (-2.618, 0)])
def test_vdd_current_must_be_positive(tmp_path, current, ok):
    figures, stderr = guard(tmp_path, points_with(16, op_ivdd_ma=current, op_iout_ma=current))
    assert figures["op_ok_code16"] == ok
    assert ("not positive" in stderr) == (not ok)


@pytest.mark.parametrize("quantity, name", [("op_vbias_v", "VBIAS"), ("op_vout_v", "OUT")])
@pytest.mark.parametrize("value, ok", [(GOOD["op_vss_v"] - 1e-6, 0), (GOOD["op_vss_v"] + 1e-6, 1),
                                       (GOOD["op_vdd_v"] - 1e-6, 1), (GOOD["op_vdd_v"] + 1e-6, 0)])
def test_rails_either_side(tmp_path, quantity, name, value, ok):
    figures, stderr = guard(tmp_path, points_with(31, **{quantity: value}))
    assert figures["op_ok_code31"] == ok and figures["op_ok"] == ok
    assert (f"{name} " in stderr) == (not ok)


# op_ok is the least over the codes, with the bad code first or last.
@pytest.mark.parametrize("bad", [0, 31])
def test_least_over_codes(tmp_path, bad):
    figures, stderr = guard(tmp_path, points_with(bad, op_ivdd_ma=-1.0, op_iout_ma=-1.0))
    good = 31 if bad == 0 else 0
    assert figures[f"op_ok_code{bad}"] == 0 and figures[f"op_ok_code{good}"] == 1
    assert figures["op_ok_code16"] == 1 and figures["op_ok"] == 0
    assert f"code {bad}:" in stderr


# ----------------------------------------------------------------------------
# Refused logs
# ----------------------------------------------------------------------------

def good_log(tmp_path):
    path = tmp_path / "run.log"
    path.write_text(log_text(points_with()))
    return path


REFUSED = [
    ("missing", lambda text: None, "no run log"),
    ("quantity missing", lambda text: re.sub(r"(?m)^op_vout_v_code16 = .*\n", "", text), "no op_vout_v_code16"),
    ("code missing", lambda text: re.sub(r"(?m)^op_\w+_code31 = .*\n", "", text), "_code31"),
    ("garbled", lambda text: text.replace("op_ivdd_ma_code0 = 2.895", "op_ivdd_ma_code0 = 2.8x5"), "garbled value"),
    ("nan", lambda text: text.replace("op_ivdd_ma_code0 = 2.895", "op_ivdd_ma_code0 = nan"), "garbled value"),
    ("twice", lambda text: text + "op_vdd_v_code16 = 1.2\n", "printed twice"),
    ("unknown", lambda text: text + "op_vgate_v_code16 = 0.6\n", "unknown quantity"),
    ("unparsed", lambda text: text + "op_vdd_v_code16 1.2\n", "unparsed line"),
    ("other code", lambda text: text + "".join(f"{q}_code7 = 1.0\n" for q in op_guard.QUANTITIES),
     "code 7 is not one of"),
]


@pytest.mark.parametrize("case, change, message", REFUSED, ids=[case for case, _, _ in REFUSED])
def test_refused_log(tmp_path, case, change, message):
    path = good_log(tmp_path)
    text = change(path.read_text())
    if text is None:
        path.unlink()
    else:
        path.write_text(text)
    status, stdout, stderr = run(tmp_path)
    assert status == 1 and stdout == ""
    assert message in stderr


def test_command_line_apart(tmp_path):
    good_log(tmp_path)
    done = subprocess.run([sys.executable, str(ROOT / "tools" / "op_guard.py")], cwd=ROOT, capture_output=True,
                          text=True, timeout=60, env={"SIGNOFF_DIR": str(tmp_path), "PATH": "/usr/bin:/bin"})
    assert done.returncode == 0, done.stderr
    assert spice.printed(done.stdout)["op_ok"] == "1"


# ----------------------------------------------------------------------------
# Configuration
# ----------------------------------------------------------------------------
# Each PA bench runs the guard first in its post step, and a plain row of
# the project's own holds op_ok at 1 on the extracted block.

def test_every_bench_is_guarded():
    config = tomllib.loads((ROOT / "signoff" / "pa.toml").read_text())
    benches = {bench["name"]: bench for bench in config["bench"]}
    for name in BENCHES:
        assert benches[name]["post"].startswith("${PYTHON_EXE:-python3} tools/op_guard.py")
        rows = [spec for spec in config["spec"] if spec["figure"] == f"{name}.op_ok"]
        assert len(rows) == 1 and rows[0]["min"] == 1 and not rows[0].get("stretch", False)
        deck = (ROOT / "benches" / f"{name}.sp").read_text()
        for code in op_guard.CODES:
            for quantity in op_guard.QUANTITIES:
                assert re.search(rf"(?m)^let {quantity}_code{code} = ", deck), (name, quantity, code)


# ----------------------------------------------------------------------------
# The PA benches in ngspice
# ----------------------------------------------------------------------------

# The committed case is the circuit of the old design, fed by an ideal
# Irep, so it runs under the control block that pa_sp had then: the same
# op_ quantities and Touchstone files, with the codes set on @irep[dc].
SCALES = {0: "iref_nom * 0.68", 16: "iref_nom", 31: "iref_nom * 1.3"}


def irep_control():
    lines = [".control", "let iref_nom = @irep[dc]"]
    for code, scale in SCALES.items():
        lines += ["", f"* code {code}",
                  f"let iref = {scale}",
                  "alter @irep[dc] = iref",
                  "op",
                  f"let iq_ma_code{code} = -1e3 * i(vvdd)",
                  f"let vbias_v_code{code} = v(vbias)",
                  f"print iq_ma_code{code} vbias_v_code{code}",
                  f"let op_ivdd_ma_code{code} = -1e3 * i(vvdd)",
                  f"let op_iout_ma_code{code} = 1e3 * i(lpkg_out)",
                  f"let op_vbias_v_code{code} = v(vbias)",
                  f"let op_vout_v_code{code} = v(out)",
                  f"let op_vdd_v_code{code} = v(vdd)",
                  f"let op_vss_v_code{code} = v(vss)",
                  f"print op_ivdd_ma_code{code} op_iout_ma_code{code} op_vbias_v_code{code}",
                  f"print op_vout_v_code{code} op_vdd_v_code{code} op_vss_v_code{code}",
                  "sp lin 1991 100meg 20g",
                  "let Rbase = 50",
                  f"wrs2p pa_sp_code{code}.s2p"]
    return "\n".join(lines + [".endc"]) + "\n"


# The option lines of every PA bench
OPTIONS = [".option reltol=1e-5", ".option noopiter", ".option rshunt=1e12"]


def options_of(bench):
    text = (ROOT / "benches" / f"{bench}.sp").read_text()
    return re.findall(r"(?m)^\.option .*$", text)


@pytest.fixture(scope="module")
def netlist():
    if not NETLIST.is_file():
        subprocess.run(["make", "build/netlist/pa.spice"], cwd=ROOT, check=True)
    return NETLIST


def case_run(folder, options):
    """The committed case at ff_85 with the option lines, then the Irep
    control block."""
    text = CASE.read_text()
    title, circuit = text.split("\n", 1)
    assert "\nIrep " in circuit and circuit.endswith("\n.end\n")
    tail = "".join(line + "\n" for line in options) + irep_control()
    deck = (spice.header(title, None, "ff_85") + circuit).replace("\n.end\n", "\n" + tail + ".end\n")
    spice.spice_run.run(folder, deck, "run")
    return folder


# The committed case reproduces the point of the review: at 1.21 times the
# nominal reference at ff_85, code 16 converges with the VDD current
# reversed and OUT below VSS, while codes 0 and 31 are good points. The
# S-parameters are still written.
@pytest.fixture(scope="module")
def bad_case(tmp_path_factory):
    return case_run(tmp_path_factory.mktemp("pa_op_ff_85"), [])


def test_bad_point_fails(bad_case):
    lines, reasons = op_guard.judge(str(bad_case))
    figures = dict(line.split(" = ") for line in lines)
    assert figures == {"op_ok_code0": "1", "op_ok_code16": "0", "op_ok_code31": "1", "op_ok": "0"}
    point = op_guard.read(str(bad_case / "run.log"))[16]
    assert point["op_ivdd_ma"] < 0 and point["op_vout_v"] < point["op_vss_v"]
    assert point["op_vdd_v"] > 1.2
    assert any(reason.startswith("code 16: current into VDD") for reason in reasons)


def test_bad_point_still_gives_its_figures(bad_case):
    figures = dict(line.split(" = ") for line in sparams.post(str(bad_case)))
    assert float(figures["s21_db_code16"]) > 6


# With the benches' tighter tolerance, gmin stepping at the start and the
# 1 Tohm shunts, the same case converges to a good point at every code.
def test_bench_options_mend_the_case(tmp_path):
    for bench in BENCHES:
        assert options_of(bench) == OPTIONS, bench
    case_run(tmp_path, OPTIONS)
    lines, reasons = op_guard.judge(str(tmp_path))
    figures = dict(line.split(" = ") for line in lines)
    assert figures == {"op_ok_code0": "1", "op_ok_code16": "1", "op_ok_code31": "1", "op_ok": "1"}, reasons
    assert reasons == []


# At tt_27 every code of every bench is a good point, and the VDD pin
# current agrees with the follower's drain current from the device itself.
@pytest.mark.parametrize("bench", ["pa_idle", "pa_sp"])
def test_benches_at_tt_27_pass(netlist, tmp_path, bench):
    deck = spice.typical(f"{bench} at tt_27 for the tests", netlist) + spice.bench_body(bench)
    spice.spice_run.run(tmp_path, deck, "run")
    lines, reasons = op_guard.judge(str(tmp_path))
    assert lines[-1] == "op_ok = 1", reasons


# ngspice reads the brackets of XM1[k] as a parameter index in an @ vector,
# so show prints each finger's drain current, and the test sums them. The
# fingers are those of the follower cell, which the PA places as XM1.
def test_vdd_pin_against_the_device(netlist, tmp_path):
    _, body = spice.subcircuit(netlist, "rfnmos_iso_w5_nf26")
    fingers = sorted(int(k) for k in re.findall(r"(?mi)^XM1\[(\d+)\]\s", "\n".join(body)))
    assert fingers == list(range(FINGERS))
    names = [f"n.xpa.xm1.xm1[{k}].nsg13_lv_nmos" for k in fingers]
    extra = "\n".join([".control", "op", "echo fingers_code31"]
                      + [f"show {name} : ids" for name in names] + [".endc", ""])
    deck = spice.typical("pa_idle at tt_27 for the tests", netlist) + spice.bench_body("pa_idle").replace("\n.end\n", "\n" + extra + ".end\n")
    stdout = spice.ngspice(tmp_path, deck, "run")
    section = stdout.split("\nfingers_code31\n", 1)[1]
    devices = re.findall(r"(?m)^\s*device\s+(\S+)\s*$", section)
    currents = re.findall(r"(?m)^\s*ids\s+(\S+)\s*$", section)
    assert len(devices) == len(currents) == FINGERS
    for device, name in zip(devices, names):
        assert name.startswith(device), (device, name)
    device = 1e3 * sum(float(current) for current in currents)
    point = op_guard.read(str(tmp_path / "run.log"))[31]
    assert point["op_ivdd_ma"] == pytest.approx(device, rel=1e-3)
    assert point["op_iout_ma"] == pytest.approx(device, rel=1e-3)

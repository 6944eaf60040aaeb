# ============================================================================
# test_matching.py        mirror ratio error and pair offset against Pelgrom
# ============================================================================

import math
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
TOOL = ROOT / "tools" / "matching.py"
sys.path.insert(0, str(ROOT / "tools"))

import matching  # noqa: E402
import spice  # noqa: E402
from spice import MODELS  # noqa: E402

MIRRORS = ("mirror_n1_l8", "mirror_n4_l8", "mirror_p1_l2", "mirror_p8_l4", "mirror_nc1_l2")
SEEDS = range(1, 31)


def post(log, cwd=ROOT, tool=TOOL):
    done = subprocess.run([sys.executable, str(tool), "mirror", str(log)], cwd=cwd,
                          capture_output=True, text=True, timeout=60)
    return done.returncode, done.stdout, done.stderr


def figures(text, name):
    return [float(value) for value in re.findall(rf"^{name}\s*=\s*(\S+)$", text, re.MULTILINE)]


def figure(text, name):
    values = figures(text, name)
    assert len(values) == 1, f"{name} printed {len(values)} times"
    return values[0]


# ----------------------------------------------------------------------------
# Benches run as signoff runs them, on the extracted cells
# ----------------------------------------------------------------------------

def extracted(cell):
    path = ROOT / "build/extracted" / f"{cell}.spice"
    assert path.is_file(), f"no {path}; build the cell and run make pex first"
    return path


def bench_deck(bench, cells, section="mos_tt", seed=None, control=None):
    """The bench at 27 C with the kit section, a seed and the extracted cells.

    The typical resistor section serves the rppd of mirror_nc1_l2."""
    lines = (ROOT / "benches" / f"{bench}.sp").read_text().splitlines()
    body = [line for line in lines[1:] if not line.startswith(".lib ")]
    head = [lines[0], f".lib {MODELS}/cornerMOSlv.lib {section}", f".lib {MODELS}/cornerRES.lib res_typ", ".temp 27"]
    head += [f".option seed={seed}"] * (seed is not None)
    head += [f'.include "{extracted(cell)}"' for cell in cells]
    text = "\n".join(head + body) + "\n"
    if control is not None:
        text = re.sub(r"(?ms)^\.control$.*?^\.endc$", lambda _: control.strip(), text)
    return text


# The post step reads run.log in the run folder, as signoff writes it.
def ngspice(folder, deck, name="deck"):
    log = spice.ngspice(folder, deck, name, timeout=120)
    (folder / "run.log").write_text(log)
    return log


# ----------------------------------------------------------------------------
# Worse of the two sides
# ----------------------------------------------------------------------------

def mirror_log(folder, cell, iin, above, below, drawn, vin=0.6, vdd=1.2):
    ports = folder / "build/mag" / cell / f"{cell}.ports"
    ports.parent.mkdir(parents=True, exist_ok=True)
    ports.write_text(f"bbox 0 0 10 10\n{drawn}\n")
    log = folder / "run.log"
    log.write_text(f"iin_{cell} = {iin}\nvin_{cell} = {vin}\nvdd_supply = {vdd}\n"
                   f"iout_above_{cell} = {above}\niout_below_{cell} = {below}\n")
    return log


RATIO_4 = "drawn ratio 4 type nmos w_in 2 w_out 8 l 8"
RATIO_1 = "drawn ratio 1 type pmos w_in 8 w_out 8 l 2"


@pytest.mark.parametrize("above, below, error, side", [
    (4.2e-5, 3.9e-5, 5.0, "above"),
    (4.1e-5, 3.8e-5, 5.0, "below"),
    (3.8e-5, 4.1e-5, 5.0, "above"),
    (3.9e-5, 4.2e-5, 5.0, "below"),
])
def test_post_takes_worse_side(tmp_path, above, below, error, side):
    log = mirror_log(tmp_path, "mirror_x", 1e-5, above, below, RATIO_4)
    code, stdout, stderr = post(log, cwd=tmp_path)
    assert code == 0, stderr
    assert figure(stdout, "ratio_error_pct") == pytest.approx(error, rel=1e-9)
    assert figure(stdout, "ratio_error_pct_mirror_x") == pytest.approx(error, rel=1e-9)
    assert f"worse side of mirror_x: {side}\n" in stdout


@pytest.mark.parametrize("above, below", [(2.0, -3.0), (-3.0, 2.0), (3.0, -2.0), (-2.0, 3.0)])
def test_worse_both_orders(above, below):
    error, side = matching.worse(above, below)
    assert error == 3.0
    assert side == ("above" if abs(above) > abs(below) else "below")


def test_just_past_limit_is_printed(tmp_path):
    log = mirror_log(tmp_path, "mirror_x", 1e-5, 1.0301e-5, 0.99e-5, RATIO_1)
    code, stdout, stderr = post(log, cwd=tmp_path)
    assert code == 0, stderr
    assert "ratio_error_pct = 3.0100\n" in stdout
    assert figure(stdout, "ratio_error_pct") > 3.0


def test_just_inside_limit(tmp_path):
    log = mirror_log(tmp_path, "mirror_x", 1e-5, 1.0299e-5, 0.99e-5, RATIO_1)
    code, stdout, stderr = post(log, cwd=tmp_path)
    assert code == 0, stderr
    assert figure(stdout, "ratio_error_pct") == pytest.approx(2.99, rel=1e-9)


def test_one_line_per_cell(tmp_path):
    mirror_log(tmp_path, "mirror_y", 1e-5, 8.1e-5, 7.9e-5, "drawn ratio 8 type pmos w_in 4 w_out 32 l 4")
    first = (tmp_path / "run.log").read_text().replace("vdd_supply = 1.2\n", "")
    log = mirror_log(tmp_path, "mirror_x", 1e-5, 1.01e-5, 0.98e-5, RATIO_1)
    log.write_text(first + log.read_text())
    code, stdout, stderr = post(log, cwd=tmp_path)
    assert code == 0, stderr
    assert figures(stdout, "ratio_error_pct") == pytest.approx([1.25, 2.0], rel=1e-9)


# ----------------------------------------------------------------------------
# Headroom: both test outputs between 0 V and vdd
# ----------------------------------------------------------------------------
# An nmos input near the top breaks the upper edge first and a pmos input
# near ground the lower one, so each edge is tried with both types.

@pytest.mark.parametrize("drawn", [RATIO_4, RATIO_1])
@pytest.mark.parametrize("vin, vdd, words", [
    (0.9001, 1.2, "puts OUT at 1.2001 V, above vdd 1.2000 V"),
    (0.2999, 1.2, "puts OUT at -0.0001 V, below 0 V"),
    (1.0001, 1.3, "above vdd 1.3000 V"),
])
def test_post_refuses_input_past_headroom(tmp_path, drawn, vin, vdd, words):
    log = mirror_log(tmp_path, "mirror_x", 1e-5, 1e-5, 1e-5, drawn, vin=vin, vdd=vdd)
    code, stdout, stderr = post(log, cwd=tmp_path)
    assert code != 0 and stdout == ""
    assert len(stderr.strip().splitlines()) == 1
    assert "mirror_x: V(IN)" in stderr and words in stderr


@pytest.mark.parametrize("vin, vdd, margin", [(0.8999, 1.2, 0.1), (0.3001, 1.2, 0.1), (0.6, 1.2, 300.0),
                                              (0.9999, 1.3, 0.1)])
def test_post_takes_input_inside_headroom(tmp_path, vin, vdd, margin):
    log = mirror_log(tmp_path, "mirror_x", 1e-5, 4e-5, 4e-5, RATIO_4, vin=vin, vdd=vdd)
    code, stdout, stderr = post(log, cwd=tmp_path)
    assert code == 0, stderr
    assert figure(stdout, "headroom_mv_mirror_x") == pytest.approx(margin, abs=1e-6)
    assert figure(stdout, "ratio_error_pct") == pytest.approx(0.0, abs=1e-9)


@pytest.mark.parametrize("vin, vdd", [(math.nan, 1.2), (0.6, math.inf), (0.3, 0.6)])
def test_headroom_refuses(vin, vdd):
    with pytest.raises(matching.MatchingError):
        matching.headroom(vin, vdd)


# ----------------------------------------------------------------------------
# Bad inputs fail with one line
# ----------------------------------------------------------------------------
# Every case but the one under test holds V(IN) and vdd lines that pass.

GOOD = "vin_mirror_x = 0.6\nvdd_supply = 1.2\n"


@pytest.mark.parametrize("text, words", [
    ("", "no iin_CELL line"),
    ("iin_mirror_x = lots\n" + GOOD, "unreadable line"),
    ("iin_mirror_x = 1e-5\niout_above_mirror_x = nan\niout_below_mirror_x = 1e-5\n" + GOOD, "unreadable line"),
    ("iin_mirror_x = 1e-5\niout_above_mirror_x = 1e-5\n" + GOOD, "lacks iout_below_mirror_x"),
    ("iout_above_mirror_x = 1e-5\niout_below_mirror_x = 1e-5\n" + GOOD, "lacks iin_mirror_x"),
    ("iin_mirror_x = 0\niout_above_mirror_x = 1e-5\niout_below_mirror_x = 1e-5\n" + GOOD, "not a positive number"),
    ("iin_mirror_x = 1e-5\niin_mirror_x = 1e-5\niout_above_mirror_x = 1e-5\niout_below_mirror_x = 1e-5\n" + GOOD,
     "printed twice"),
    ("iin_nocell = 1e-5\niout_above_nocell = 1e-5\niout_below_nocell = 1e-5\nvin_nocell = 0.6\n"
     "vdd_supply = 1.2\n", "no ports file"),
    ("iin_mirror_x = 1e-5\niout_above_mirror_x = 1e-5\niout_below_mirror_x = 1e-5\nvdd_supply = 1.2\n",
     "lacks vin_mirror_x"),
    ("iin_mirror_x = 1e-5\niout_above_mirror_x = 1e-5\niout_below_mirror_x = 1e-5\nvin_mirror_x = 0.6\n",
     "0 vdd_supply lines"),
    ("iin_mirror_x = 1e-5\niout_above_mirror_x = 1e-5\niout_below_mirror_x = 1e-5\n" + GOOD + "vdd_supply = 1.2\n",
     "2 vdd_supply lines"),
    ("iin_mirror_x = 1e-5\niout_above_mirror_x = 1e-5\niout_below_mirror_x = 1e-5\nvin_mirror_x = 0.6\n"
     "vdd_supply = high\n", "unreadable line"),
    ("iin_mirror_x = 1e-5\niout_above_mirror_x = 1e-5\niout_below_mirror_x = 1e-5\nvin_mirror_x = ?\n"
     "vdd_supply = 1.2\n", "unreadable line"),
])
def test_post_refuses(tmp_path, text, words):
    log = mirror_log(tmp_path, "mirror_x", 1e-5, 1e-5, 1e-5, RATIO_1)
    log.write_text(text)
    code, stdout, stderr = post(log, cwd=tmp_path)
    assert code != 0 and stdout == ""
    assert len(stderr.strip().splitlines()) == 1 and words in stderr


@pytest.mark.parametrize("drawn, words", [
    ("port IN m1 0 0 1 1", "0 drawn lines"),
    ("drawn type nmos w_in 2 w_out 8 l 8", "lacks ratio"),
    ("drawn ratio four type nmos w_in 2 w_out 8 l 8", "not a number"),
    ("drawn ratio 4 type nfet w_in 2 w_out 8 l 8", "not nmos or pmos"),
    ("drawn ratio 4 type nmos w_in 2 w_out 8 l", "not key and value pairs"),
    ("drawn ratio 4 type nmos w_in 2 w_out 4 l 8", "not w_out / w_in"),
    ("drawn ratio 0 type nmos w_in 2 w_out 0 l 8", "not positive"),
])
def test_drawn_line_refused(tmp_path, drawn, words):
    log = mirror_log(tmp_path, "mirror_x", 1e-5, 4e-5, 4e-5, drawn)
    code, stdout, stderr = post(log, cwd=tmp_path)
    assert code != 0 and stdout == ""
    assert len(stderr.strip().splitlines()) == 1 and words in stderr


def test_post_refuses_missing_log(tmp_path):
    code, stdout, stderr = post(tmp_path / "none.log", cwd=tmp_path)
    assert code != 0 and stdout == "" and "no run log" in stderr


def test_post_needs_a_log(tmp_path):
    environment = {key: value for key, value in os.environ.items() if key != "SIGNOFF_DIR"}
    done = subprocess.run([sys.executable, str(TOOL), "mirror"], cwd=tmp_path, env=environment,
                          capture_output=True, text=True, timeout=60)
    assert done.returncode != 0 and "SIGNOFF_DIR is not set" in done.stderr


@pytest.mark.parametrize("iin, above, below", [
    (-1e-5, 1e-5, 1e-5),
    (math.inf, 1e-5, 1e-5),
    (1e-5, math.nan, 1e-5),
    (1e-5, 1e-5, math.inf),
])
def test_side_errors_refuse(iin, above, below):
    with pytest.raises(matching.MatchingError):
        matching.side_errors(iin, above, below, 1.0)


# ----------------------------------------------------------------------------
# Hand calculation: mirror_p8_l4 from lambda near the input node
# ----------------------------------------------------------------------------
# The output current at OUT = V(IN) +- 10 mV gives lambda = dI/dV / I, and a
# linear output conductance predicts I (1 -+ 0.3 lambda) at +-0.3 V. The
# +0.3 V side does not follow it: Vsd falls to Vsg - 0.3 V, near the edge of
# saturation, where the current drops faster than lambda says, so that side
# is the worse and the prediction reads low. The -0.3 V side follows it, a
# little below the line since the output conductance falls as Vsd grows.

NEAR = """
.control
alter vout_p8_l4 dc = 0.01
op
let near_above = i(vout_p8_l4)
let near_iin = i(vsense_p8_l4)
print near_above near_iin
alter vout_p8_l4 dc = -0.01
op
let near_below = i(vout_p8_l4)
print near_below
.endc
"""


@pytest.fixture(scope="module")
def mirror_bench(tmp_path_factory):
    folder = tmp_path_factory.mktemp("mirror")
    bench = ngspice(folder, bench_deck("prim_mirror", MIRRORS))
    near = ngspice(folder / "near", bench_deck("prim_mirror", MIRRORS, control=NEAR))
    code, stdout, stderr = post(folder / "run.log")
    assert code == 0, stderr
    return bench, near, stdout


def test_bench_prints_every_mirror(mirror_bench):
    bench, _, stdout = mirror_bench
    for cell in MIRRORS:
        for name in matching.RAW:
            figure(bench, f"{name}_{cell}")
        figure(stdout, f"ratio_error_pct_{cell}")
    assert len(figures(stdout, "ratio_error_pct")) == len(MIRRORS)


def test_p8_error_matches_lambda(mirror_bench):
    _, near, stdout = mirror_bench
    ratio = matching.drawn_ratio(str(ROOT / "build/mag/mirror_p8_l4/mirror_p8_l4.ports"))
    assert ratio == 8
    above, below, iin = figure(near, "near_above"), figure(near, "near_below"), figure(near, "near_iin")

    # lambda near the input node
    middle = (above + below) / 2
    lam = (below - above) / 0.02 / middle
    assert 0 < lam < 0.2, f"lambda {lam} 1/V is no pmos in saturation"

    # linear prediction at 0.3 V
    hand_above = (middle * (1 - 0.3 * lam) / (ratio * iin) - 1) * 100
    hand_below = (middle * (1 + 0.3 * lam) / (ratio * iin) - 1) * 100
    hand, _ = matching.worse(hand_above, hand_below)

    # against the post step
    assert figure(stdout, "ratio_error_pct_mirror_p8_l4") == pytest.approx(hand, abs=0.5)
    assert figure(stdout, "error_below_pct_mirror_p8_l4") == pytest.approx(hand_below, abs=0.15)
    assert "worse side of mirror_p8_l4: above\n" in stdout


# ----------------------------------------------------------------------------
# Pelgrom: pair offset over 30 seeds against the kit's mismatch parameters
# ----------------------------------------------------------------------------
# Id/gm is dV(GA) / d ln I of the diode-connected device A, from two
# operating points 1% either side of the bench current. Seeds 1 to 30 are
# those that signoff draws for a row of 30 samples. A 30-sample sigma has a
# standard error of 13%, so the 30% tolerance is about 2.3 standard errors.

IDGM = """
.control
let ipair = @ia[dc]
let iup = ipair * 1.01
let idown = ipair * 0.99
alter ia dc = $&iup
op
let vup = v(ga)
print vup
alter ia dc = $&idown
op
let vdown = v(ga)
print vdown
.endc
"""

PAIRS = {
    "prim_pair": ("ccpair_n_l3", "sg13g2_lv_nmos", 8.0, 3.0),
    "prim_pair_p": ("ccpair_p_l1", "sg13g2_lv_pmos", 8.0, 1.0),
}


def spice_um(text):
    match = re.fullmatch(r"([-+0-9.eE]+)([un]?)", text)
    return float(match[1]) * {"u": 1.0, "n": 1e-3, "": 1e6}[match[2]]


def gate_devices(cell, gate):
    """w and l in um of every device of an extracted cell whose gate is on net gate.

    With parasitics = "rc" a net comes in pieces named GATE__*, so a device
    whose gate is on one of them counts."""
    found = []
    for line in extracted(cell).read_text().splitlines():
        words = line.split()
        if (words and words[0][0] in "XxMm" and len(words) > 5
                and (words[2] == gate or words[2].startswith(gate + "__"))):
            sizes = dict(word.split("=", 1) for word in words if "=" in word)
            found.append((spice_um(sizes["w"]), spice_um(sizes["l"])))
    return found


def offsets(folder, bench, cell):
    def one(seed):
        deck = bench_deck(bench, [cell], section="mos_tt_mismatch", seed=seed)
        return figure(ngspice(folder / f"seed{seed}", deck), "offset_mv")

    with ThreadPoolExecutor(max_workers=2) as pool:
        return list(pool.map(one, SEEDS))


@pytest.fixture(scope="module", params=sorted(PAIRS))
def pair(request, tmp_path_factory):
    bench = request.param
    cell, device, w_um, l_um = PAIRS[bench]
    folder = tmp_path_factory.mktemp(bench)

    # Id/gm at the bench current
    nominal = ngspice(folder, bench_deck(bench, [cell], control=IDGM))
    id_over_gm = abs(figure(nominal, "vup") - figure(nominal, "vdown")) / math.log(1.01 / 0.99)
    a_vt, a_beta = matching.mismatch_parameters(str(MODELS / "sg13g2_moslv_mismatch.lib"), device)
    return dict(cell=cell, w_um=w_um, l_um=l_um, a_vt=a_vt, a_beta=a_beta, id_over_gm=id_over_gm,
                predicted=matching.pelgrom_sigma_mv(a_vt, a_beta, id_over_gm, w_um, l_um),
                measured=matching.sample_sigma(offsets(folder, bench, cell)))


def test_pair_is_drawn_size(pair):
    for gate in ("GA", "GB"):
        found = gate_devices(pair["cell"], gate)
        assert sum(w for w, _ in found) == pytest.approx(pair["w_um"], rel=1e-6)
        assert all(l == pytest.approx(pair["l_um"], rel=1e-6) for _, l in found)


def test_offset_sigma_follows_pelgrom(pair):
    measured, predicted = pair["measured"], pair["predicted"]
    assert matching.agrees(measured, predicted), f"sigma {measured:.3f} mV against Pelgrom {predicted:.3f} mV"


def test_offset_sigma_planted_factor_fails(pair):
    measured, predicted = pair["measured"], pair["predicted"]
    assert not matching.agrees(2 * measured, predicted)
    assert not matching.agrees(measured / 2, predicted)
    assert not matching.agrees(measured, 2 * predicted)
    assert not matching.agrees(measured, predicted / 2)


# A factor of 2 planted on A_vt in a copy of the formula must fail the comparison.
def test_planted_factor_in_formula_fails(tmp_path, pair):
    text = TOOL.read_text()
    old = "math.sqrt(a_vt ** 2 + (id_over_gm * a_beta) ** 2)"
    assert text.count(old) == 1
    new = "math.sqrt((2 * a_vt) ** 2 + (id_over_gm * a_beta) ** 2)"
    (tmp_path / "planted.py").write_text(text.replace(old, new))
    sizes = [pair[key] for key in ("a_vt", "a_beta", "id_over_gm", "w_um", "l_um")]
    script = (f"import sys; sys.path[:0] = [{str(tmp_path)!r}, {str(TOOL.parent)!r}]; "
              f"import planted; print(planted.pelgrom_sigma_mv(*{sizes!r}))")
    done = subprocess.run([sys.executable, "-c", script], capture_output=True, text=True, timeout=60)
    assert done.returncode == 0, done.stderr
    assert not matching.agrees(pair["measured"], float(done.stdout))


# ----------------------------------------------------------------------------
# Pelgrom formula and its inputs
# ----------------------------------------------------------------------------

# ccpair_n_l3 worked out: sqrt(2) sqrt(3.9^2 + (0.1 x 5)^2) mV um / sqrt(24 um2)
PELGROM_N_L3 = math.sqrt(2) * math.sqrt(3.9 ** 2 + 0.5 ** 2) / math.sqrt(24)


def test_pelgrom_hand_value():
    assert PELGROM_N_L3 == pytest.approx(1.1350, abs=1e-4)
    assert matching.pelgrom_sigma_mv(0.0039, 0.005, 0.1, 8.0, 3.0) == pytest.approx(PELGROM_N_L3, rel=1e-9)


@pytest.mark.parametrize("device, a_vt, a_beta", [
    ("sg13g2_lv_nmos", 0.0039, 0.005),
    ("sg13g2_lv_pmos", 0.0022, 0.0033),
])
def test_mismatch_parameters_of_kit(device, a_vt, a_beta):
    found = matching.mismatch_parameters(str(MODELS / "sg13g2_moslv_mismatch.lib"), device)
    assert found == pytest.approx((a_vt, a_beta), rel=1e-12)


def test_mismatch_parameters_refused(tmp_path):
    lib = tmp_path / "mismatch.lib"
    lib.write_text(".param sg13g2_lv_nmos_delvto_mm  = 0.0039\n")
    with pytest.raises(matching.MatchingError, match="no sg13g2_lv_nmos_factuo_mm"):
        matching.mismatch_parameters(str(lib), "sg13g2_lv_nmos")
    with pytest.raises(matching.MatchingError, match="no mismatch lib"):
        matching.mismatch_parameters(str(tmp_path / "none.lib"), "sg13g2_lv_nmos")


@pytest.mark.parametrize("values", [[], [1.0], [1.0, math.nan], [1.0, math.inf]])
def test_sample_sigma_refused(values):
    with pytest.raises(matching.MatchingError):
        matching.sample_sigma(values)


def test_agrees_at_the_edges():
    assert matching.agrees(1.29, 1.0) and matching.agrees(0.71, 1.0)
    assert not matching.agrees(1.31, 1.0) and not matching.agrees(0.69, 1.0)
    with pytest.raises(matching.MatchingError):
        matching.agrees(0.0, 1.0)


# ----------------------------------------------------------------------------
# One figure a sample
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("bench, cell, name, low, high", [
    ("prim_pair", "ccpair_n_l3", "offset_mv", -5.0, 5.0),
    ("prim_pair_p", "ccpair_p_l1", "offset_mv", -5.0, 5.0),
    ("prim_units", "units_4x8", "unit_ua", 4.0, 6.0),
    ("prim_units_2x16", "units_2x16", "unit_ua", 4.0, 6.0),
])
def test_sample_bench_prints_one_figure(tmp_path, bench, cell, name, low, high):
    log = ngspice(tmp_path, bench_deck(bench, [cell], section="mos_tt_mismatch", seed=1))
    assert low < figure(log, name) < high

# ============================================================================
# test_mirror_plot.py     mirror density sweep and bare-device attempts
# ============================================================================

import math
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))

import mirror_attempts  # noqa: E402
import mirror_plot  # noqa: E402
from test_matching import bench_deck, figure, ngspice, post  # noqa: E402

from test_matching import MIRRORS  # noqa: E402


@pytest.fixture
def at_root(monkeypatch):
    monkeypatch.chdir(ROOT)


@pytest.fixture(scope="module")
def bench_figures(tmp_path_factory):
    """The post step's figures of the bench at tt_27, run as the tests run it."""
    folder = tmp_path_factory.mktemp("bench")
    ngspice(folder, bench_deck("prim_mirror", MIRRORS))
    code, stdout, stderr = post(folder / "run.log")
    assert code == 0, stderr
    return stdout


# ----------------------------------------------------------------------------
# Missing inputs
# ----------------------------------------------------------------------------

def test_refuses_missing_limits(tmp_path):
    done = subprocess.run([sys.executable, str(ROOT / "tools/mirror_plot.py"), str(tmp_path / "a.png")],
                          cwd=tmp_path, capture_output=True, text=True, timeout=60)
    assert done.returncode == 1 and done.stdout == ""
    assert done.stderr.strip() == "mirror_plot: no limits file signoff/primitives.limits.toml"
    assert not (tmp_path / "a.png").exists()


def test_refuses_missing_netlist(tmp_path, at_root, monkeypatch):
    monkeypatch.setattr(mirror_plot, "EXTRACTED", str(tmp_path))
    with pytest.raises(mirror_plot.PlotError, match="no extracted netlist .*mirror_n1_l8.spice; run make pex"):
        mirror_plot.sweep(["tt_27"], densities=(1.0,), folder=str(tmp_path / "runs"))


def test_refuses_unknown_corner(tmp_path, at_root):
    with pytest.raises(mirror_plot.PlotError, match="no corner nocorner"):
        mirror_plot.sweep(["nocorner"], densities=(1.0,), folder=str(tmp_path))


def test_refuses_deck_without_currents(tmp_path, monkeypatch):
    deck = tmp_path / "bench.sp"
    deck.write_text("title\nVdd vdd 0 1.2\n.end\n")
    with pytest.raises(mirror_plot.PlotError, match="sets no iin_ parameter"):
        mirror_plot.bench(str(deck))
    deck.write_text("title\n.param iin_x1 = 1u\nXmirror_x2 a b 0 0 mirror_x2\n.end\n")
    with pytest.raises(mirror_plot.PlotError, match="feeds no instance of mirror_x1"):
        mirror_plot.bench(str(deck))


# ----------------------------------------------------------------------------
# One point of the sweep against the bench
# ----------------------------------------------------------------------------
# The sweep point at the density of mirror_n1_l8's bench current must give
# the figure that the post step gives for the bench run as the tests run it.

def test_sweep_point_is_bench_figure(tmp_path, at_root, bench_figures):
    density = 26.0 / mirror_plot.input_width("mirror_n1_l8")
    assert density == pytest.approx(6.5)
    found = mirror_plot.sweep(["tt_27"], densities=(density,), folder=str(tmp_path))
    swept = found["tt_27"][density]["mirror_n1_l8"]
    own = found["tt_27"]["bench"]["mirror_n1_l8"]
    assert swept[0] == pytest.approx(own[0], rel=1e-9)
    for cell in MIRRORS:
        expected = figure(bench_figures, f"ratio_error_pct_{cell}")
        assert found["tt_27"]["bench"][cell][2] == pytest.approx(expected, abs=0.005)
    assert swept[2] == pytest.approx(figure(bench_figures, "ratio_error_pct_mirror_n1_l8"), abs=0.005)
    assert swept[3] * 1e3 == pytest.approx(figure(bench_figures, "headroom_mv_mirror_n1_l8"), abs=0.1)


# ----------------------------------------------------------------------------
# Headroom edge and worst corner
# ----------------------------------------------------------------------------
# Worked from the points: at 1, 2 and 4 uA/um the least margin over both corners is 0.1,
# 0.1 and -0.1 V, so the edge lies halfway from 2 to 4 in log density,
# at sqrt(8) uA/um. The pmos-like cell meets its lower edge there.

DENSITIES = (1.0, 2.0, 4.0)


def synthetic(first, second):
    points = {}
    for name, (nmos, pmos, errors) in ((first, ((0.5, 0.8, 1.0), (0.6, 0.4, 0.2), (5.0, 2.0, 1.0))),
                                       (second, ((0.4, 0.7, 0.85), (0.7, 0.5, 0.35), (3.0, 3.0, 0.5)))):
        points[name] = {"bench": {"n": (2.0, 0.7, errors[1], None), "p": (2.0, 0.5, errors[1], None)}}
        for k, density in enumerate(DENSITIES):
            points[name][density] = {"n": (density, nmos[k], errors[k], None),
                                     "p": (density, pmos[k], errors[k], None)}
    return points


@pytest.mark.parametrize("order", [("tt_27", "ss_85"), ("ss_85", "tt_27")])
def test_headroom_edge_by_hand(at_root, order):
    found = synthetic(*order)
    assert mirror_plot.headroom_edge(found, "n", DENSITIES) == pytest.approx(math.sqrt(8), rel=1e-9)
    assert mirror_plot.headroom_edge(found, "p", DENSITIES) == pytest.approx(math.sqrt(8), rel=1e-9)


def test_headroom_edge_none_and_top(at_root):
    found = synthetic("tt_27", "ss_85")
    for name in found:
        for density in DENSITIES:
            found[name][density]["n"] = (density, 1.0, 1.0, None)
            found[name][density]["p"] = (density, 0.6, 1.0, None)
    assert mirror_plot.headroom_edge(found, "n", DENSITIES) is None
    assert mirror_plot.headroom_edge(found, "p", DENSITIES) == 4.0


@pytest.mark.parametrize("order", [("tt_27", "ss_85"), ("ss_85", "tt_27")])
def test_worst_corner_both_orders(order):
    found = synthetic(*order)
    assert mirror_plot.worst_corner(found, "n") == order[1]
    assert mirror_plot.worst_corner(found, "p") == order[1]


# ----------------------------------------------------------------------------
# Attempts: the bare plain mirror against the extracted cell
# ----------------------------------------------------------------------------
# plain_l8 is mirror_n1_l8 without wiring at the bench's density, so its
# two sides at tt_27 must follow the bench within 0.25 percentage points.

def test_plain_attempt_follows_cell(tmp_path, at_root, bench_figures):
    assert mirror_attempts.ATTEMPTS["plain_l8"][0] == pytest.approx(6.5)
    found = mirror_attempts.measure(["plain_l8"], folder=str(tmp_path))
    _, above, below, _ = found["plain_l8"]["tt_27"]
    assert above == pytest.approx(figure(bench_figures, "error_above_pct_mirror_n1_l8"), abs=0.25)
    assert below == pytest.approx(figure(bench_figures, "error_below_pct_mirror_n1_l8"), abs=0.25)


def test_attempt_past_headroom_refused(tmp_path, at_root, monkeypatch):
    attempts = dict(mirror_attempts.ATTEMPTS)
    attempts["plain_l8"] = (14.0, attempts["plain_l8"][1])
    monkeypatch.setattr(mirror_attempts, "ATTEMPTS", attempts)
    with pytest.raises(mirror_plot.PlotError, match="plain_l8 at .*above vdd"):
        mirror_attempts.measure(["plain_l8"], folder=str(tmp_path))


def test_unknown_attempt_refused(tmp_path):
    done = subprocess.run([sys.executable, str(ROOT / "tools/mirror_attempts.py"), "noattempt"],
                          cwd=ROOT, capture_output=True, text=True, timeout=60)
    assert done.returncode == 1 and done.stdout == ""
    assert len(done.stderr.strip().splitlines()) == 1 and "no attempt noattempt" in done.stderr

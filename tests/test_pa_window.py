# ============================================================================
# test_pa_window.py       PA current window, netlist variants and edges
# ============================================================================

import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT    = Path(__file__).resolve().parents[1]
NETLIST = ROOT / "build" / "netlist" / "pa.spice"
sys.path.insert(0, str(ROOT / "tools"))
sys.path.insert(0, str(ROOT / "tests"))

import pa_study  # noqa: E402
import pa_window as window  # noqa: E402
import sparams  # noqa: E402
import spice  # noqa: E402
from pa_window import WindowError  # noqa: E402

CURRENTS = (2.0, 2.5, 3.0, 3.5)     # mA
SCALES   = (0.8, 1.0, 1.2, 1.4)
ORDERS   = {"ascending":  (0, 1, 2, 3),
            "descending": (3, 2, 1, 0),
            "shuffled":   (2, 0, 3, 1)}
CODES    = {0: 70 / 86, 16: 1.0, 31: 101 / 86}

FOLLOWER_LINE = re.compile(r"(?m)^XM1\[\d+\]\s.*$")
SPLIT_LINE    = re.compile(r"(?m)^XM1_(\d+) (\S+) (\S+) (\S+) (\S+) sg13_lv_nmos (.*)$")


def records(corner, name, values, **fixed):
    return [{"corner": corner, "scale": scale, "ivdd_ma": current, "op_ok": 1, name: value, **fixed}
            for scale, current, value in zip(SCALES, CURRENTS, values)]


def ordered(sweep, order):
    return [sweep[k] for k in order]


@pytest.fixture(scope="module")
def cells():
    """The PA netlist with its kit cells written out, as the tool reads it."""
    if not NETLIST.is_file():
        subprocess.run(["make", "build/netlist/pa.spice"], cwd=ROOT, check=True)
    return window.flat_netlist(NETLIST)


# ----------------------------------------------------------------------------
# Edges of one curve
# ----------------------------------------------------------------------------

# S21 is 0.1 dB short at 2.5 mA and 0.3 dB over at 3.0 mA, a quarter of the way
@pytest.mark.parametrize("order", ORDERS.values(), ids=ORDERS)
def test_bottom_edge_of_a_rising_s21(order):
    sweep = records("ss_85", "s21_db", (5.5, 5.9, 6.3, 6.6))
    edge = window.crossing(ordered(sweep, order), "s21_db", 6.0, "min", "bottom")
    assert edge == pytest.approx((2.625, 1.05))


# K is 0.05 over at 3.0 mA and 0.1 under at 3.5 mA, a third of the way
@pytest.mark.parametrize("order", ORDERS.values(), ids=ORDERS)
def test_top_edge_of_a_falling_k(order):
    sweep = records("ff_m40", "kf_min", (1.2, 1.1, 1.05, 0.9))
    edge = window.crossing(ordered(sweep, order), "kf_min", 1.0, "min", "top")
    assert edge == pytest.approx((3.0 + 0.5 / 3, 1.2 + 0.2 / 3))


# Power is 0.4 mW under at 3.0 mA and 0.2 mW over at 3.5 mA, two thirds of the way
def test_top_edge_of_a_rising_power():
    sweep = records("ff_85", "pdc_mw", (2.4, 3.0, 3.6, 4.2))
    edge = window.crossing(sweep, "pdc_mw", 4.0, "max", "top")
    assert edge == pytest.approx((3.0 + 1.0 / 3, 1.2 + 0.4 / 3))


def test_limit_just_past_the_sweep():
    short = records("ss_85", "s21_db", (5.5, 5.8, 5.9, 5.999))
    with pytest.raises(WindowError, match="no bottom edge"):
        window.crossing(short, "s21_db", 6.0, "min", "bottom")
    met = records("ss_85", "s21_db", (5.5, 5.8, 5.9, 6.0))
    assert window.crossing(met, "s21_db", 6.0, "min", "bottom") == pytest.approx((3.5, 1.4))


def test_good_side_over_the_whole_sweep():
    s21 = records("ss_85", "s21_db", (6.0, 6.2, 6.4, 6.6))
    k = records("ff_m40", "kf_min", (1.3, 1.2, 1.1, 1.0))
    assert window.crossing(s21, "s21_db", 6.0, "min", "bottom") is None
    assert window.crossing(k, "kf_min", 1.0, "min", "top") is None


def test_crossing_refusals():
    sweep = records("ss_85", "s21_db", (5.5, 5.9, 6.3, 6.6))
    sweep[3]["op_ok"] = 0
    with pytest.raises(WindowError, match="not physical"):
        window.crossing(sweep, "s21_db", 6.0, "min", "bottom")
    with pytest.raises(WindowError, match="two records"):
        window.crossing(records("ss_85", "s21_db", (5.5,)), "s21_db", 6.0, "min", "bottom")
    sweep[3]["op_ok"] = 1
    for bound, edge in (("least", "bottom"), ("min", "middle")):
        with pytest.raises(WindowError, match="unknown"):
            window.crossing(sweep, "s21_db", 6.0, bound, edge)


# ----------------------------------------------------------------------------
# Window over the corners
# ----------------------------------------------------------------------------
# Early and late curves cross their limit at scales 0.8 + 0.2 * 2 / 3 and
# 1.1 (S21), and at 0.9 and 1.1 (K).

S21_EARLY = (5.0, 6.5, 7.0, 7.2)
S21_LATE  = (5.0, 5.5, 6.5, 7.0)
K_EARLY   = (1.2, 0.8, 0.7, 0.6)
K_LATE    = (1.2, 1.1, 0.9, 0.8)


@pytest.mark.parametrize("swap", (False, True), ids=("late_at_ss_85", "late_at_ss_m40"))
def test_window_takes_the_narrowest_edges(swap):
    first, second = (S21_LATE, S21_EARLY) if swap else (S21_EARLY, S21_LATE)
    cold, typical = (K_LATE, K_EARLY) if swap else (K_EARLY, K_LATE)
    by_corner = {"ss_m40": records("ss_m40", "s21_db", first),
                 "ss_85":  records("ss_85", "s21_db", second),
                 "ff_m40": records("ff_m40", "kf_min", cold, pdc_mw=1.0),
                 "tt_m40": records("tt_m40", "kf_min", typical),
                 "ff_85":  records("ff_85", "pdc_mw", (1.0, 1.0, 1.0, 1.0))}
    edges, bottom, top = window.window(by_corner)

    early_s21, late_s21 = (2.0 + 1.0 / 3, 0.8 + 0.4 / 3), (2.75, 1.1)
    early_k, late_k = (2.25, 0.9), (2.75, 1.1)
    assert edges["s21_ss_m40"] == pytest.approx(late_s21 if swap else early_s21)
    assert edges["s21_ss_85"] == pytest.approx(early_s21 if swap else late_s21)
    assert edges["kf_ff_m40"] == pytest.approx(late_k if swap else early_k)
    assert edges["kf_tt_m40"] == pytest.approx(early_k if swap else late_k)
    assert edges["pdc_ff_m40"] is None and edges["pdc_ff_85"] is None
    assert bottom == pytest.approx(1.1)
    assert top == pytest.approx(0.9)


# 3.6 mW at the PA pin plus the DAC is the 4.0 mW limit itself
@pytest.mark.parametrize("last_mw", (3.6, 3.6 + 1e-3), ids=("at_limit", "over"))
def test_power_edge_counts_the_dac(last_mw):
    assert (window.DAC_MW, window.PDC_MAX_MW) == (0.4, 4.0)
    by_corner = {"ss_85": records("ss_85", "s21_db", S21_EARLY),
                 "ff_85": records("ff_85", "pdc_mw", (2.4, 3.0, 3.3, last_mw))}
    edges, bottom, top = window.window(by_corner)
    assert bottom == pytest.approx(0.8 + 0.4 / 3)
    if last_mw == 3.6:
        assert edges["pdc_ff_85"] is None and top is None
    else:
        t = 0.3 / 0.301
        assert edges["pdc_ff_85"] == pytest.approx((3.0 + 0.5 * t, 1.2 + 0.2 * t))
        assert top == pytest.approx(1.2 + 0.2 * t)


def test_window_needs_both_ends():
    tops = {"ff_m40": records("ff_m40", "kf_min", K_EARLY, pdc_mw=1.0),
            "tt_m40": records("tt_m40", "kf_min", K_LATE)}
    with pytest.raises(WindowError, match="one bottom and one top"):
        window.window(tops)
    with pytest.raises(WindowError, match="one bottom and one top"):
        window.window({"ss_85": records("ss_85", "s21_db", S21_EARLY)})


# ----------------------------------------------------------------------------
# Follower split as extracted
# ----------------------------------------------------------------------------
# Hand figures for 5 um fingers: drain 5 * 0.19 = 0.95 p and 5 + 0.38 um,
# outer sources 5 * 0.34 = 1.7 p and 2 * 5.34 um, inner sources as drains.

def quantity(text, unit):
    match = re.fullmatch(r"([-+.\deE]+)" + unit, text)
    assert match, f"{text} is not a number in {unit}"
    return float(match[1])


def follower_of(text):
    lines = FOLLOWER_LINE.findall(text)
    drain, gate, source, body = lines[0].split()[1:5]
    width = quantity(re.search(r"\bw=(\S+)", lines[0])[1], "u")
    return len(lines), width, (drain, gate, source, body)


def subcircuit_pa(text):
    lines = text.splitlines()
    head = next(k for k, line in enumerate(lines) if line.startswith(".subckt pa "))
    end = next(k for k, line in enumerate(lines) if line.startswith(".ends"))
    return lines[head + 1:end]


@pytest.mark.parametrize("source_ohm", (0.0, 0.5))
def test_split_follower_by_hand(cells, source_ohm):
    count, width, (drain, gate, source, body) = follower_of(cells)
    assert width == 5.0
    split = window.split_follower(cells, 12.5, source_ohm)
    inside = "\n".join(subcircuit_pa(split))

    assert not FOLLOWER_LINE.search(split)
    fingers = SPLIT_LINE.findall(inside)
    assert len(SPLIT_LINE.findall(split)) == len(fingers) == count
    assert sorted(int(f[0]) for f in fingers) == list(range(count))

    assert re.findall(r"(?m)^RG_FOLLOWER .*$", split) == [f"RG_FOLLOWER {gate} GATE_RG 12.5"]
    moved = re.findall(r"(?m)^RS_FOLLOWER .*$", split)
    if source_ohm:
        assert moved == [f"RS_FOLLOWER SOURCE_RS {source} 0.5"]
        source = body = "SOURCE_RS"
    else:
        assert moved == []

    for k, *nets, rest in fingers:
        assert nets == [drain, "GATE_RG", source, body]
        values = dict(re.findall(r"(\w+)=(\S+)", rest))
        outer = int(k) in (0, count - 1)
        assert quantity(values["ad"], "p") == pytest.approx(0.95)
        assert quantity(values["pd"], "u") == pytest.approx(5.38)
        assert quantity(values["as"], "p") == pytest.approx(1.7 if outer else 0.95)
        assert quantity(values["ps"], "u") == pytest.approx(10.68 if outer else 5.38)
        assert (values["w"], values["l"], values["ng"]) == ("5u", "0.13u", "1")


def without_third(text):
    return re.sub(r"(?m)^XM1\[3\]\s.*\n", "", text)


def narrow_third(text):
    return re.sub(r"(?m)^(XM1\[3\]\s.*)\bw=5u", r"\1w=4u", text)


def two_gates(text):
    return re.sub(r"(?m)^(XM1\[\d+\]\s.*)\bng=1\b", r"\1ng=2", text)


REFUSED = {
    "rg_zero":         (lambda text: text, 0.0, 0.0, "rg_ohm"),
    "source_negative": (lambda text: text, 10.0, -1.0, "source_ohm"),
    "no_follower":     (lambda text: FOLLOWER_LINE.sub("", text), 10.0, 0.0, "no follower"),
    "unequal_sizes":   (narrow_third, 10.0, 0.0, "differ"),
    "numbering_gap":   (without_third, 10.0, 0.0, "not numbered"),
    "two_gates":       (two_gates, 10.0, 0.0, "not numbered"),
}


@pytest.mark.parametrize("change, rg_ohm, source_ohm, message", REFUSED.values(), ids=REFUSED)
def test_split_follower_refusals(cells, change, rg_ohm, source_ohm, message):
    changed = change(cells)

    # each change hits the netlist
    assert changed != cells or rg_ohm <= 0 or source_ohm < 0
    with pytest.raises(WindowError, match=message):
        window.split_follower(changed, rg_ohm, source_ohm)


# m=2 on every XM1[k] would double the follower, and the split writes its
# fingers without m, so it refuses m
def test_split_follower_refuses_m(cells):
    doubled = re.sub(r"(?m)^(XM1\[\d+\]\s.*)\bm=1\b", r"\1m=2", cells)
    assert doubled != cells
    with pytest.raises(WindowError, match="m=2"):
        window.split_follower(doubled, 10.0)


def test_split_follower_without_ends(cells):
    with pytest.raises(WindowError):
        window.split_follower(cells.replace("\n.ends", "\n"), 10.0)


# ----------------------------------------------------------------------------
# Budget, parts and board values
# ----------------------------------------------------------------------------

PARTS = """.subckt pa IN GATE DAMP_G VSS
XRSTOP IN GATE VSS rppd w=4.0u l=0.985u m=1 b=0
XRDG IN DAMP_G VSS rppd w=1.0u l=0.515u m=1 b=0
.ends
"""


def test_budget_inside_the_pa(cells):
    inside = subcircuit_pa(window.add_budget(cells, window.BUDGET))
    for name, (kind, a, b, value) in window.BUDGET.items():
        assert inside.count(f"{kind}PAR_{name} {a} {b} {value:g}") == 1
    with pytest.raises(WindowError, match="no .ends"):
        window.add_budget(".subckt pa IN OUT\nR1 IN OUT 1\n", window.BUDGET)


def test_set_part_changes_one_value():
    assert window.set_part(PARTS, "XRSTOP", {"l": 1.1}) == PARTS.replace("l=0.985u", "l=1.1u")
    assert window.set_part(PARTS, "XRDG", {"w": 2, "m": 3}) == \
        PARTS.replace("w=1.0u l=0.515u m=1", "w=2u l=0.515u m=3")


@pytest.mark.parametrize("instance, values, message", [
    ("XRNONE", {"l": 1.0}, "0 lines"),
    ("XRD",    {"l": 1.0}, "0 lines"),
    ("XRDG",   {"nf": 2},  "no nf="),
])
def test_set_part_refusals(instance, values, message):
    with pytest.raises(WindowError, match=message):
        window.set_part(PARTS, instance, values)


def test_set_board_changes_one_value():
    board = window.BOARD.read_text()
    changed = window.set_board(board, {"l_load": "4.5n"})
    before, after = board.splitlines(), changed.splitlines()
    assert len(before) == len(after)
    differ = [(old, new) for old, new in zip(before, after) if old != new]
    assert len(differ) == 1
    assert re.fullmatch(r"\.param\s+l_load\s*=\s*\S+", differ[0][0])
    assert differ[0][1] == ".param l_load = 4.5n"


@pytest.mark.parametrize("name", ("l_none", "l", "c_in"))
def test_set_board_refusals(name):
    board = window.BOARD.read_text() + ".param c_in = 1p\n"
    with pytest.raises(WindowError, match="not one .param line"):
        window.set_board(board, {name: "1n"})


# ----------------------------------------------------------------------------
# Bias variants of the die include
# ----------------------------------------------------------------------------

FEED_IDEAL = re.compile(r"(?m)^Irep\s+rep_supply\s+vbias\s+\{iref_nom \* \(70 \+ code\) / 86\}$")


def test_fixed_bias():
    die = window.bias_variant(window.DIE.read_text(), "fixed")
    assert not re.search(r"(?m)^\.include", die)
    assert not re.search(r"(?m)^Frep\s", die)
    assert len(FEED_IDEAL.findall(die)) == 1


@pytest.mark.parametrize("kind", ("cgm", "rvdd"))
def test_reference_by_full_path(kind):
    die = window.bias_variant(window.DIE.read_text(), kind, 25e-6)
    assert re.findall(r"(?m)^\.include .*$", die) == [f".include {ROOT / 'benches' / f'pa_ref_{kind}.inc'}"]
    values = re.findall(r"(?m)^\.param ref_tt27 = (\S+)$", die)
    assert len(values) == 1 and float(values[0]) == 25e-6
    assert len(re.findall(r"(?m)^Frep\s", die)) == 1


def test_product_reference_keeps_its_current():
    text = window.DIE.read_text()
    die = window.bias_variant(text, window.PRODUCT_REF)
    assert re.findall(r"(?m)^\.include .*$", die) == [f".include {ROOT / 'benches' / 'pa_ref_vgsr.inc'}"]
    assert re.findall(r"(?m)^\.param ref_tt27 .*$", die) == re.findall(r"(?m)^\.param ref_tt27 .*$", text)


def test_bias_refusals():
    text = window.DIE.read_text()
    with pytest.raises(WindowError, match="needs its current"):
        window.bias_variant(text, "cgm")
    with pytest.raises(WindowError, match="carries 0"):
        window.bias_variant(text, "rvdd", 0.0)
    without_feed = re.sub(r"(?m)^Frep\s.*\n", "", text)
    assert without_feed != text
    with pytest.raises(WindowError, match="Frep line"):
        window.bias_variant(without_feed, "fixed")


# ----------------------------------------------------------------------------
# Printed values
# ----------------------------------------------------------------------------

def test_printed_values():
    assert window.printed_values("win_ivdd_ma_0 = 2.894804e+00\n", "run") == {"win_ivdd_ma_0": 2.894804}
    with pytest.raises(WindowError, match="unparsed value"):
        window.printed_values("win_ivdd_ma_0 = abc\n", "run")
    with pytest.raises(WindowError, match="not finite"):
        window.printed_values("win_ivdd_ma_0 = nan\n", "run")


# ----------------------------------------------------------------------------
# Window run against the pa_sp bench at tt_27
# ----------------------------------------------------------------------------
# One window run of the schematic way at the three code scales, then
# benches/pa_sp.sp outside signoff, one after the other. The window folder
# holds only a copy of the die include, so its reference goes in by full
# path as in pa_study.

@pytest.fixture(scope="module")
def runs(cells, tmp_path_factory):
    die = window.bias_variant(window.DIE.read_text(), window.PRODUCT_REF)
    found, _ = window.run_corner(tmp_path_factory.mktemp("window"), "tt_27", cells,
                                 window.BOARD.read_text(), die, tuple(CODES.values()))
    folder = tmp_path_factory.mktemp("pa_sp")
    deck = spice.header("pa_sp at tt_27 for the window test", NETLIST, "tt_27") + spice.bench_body("pa_sp")
    stdout = spice.ngspice(folder, deck)
    bench = {name: float(value) for name, value in spice.printed("\n".join(sparams.post(folder))).items()}
    bench |= {name: float(value) for name, value in re.findall(r"(?m)^(op_\w+) = (\S+)$", stdout)}
    return {record["scale"]: record for record in found}, bench


@pytest.mark.parametrize("code", CODES)
def test_window_run_matches_the_bench(runs, code):
    by_scale, bench = runs
    record = by_scale[CODES[code]]
    assert record["op_ok"] == 1
    assert record["s21_db"] == pytest.approx(bench[f"s21_db_code{code}"], abs=1e-3)
    assert record["kf_min"] == pytest.approx(bench[f"kf_min_code{code}"], abs=1e-4)


def test_window_current_matches_the_bench(runs):
    by_scale, bench = runs
    assert by_scale[1.0]["ivdd_ma"] == pytest.approx(bench["op_ivdd_ma_code16"], rel=1e-3)


# ----------------------------------------------------------------------------
# Part ranges of pa_study
# ----------------------------------------------------------------------------
# S21 of 5, 7, 7, 4 dB against 6 dB crosses at half of 0.5 to 1.0 and at a
# third of 1.5 to 2.0.

RANGE_VALUES = (0.5, 1.0, 1.5, 2.0)


def test_range_both_ends():
    low, high = pa_study.range_edge(RANGE_VALUES, (5.0, 7.0, 7.0, 4.0), 6.0)
    assert (low, high) == pytest.approx((0.75, 1.5 + 0.5 / 3))


def test_range_open_ends():
    assert pa_study.range_edge(RANGE_VALUES, (7.0, 7.0, 7.0, 4.0), 6.0) == pytest.approx((None, 1.5 + 0.5 / 3))
    assert pa_study.range_edge(RANGE_VALUES, (5.0, 7.0, 7.0, 7.0), 6.0) == pytest.approx((0.75, None))
    assert pa_study.edges_text(RANGE_VALUES, (7.0, 7.0, 7.0, 4.0), 6.0) == "<= 0.5 to 1.667"
    assert pa_study.edges_text(RANGE_VALUES, (5.0, 7.0, 7.0, 7.0), 6.0) == "0.750 to >= 2"


def test_range_never_met():
    with pytest.raises(pa_study.StudyError):
        pa_study.range_edge(RANGE_VALUES, (5.0, 5.5, 5.9, 5.999), 6.0)
    assert pa_study.edges_text(RANGE_VALUES, (5.0, 5.5, 5.9, 5.999), 6.0) == "no value of the sweep"


# A figure that dips under its limit inside the sweep leaves no one range
def test_range_that_dips_inside_the_sweep():
    with pytest.raises(pa_study.StudyError, match="not one interval"):
        pa_study.range_edge((0.5, 1.0, 1.5), (7.0, 5.0, 7.0), 6.0)

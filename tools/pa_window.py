#!/usr/bin/env python3
# ============================================================================
# pa_window.py            PA current window against S21, K and power
# ============================================================================
# Run from the project root after make build/netlist/pa.spice:
#   pa_window.py OUT [--way schematic|extracted] [--set NAME=VALUE ...]
# The circuit of pa_sp (board, package, die include and PA) is run at a list
# of bench reference scales per corner, each with an operating point and an
# .sp analysis, and the window is read off the curves: the least follower
# current that gives the S21 limit at the slow corners, and the largest at
# which K holds its limit at the cold corners and the idle power its limit
# at ff_85. The product netlist and benches are not touched; each run folder
# holds changed copies.

import argparse
import functools
import math
import re
import sys
from pathlib import Path

import numpy as np

import gate_resistance as gate
import op_guard
import pa_refs
import sparams
import spice_run

ROOT    = Path(__file__).resolve().parents[1]
NETLIST = ROOT / "build" / "netlist" / "pa.spice"
BENCH   = ROOT / "benches" / "pa_sp.sp"
BOARD   = ROOT / "benches" / "pa_board.inc"
DIE     = ROOT / "benches" / "pa_die.inc"

CORNERS = spice_run.CORNERS

# Limits of the locked rows that bound the window
S21_MIN_DB   = 6.0
KF_MIN       = 1.0
PDC_MAX_MW   = 4.0
DAC_MW       = 0.4          # the DAC's full-scale power limit, added to the PA pin
VDD          = 1.2

BOTTOM_CORNERS = ("ss_m40", "ss_85")
TOP_CORNERS    = ("ff_m40", "tt_m40")
POWER_CORNERS  = ("ff_m40", "ff_85")

# Diffusion of one finger as Magic extracts the kit's rfnmos: shared
# columns of 0.38 um, outer source columns of 0.34 um (per um of width)
SHARED_SD = 0.19
OUTER_SD  = 0.34

# Layout budget per node: the follower cell's own gate coupling (the
# 60-finger cell's, scaled to 18 fingers in review) and the wiring of the
# block
BUDGET = {
    "gate_out": ("C", "GATE_RG", "OUT",  8e-15),
    "gate_vdd": ("C", "GATE_RG", "VDD",  3e-15),
    "gate_vss": ("C", "GATE",    "VSS",  5e-15),
    "in_vss":   ("C", "IN",      "VSS", 10e-15),
    "out_vss":  ("C", "OUT",     "VSS", 50e-15),
}
BUDGET_SOURCE_OHM = 0.5

FOLLOWER = re.compile(r"(?m)^XM1\[(\d+)\]\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+sg13_lv_nmos\s+(.*)\n")


# Keys of the follower's drawn geometry beyond those of the netlist, and the
# dict whose other keys it takes
FOLLOWER_DICT = ROOT / "cells" / "rfnmos_iso_w5_nf26.tcl"
FOLLOWER_KEYS = "gate_bus 0.8 bar 4.0 iso 1"


class WindowError(Exception):
    pass


def flat_netlist(path):
    """The PA netlist with its kit cells written out as their devices."""
    try:
        return spice_run.flatten(Path(path).read_text())
    except spice_run.SpiceError as error:
        raise WindowError(f"{path}: {error}") from None


@functools.lru_cache(maxsize=None)
def follower_rg(fingers, wf, l):
    """The kit's gate network of the follower drawn as an rfnmos dict, each
    size computed once a process."""
    overrides = f"wf {wf:.3f} nf {fingers} l {l:.3f} {FOLLOWER_KEYS}"
    try:
        return gate.kit_network(FOLLOWER_DICT, overrides=overrides), overrides
    except gate.GateError as error:
        raise WindowError(str(error)) from None


# ----------------------------------------------------------------------------
# Netlist changes
# ----------------------------------------------------------------------------

def sizes(line_rest):
    return dict(re.findall(r"(\w+)=(\S+)", line_rest))


def set_part(text, instance, values):
    """Sets key=value on the one line of instance (sizes in um without unit
    letters are given their u)."""
    pattern = re.compile(rf"(?m)^({re.escape(instance)}\s.*)$")
    found = pattern.findall(text)
    if len(found) != 1:
        raise WindowError(f"{len(found)} lines of instance {instance}, not one")
    line = found[0]
    for key, value in values.items():
        if not re.search(rf"\b{key}=\S+", line):
            raise WindowError(f"{instance} has no {key}=")
        text_value = f"{value:g}u" if key in ("w", "l") else f"{value:g}"
        line = re.sub(rf"\b{key}=\S+", f"{key}={text_value}", line)
    return pattern.sub(lambda _: line, text)


def microns(word):
    """A SPICE length in um: 5u, 5e-6 or 5000n."""
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)([unm]?)", word)
    if not match:
        raise ValueError(word)
    return float(match[1]) * {"u": 1.0, "n": 1e-3, "m": 1e3, "": 1e6}[match[2]]


def follower_lines(text):
    """The follower's one-finger instances XM1[k] and their shared nets and
    sizes."""
    found = FOLLOWER.findall(text)
    if not found:
        raise WindowError("no follower lines XM1[k] D G S B sg13_lv_nmos")
    nets = {line[1:5] for line in found}
    rests = {re.sub(r"\s+", " ", line[5].strip()) for line in found}
    if len(nets) != 1 or len(rests) != 1:
        raise WindowError("the follower instances differ in nets or sizes")
    values = sizes(rests.pop())
    extra = sorted(set(values) - {"w", "l", "ng", "m"})
    if extra:
        raise WindowError(f"the follower instances set {', '.join(extra)}, which is not read")
    try:
        w, l, ng = microns(values["w"]), microns(values["l"]), int(values["ng"])
    except (KeyError, ValueError):
        raise WindowError(f"follower sizes unread: '{found[0][5]}'") from None
    if values.get("m", "1") != "1":
        raise WindowError(f"the follower instances carry m={values['m']}; repeat the instance instead")
    if ng != 1 or sorted(int(line[0]) for line in found) != list(range(len(found))):
        raise WindowError("the follower is not numbered one-finger instances XM1[0] to XM1[N-1]")
    return len(found), w, l, nets.pop()


def split_follower(text, rg_ohm, source_ohm=0.0):
    """The follower's fingers with the diffusion of the drawn cell, as
    signoff writes an extracted follower, behind rg_ohm, and with
    source_ohm between their sources and bodies and the source net."""
    fingers, wf, l, (drain, gate, source, body) = follower_lines(text)
    if rg_ohm <= 0 or source_ohm < 0:
        raise WindowError("rg_ohm must be above 0 and source_ohm not below 0")
    shared = (wf * SHARED_SD, wf + 2 * SHARED_SD)
    outer = (wf * OUTER_SD, 2 * (wf + OUTER_SD))
    lines = [f"RG_FOLLOWER {gate} GATE_RG {rg_ohm:.6g}"]
    if source_ohm > 0:
        if body != source:
            raise WindowError("the follower's body is not on its source")
        lines.append(f"RS_FOLLOWER SOURCE_RS {source} {source_ohm:.6g}")
        source = body = "SOURCE_RS"
    for k in range(fingers):
        area, perimeter = outer if k in (0, fingers - 1) else shared
        lines.append(f"XM1_{k} {drain} GATE_RG {source} {body} sg13_lv_nmos w={wf:g}u l={l:g}u ng=1 "
                     f"ad={shared[0]:.6g}p pd={shared[1]:.6g}u as={area:.6g}p ps={perimeter:.6g}u")
    return into_pa(FOLLOWER.sub("", text), lines)


def into_pa(text, lines):
    """text with lines added at the end of subcircuit pa."""
    match = re.search(r"(?mi)^\.subckt\s+pa\s.*$", text)
    if not match:
        raise WindowError("no .subckt pa in the PA netlist")
    end = re.compile(r"(?mi)^\.ends\b").search(text, match.end())
    if not end:
        raise WindowError("no .ends in the PA netlist")
    return text[:end.start()] + "\n".join(lines) + "\n" + text[end.start():]


def add_budget(text, budget):
    """Parasitics of the layout budget, placed inside subcircuit pa."""
    elements = [f"{kind}PAR_{name} {a} {b} {value:g}" for name, (kind, a, b, value) in budget.items()]
    return into_pa(text, elements)


WAYS = ("schematic", "extracted", "budget")


def variant(cells_text, way, rg_ohm):
    """The PA netlist as drawn (schematic), with the follower as extracted
    (extracted), or as extracted with the layout budget (budget)."""
    if way == "schematic":
        return cells_text
    if way == "extracted":
        return split_follower(cells_text, rg_ohm)
    if way == "budget":
        return add_budget(split_follower(cells_text, rg_ohm, BUDGET_SOURCE_OHM), BUDGET)
    raise WindowError(f"unknown way {way}")


def set_board(text, values):
    for name, value in values.items():
        pattern = re.compile(rf"(?m)^\.param\s+{re.escape(name)}\s*=\s*\S+")
        if len(pattern.findall(text)) != 1:
            raise WindowError(f"board value {name} is not one .param line")
        text = pattern.sub(f".param {name} = {value}", text)
    return text


# ----------------------------------------------------------------------------
# Deck
# ----------------------------------------------------------------------------

def circuit(bench_text):
    """The bench without its title, .lib lines and control block."""
    body = re.sub(r"(?ms)^\.control.*?^\.endc\s*$", "", bench_text.split("\n", 1)[1])
    body = re.sub(r"(?m)^\.lib .*$", "", body)
    body = re.sub(r"(?m)^\.end\s*$", "", body)
    return body


PRODUCT_REF  = "vgsr"
REF_INCLUDE  = re.compile(r"(?m)^\.include pa_ref_(\w+)\.inc\s*$")
REF_TT27     = re.compile(r"(?m)^\.param ref_tt27 = \S+\s*$")
FEED         = re.compile(r"(?m)^Frep\s+rep_supply\s+vbias\s+vref_sense\s+"
                          r"\{iref_nom / ref_tt27 \* \(70 \+ code\) / 86\}\s*$")


def bias_variant(die_text, kind, ref_tt27=None):
    """The die include with the replica fed from reference kind through the
    gain of the product include, refitted to the kind's current at tt_27
    (ref_tt27, A), or from an ideal current (fixed). The reference is
    included by its full path, since the run folder holds only a copy."""
    for pattern, what in ((REF_INCLUDE, "reference include"), (REF_TT27, "ref_tt27 line"), (FEED, "Frep line")):
        if len(pattern.findall(die_text)) != 1:
            raise WindowError(f"the die include has no one {what}")
    if kind == "fixed":
        die_text = REF_INCLUDE.sub("", die_text)
        return FEED.sub("Irep        rep_supply  vbias       {iref_nom * (70 + code) / 86}", die_text)
    include = ROOT / "benches" / f"pa_ref_{kind}.inc"
    if not include.is_file():
        raise WindowError(f"no reference {include}")
    die_text = REF_INCLUDE.sub(f".include {include}", die_text)
    if ref_tt27 is not None:
        if not ref_tt27 > 0:
            raise WindowError(f"reference {kind} carries {ref_tt27} A at tt_27")
        die_text = REF_TT27.sub(f".param ref_tt27 = {ref_tt27:.9g}", die_text)
    elif kind != PRODUCT_REF:
        raise WindowError(f"reference {kind} needs its current at tt_27")
    return die_text


def control(scales, kind=PRODUCT_REF):
    # the reference's gain or the ideal current is scaled
    knob = "@irep[dc]" if kind == "fixed" else "@frep[gain]"
    lines = [".control", f"let iref_nom = {knob}"]
    for k, scale in enumerate(scales):
        lines += [f"let iref = iref_nom * {scale:.6g}",
                  f"alter {knob} = iref",
                  "op",
                  f"let win_ivdd_ma_{k} = -1e3 * i(vvdd)",
                  f"let win_iout_ma_{k} = 1e3 * i(lpkg_out)",
                  f"let win_vbias_v_{k} = v(vbias)",
                  f"let win_vout_v_{k} = v(out)",
                  f"let win_vdd_v_{k} = v(vdd)",
                  f"let win_vss_v_{k} = v(vss)",
                  f"let win_iref_ua_{k} = {'1e6 * iref' if kind == 'fixed' else '1e6 * i(vref_sense)'}",
                  f"let win_irep_ua_{k} = -1e6 * i(vrep)",
                  f"print win_ivdd_ma_{k} win_iout_ma_{k} win_vbias_v_{k} win_vout_v_{k} win_vdd_v_{k} win_vss_v_{k}",
                  f"print win_iref_ua_{k} win_irep_ua_{k}",
                  "sp lin 1991 100meg 20g",
                  "let Rbase = 50",
                  f"wrs2p window_{k}.s2p"]
    lines += [".endc", ".end"]
    return "\n".join(lines)


def deck(corner, cells_text, board_text, die_text, scales, kind=PRODUCT_REF):
    if corner not in CORNERS:
        raise WindowError(f"unknown corner {corner}")
    body = circuit(BENCH.read_text())
    body = body.replace("$ROOT/benches/pa_board.inc", "pa_board.inc")
    body = body.replace("$ROOT/benches/pa_die.inc", "pa_die.inc")
    if "pa_board.inc" not in body or "pa_die.inc" not in body:
        raise WindowError(f"{BENCH} does not include pa_board.inc and pa_die.inc")
    head = [f"* pa_window {corner}"] + spice_run.models(*CORNERS[corner]) + [".include cells.spice"]
    return "\n".join(head) + "\n" + body + "\n" + control(scales, kind) + "\n"


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

def printed_values(stdout, folder):
    values = {}
    for name, value in re.findall(r"(?m)^(win_\w+)\s*=\s*(\S+)", stdout):
        try:
            values[name] = float(value)
        except ValueError:
            raise WindowError(f"{folder}: unparsed value {name} = {value}") from None
        if not math.isfinite(values[name]):
            raise WindowError(f"{folder}: {name} is not finite")
    return values


def run_corner(folder, corner, cells_text, board_text, die_text, scales, kind=PRODUCT_REF):
    """One record per scale: the operating point and the S-parameter figures."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    for old in folder.glob("window_*.s2p"):
        old.unlink()
    (folder / "cells.spice").write_text(cells_text)
    (folder / "pa_board.inc").write_text(board_text)
    (folder / "pa_die.inc").write_text(die_text)
    try:
        stdout, cpu = spice_run.run(folder, deck(corner, cells_text, board_text, die_text, scales, kind), "run")
    except spice_run.SpiceError as error:
        raise WindowError(str(error)) from None
    values = printed_values(stdout, folder)

    records = []
    for k, scale in enumerate(scales):
        try:
            op = {key: values[f"win_{key}_{k}"] for key in ("ivdd_ma", "iout_ma", "vbias_v", "vout_v", "vdd_v", "vss_v", "iref_ua", "irep_ua")}
        except KeyError as missing:
            raise WindowError(f"{folder}: {missing.args[0]} not printed") from None
        path = folder / f"window_{k}.s2p"
        try:
            found = sparams.figures(*sparams.read(path), str(path))
        except sparams.SparamError as error:
            raise WindowError(str(error)) from None
        record = {"corner": corner, "scale": scale, **op, "pdc_mw": VDD * op["ivdd_ma"]}
        # the benches' own operating-point guard
        record["op_ok"] = int(not op_guard.faults({f"op_{key}": op[key] for key in
                                                   ("ivdd_ma", "iout_ma", "vbias_v", "vout_v", "vdd_v", "vss_v")}))
        for name, value, where in found:
            record[name] = value
            if where is not None:
                record[f"{name}_ghz"] = where / 1e9
        records.append(record)
    return records, cpu


# ----------------------------------------------------------------------------
# Window
# ----------------------------------------------------------------------------
# Each curve is read against the follower current. The edge is the linear
# interpolation between the two records that straddle the limit. A curve
# that stays on the good side over the whole sweep has its edge beyond the
# sweep (None), and one that stays on the bad side leaves no window in it.

def crossing(records, name, limit, bound, edge):
    """Follower current (mA) and scale where figure name leaves its side of
    limit (bound "min" or "max"), going up in current from the bad side to
    the good one (edge "bottom") or from the good side to the bad one (edge
    "top"); None where the whole sweep is on the good side."""
    if bound not in ("min", "max") or edge not in ("bottom", "top"):
        raise WindowError(f"bound {bound} or edge {edge} unknown")
    points = sorted(records, key=lambda r: r["ivdd_ma"])
    if len(points) < 2:
        raise WindowError("a window edge needs at least two records")
    bad = [r for r in points if not r["op_ok"]]
    if bad:
        raise WindowError(f"{bad[0]['corner']}: operating point not physical at scale {bad[0]['scale']:g}")
    margin = [(r[name] - limit) if bound == "min" else (limit - r[name]) for r in points]
    for k in range(len(points) - 1):
        a, b = margin[k], margin[k + 1]
        if (a < 0 <= b) if edge == "bottom" else (a >= 0 > b):
            low, high = points[k], points[k + 1]
            t = a / (a - b)
            return (low["ivdd_ma"] + t * (high["ivdd_ma"] - low["ivdd_ma"]),
                    low["scale"] + t * (high["scale"] - low["scale"]))
    if all(m >= 0 for m in margin):
        return None
    first, last = points[0], points[-1]
    raise WindowError(f"{first['corner']}: {name} gives no {edge} edge at {limit:g} from "
                      f"{first['ivdd_ma']:.3f} mA ({first[name]:.4g}) to {last['ivdd_ma']:.3f} mA ({last[name]:.4g})")


def window(by_corner, dac_mw=DAC_MW):
    """Edges per corner as (current mA, scale) or None beyond the sweep, and
    the bottom and top scales of the window, each None where no corner
    bounds it inside the sweep."""
    edges = {}
    for corner in BOTTOM_CORNERS:
        if corner in by_corner:
            edges[f"s21_{corner}"] = crossing(by_corner[corner], "s21_db", S21_MIN_DB, "min", "bottom")
    for corner in TOP_CORNERS:
        if corner in by_corner:
            edges[f"kf_{corner}"] = crossing(by_corner[corner], "kf_min", KF_MIN, "min", "top")
    for corner in POWER_CORNERS:
        if corner in by_corner:
            shifted = [dict(r, pdc_total_mw=r["pdc_mw"] + dac_mw) for r in by_corner[corner]]
            edges[f"pdc_{corner}"] = crossing(shifted, "pdc_total_mw", PDC_MAX_MW, "max", "top")
    if not any(k.startswith("s21_") for k in edges) or all(k.startswith("s21_") for k in edges):
        raise WindowError("the window needs at least one bottom and one top corner")
    bottom = [v[1] for k, v in edges.items() if k.startswith("s21_") and v is not None]
    top = [v[1] for k, v in edges.items() if not k.startswith("s21_") and v is not None]
    return edges, (max(bottom) if bottom else None), (min(top) if top else None)


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

def parse_sets(items):
    parts, board = {}, {}
    for item in items:
        name, equals, value = item.partition("=")
        if not equals:
            raise WindowError(f"--set {item}: not NAME=VALUE")
        if "." in name:
            instance, key = name.split(".", 1)
            try:
                parts.setdefault(instance, {})[key] = float(value)
            except ValueError:
                raise WindowError(f"--set {item}: not a number") from None
        else:
            board[name] = value
    return parts, board


def main(arguments):
    parser = argparse.ArgumentParser(prog="pa_window.py")
    parser.add_argument("out")
    parser.add_argument("--way", choices=WAYS, default="schematic")
    parser.add_argument("--bias", choices=("fixed",) + pa_refs.KINDS, default=PRODUCT_REF)
    parser.add_argument("--rg", type=float, default=None,
                        help="ohm in series with the split follower's gate; the kit's rg_ohm if not given")
    parser.add_argument("--corners", default=",".join(BOTTOM_CORNERS + TOP_CORNERS + POWER_CORNERS[1:]))
    parser.add_argument("--scales", default="0.5,0.6,0.7,0.8,0.9,1.0,1.1,1.2,1.3,1.4,1.6,1.8,2.0,2.3,2.6,3.0")
    parser.add_argument("--set", action="append", default=[], metavar="PART.KEY=VALUE or BOARDPARAM=VALUE")
    options = parser.parse_args(arguments)
    try:
        scales = [float(s) for s in options.scales.split(",")]
        parts, board_values = parse_sets(options.set)
        if not NETLIST.is_file():
            raise WindowError(f"no {NETLIST.relative_to(ROOT)}; run make build/netlist/pa.spice")
        cells = flat_netlist(NETLIST)
        for instance, values in parts.items():
            cells = set_part(cells, instance, values)
        rg = options.rg
        if rg is None and options.way != "schematic":
            fingers, wf, l, _ = follower_lines(cells)
            rg = follower_rg(fingers, wf, l)[0]["rg_ohm"]
            print(f"rg_ohm = {rg:.4f}")
        cells = variant(cells, options.way, rg)
        board = set_board(BOARD.read_text(), board_values)
        ref_tt27 = None
        if options.bias not in ("fixed", PRODUCT_REF):
            try:
                ref_tt27 = pa_refs.measure(options.bias, "tt_27", Path(options.out) / "ref")["current"]
            except pa_refs.RefError as error:
                raise WindowError(str(error)) from None
        die = bias_variant(DIE.read_text(), options.bias, ref_tt27)

        by_corner = {}
        for corner in options.corners.split(","):
            records, cpu = run_corner(Path(options.out) / corner, corner, cells, board, die, scales, options.bias)
            by_corner[corner] = records
            for r in records:
                print(f"{corner} scale {r['scale']:.3f} iref_ua {r['iref_ua']:.3f} irep_ua {r['irep_ua']:.3f} "
                      f"iq_ma {r['ivdd_ma']:.4f} pdc_mw {r['pdc_mw']:.4f} "
                      f"vbias_v {r['vbias_v']:.4f} s21_db {r['s21_db']:.4f} kf_min {r['kf_min']:.4f} "
                      f"({r['kf_min_ghz']:.2f} GHz) kf_min_wide {r['kf_min_wide']:.4f} "
                      f"delta_max_wide {r['delta_max_wide']:.4f} op_ok {r['op_ok']}")
            print(f"{corner} cpu_s {cpu:.2f}")
        edges, bottom, top = window(by_corner)
        for name, edge in edges.items():
            print(f"edge_{name} = " + (f"{edge[0]:.4f} mA at scale {edge[1]:.4f}" if edge else "beyond the sweep"))
        print("window_bottom_scale = " + (f"{bottom:.4f}" if bottom is not None else f"below {scales[0]:g}"))
        print("window_top_scale = " + (f"{top:.4f}" if top is not None else f"above {scales[-1]:g}"))
        if bottom is not None and top is not None:
            print(f"window_ratio = {top / bottom:.4f}")
    except WindowError as error:
        print(f"pa_window.py: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))

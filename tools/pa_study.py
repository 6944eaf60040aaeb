#!/usr/bin/env python3
# ============================================================================
# pa_study.py             PA window, part ranges and reference study
# ============================================================================
# Run from the project root after make build/netlist/pa.spice:
#   pa_study.py OUT
# Prints the tables of the PA design document, Sections 9 to 11, from runs
# of tools/pa_window.py in OUT. Scales are of the nominal replica current
# (iref_nom of benches/pa_die.inc); codes 0, 16 and 31 are 70, 86 and 101
# units of 86, and code 31 with a 3 sigma replica offset is 1.16 times code
# 31.

import concurrent.futures
import sys
from pathlib import Path

import pa_refs
import pa_window as window

WORKERS  = 4
SWEEP    = (0.6, 0.7, 0.8, 0.85, 0.9, 0.95, 1.0, 1.05, 1.1, 1.2, 1.3, 1.5, 1.8, 2.2, 2.6, 3.0)
CODES    = {"0": 70 / 86, "16": 1.0, "31": 101 / 86, "31+3s": 101 / 86 * 1.16}
WAYS     = ("schematic", "extracted", "budget")
RANGES   = {"XRSTOP.l": (0.6, 0.7, 0.8, 0.9, 0.985, 1.1, 1.2, 1.4, 1.6, 2.0),
            "XRDG.l":   (0.5, 0.6, 0.8, 1.0, 1.5, 2.0, 3.0, 5.0),
            "XRDS.l":   (0.5, 0.6, 0.765, 0.9, 1.1, 1.4, 2.0, 3.0)}
KINDS    = ("fixed",) + pa_refs.KINDS


class StudyError(Exception):
    pass


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

def texts(way, kind, ref_tt27=None, parts=None):
    cells = window.flat_netlist(window.NETLIST)
    for name, value in (parts or {}).items():
        instance, key = name.split(".")
        cells = window.set_part(cells, instance, {key: value})
    rg = None
    if way != "schematic":
        fingers, wf, l, _ = window.follower_lines(cells)
        rg = window.follower_rg(fingers, wf, l)[0]["rg_ohm"]
    cells = window.variant(cells, way, rg)
    die = window.bias_variant(window.DIE.read_text(), kind, ref_tt27)
    return cells, window.BOARD.read_text(), die


def job(arguments):
    folder, corner, way, kind, ref_tt27, parts, scales = arguments
    cells, board, die = texts(way, kind, ref_tt27, parts)
    return window.run_corner(folder, corner, cells, board, die, scales, kind)[0]


def run_all(jobs):
    with concurrent.futures.ProcessPoolExecutor(WORKERS) as pool:
        return list(pool.map(job, jobs))


def references(out):
    currents = {}
    for kind in pa_refs.KINDS:
        try:
            currents[kind] = pa_refs.currents(kind, Path(out) / "refs")
        except pa_refs.RefError as error:
            raise StudyError(str(error)) from None
    return currents


# ----------------------------------------------------------------------------
# Tables
# ----------------------------------------------------------------------------

def window_table(out, ref_tt27):
    lines = ["", "window: edges as follower current and scale of the nominal replica current"]
    corners = window.BOTTOM_CORNERS + window.TOP_CORNERS + window.POWER_CORNERS[1:]
    cases = [(way, "vgsr") for way in WAYS] + [("budget", "fixed")]
    jobs = [(Path(out) / "window" / f"{way}_{kind}" / corner, corner, way, kind,
             None, None, SWEEP) for way, kind in cases for corner in corners]
    results = iter(run_all(jobs))
    for way, kind in cases:
        by_corner = {corner: next(results) for corner in corners}
        edges, bottom, top = window.window(by_corner)
        lines.append(f"{way} {kind}")
        for name, edge in edges.items():
            lines.append(f"  {name:14s} " + (f"{edge[0]:.3f} mA, scale {edge[1]:.4f}" if edge else "beyond the sweep"))
        ratio = f"{top / bottom:.4f}" if bottom and top else "open at one end"
        lines.append(f"  bottom {bottom}, top {top}, ratio {ratio}")
        nominal = {corner: next(r for r in by_corner[corner] if r["scale"] == 1.0) for corner in corners}
        lines.append("  at scale 1: " + ", ".join(f"{c} {r['ivdd_ma']:.3f} mA S21 {r['s21_db']:.3f} K {r['kf_min']:.4f}"
                                                  for c, r in nominal.items()))
    return lines


def codes_table(out, ref_tt27):
    lines = ["", "nine corners at codes 0, 16, 31 and 31 with +3 sigma, vgsr reference"]
    scales = tuple(CODES.values())
    jobs = [(Path(out) / "codes" / way / corner, corner, way, "vgsr", None, None, scales)
            for way in ("schematic", "budget") for corner in window.CORNERS]
    results = iter(run_all(jobs))
    for way in ("schematic", "budget"):
        lines.append(f"{way}: corner, code, Iq mA, S21 dB, least K (GHz), least K to 20 GHz, "
                     f"largest |Delta| to 20 GHz, PA pin plus 0.4 mW")
        for corner in window.CORNERS:
            for code, record in zip(CODES, next(results)):
                lines.append(f"  {corner:7s} {code:6s} {record['ivdd_ma']:.3f} {record['s21_db']:.3f} "
                             f"{record['kf_min']:.4f} ({record['kf_min_ghz']:.2f}) {record['kf_min_wide']:.4f} "
                             f"{record['delta_max_wide']:.4f} {record['pdc_mw'] + window.DAC_MW:.3f} "
                             f"op_ok {record['op_ok']}")
    return lines


def range_edge(values, figures, limit):
    """Values of the part between which the figure holds its limit (min),
    interpolated; None at an end that the sweep does not close."""
    inside = [f >= limit for f in figures]
    if not any(inside):
        raise StudyError("the figure misses its limit over the whole sweep")
    first, last = inside.index(True), len(inside) - 1 - inside[::-1].index(True)
    if not all(inside[first:last + 1]):
        raise StudyError("the figure leaves its limit inside the range, which is then not one interval")
    low = high = None
    if first > 0:
        a, b = figures[first - 1] - limit, figures[first] - limit
        low = values[first - 1] + a / (a - b) * (values[first] - values[first - 1])
    if last < len(values) - 1:
        a, b = figures[last] - limit, figures[last + 1] - limit
        high = values[last] + a / (a - b) * (values[last + 1] - values[last])
    return low, high


def ranges_table(out):
    lines = ["", "part ranges, budget way, vgsr: S21 at ss_85 code 16 and K at ff_m40 code 31 "
             "and code 31 with +3 sigma"]
    jobs = []
    for name, values in RANGES.items():
        for value in values:
            tag = f"{name.replace('.', '_')}_{value:g}"
            jobs.append((Path(out) / "ranges" / tag / "ss_85", "ss_85", "budget", "vgsr", None, {name: value}, (1.0,)))
            jobs.append((Path(out) / "ranges" / tag / "ff_m40", "ff_m40", "budget", "vgsr", None, {name: value},
                         (CODES["31"], CODES["31+3s"])))
    results = iter(run_all(jobs))
    for name, values in RANGES.items():
        s21, k31, k3s = [], [], []
        lines.append(name)
        for value in values:
            slow, fast = next(results), next(results)
            s21.append(slow[0]["s21_db"])
            k31.append(fast[0]["kf_min"])
            k3s.append(fast[1]["kf_min"])
            lines.append(f"  {value:6g}  S21 {s21[-1]:.3f}  K31 {k31[-1]:.4f}  K31+3s {k3s[-1]:.4f}")
        lines.append(f"  S21 >= 6 for {edges_text(values, s21, 6.0)}; K31 >= 1 for {edges_text(values, k31, 1.0)}; "
                     f"K31+3s >= 1 for {edges_text(values, k3s, 1.0)}")
    return lines


def edges_text(values, figures, limit):
    try:
        low, high = range_edge(values, figures, limit)
    except StudyError:
        return "no value of the sweep"
    return (f"{low:.3f}" if low is not None else f"<= {values[0]:g}") + " to " + \
           (f"{high:.3f}" if high is not None else f">= {values[-1]:g}")


def reference_table(out, currents):
    lines = ["", "reference study, budget way: reference current over tt_27, S21 at ss_m40 and ss_85 "
             "(code 16), K at ff_m40 (code 31, and +3 sigma), PA pin plus 0.4 mW at ff_85 and ff_m40"]
    ref_tt27 = {kind: values["tt_27"] for kind, values in currents.items()}
    for kind, values in currents.items():
        lines.append(f"{kind}: " + ", ".join(f"{c} {v / values['tt_27']:.3f}" for c, v in values.items()))
    points = (("ss_m40", (1.0,)), ("ss_85", (1.0,)), ("ff_m40", (1.0, CODES["31"], CODES["31+3s"])),
              ("ff_85", (1.0,)))
    jobs = [(Path(out) / "refs_pa" / kind / corner, corner, "budget", kind,
             None if kind in ("fixed", window.PRODUCT_REF) else ref_tt27[kind], None, scales)
            for kind in KINDS for corner, scales in points]
    results = iter(run_all(jobs))
    for kind in KINDS:
        found = {corner: next(results) for corner, _ in points}
        lines.append(f"  {kind:6s} S21 ss_m40 {found['ss_m40'][0]['s21_db']:.3f}  S21 ss_85 {found['ss_85'][0]['s21_db']:.3f}"
                     f"  K31 ff_m40 {found['ff_m40'][1]['kf_min']:.4f}  K31+3s {found['ff_m40'][2]['kf_min']:.4f}"
                     f"  pdc ff_85 {found['ff_85'][0]['pdc_mw'] + window.DAC_MW:.3f}"
                     f"  pdc ff_m40 {found['ff_m40'][0]['pdc_mw'] + window.DAC_MW:.3f}"
                     f"  Iq ss_85 {found['ss_85'][0]['ivdd_ma']:.3f} ff_85 {found['ff_85'][0]['ivdd_ma']:.3f}")
    return lines


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

def main(arguments):
    if len(arguments) != 1 or arguments[0].startswith("-"):
        print("usage: pa_study.py OUT", file=sys.stderr)
        return 2
    out = Path(arguments[0])
    try:
        currents = references(out)
        ref_tt27 = {kind: values["tt_27"] for kind, values in currents.items()}
        lines = window_table(out, ref_tt27) + codes_table(out, ref_tt27) + ranges_table(out) \
            + reference_table(out, currents)
    except (StudyError, window.WindowError) as error:
        print(f"pa_study.py: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))

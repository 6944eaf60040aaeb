#!/usr/bin/env python3
# ============================================================================
# pa_refs.py              DAC reference candidates at the nine corners
# ============================================================================
# Run from the project root:
#   pa_refs.py [KIND ...]

import concurrent.futures
import math
import re
import sys
from pathlib import Path

import spice_run

ROOT    = Path(__file__).resolve().parents[1]
BENCHES = ROOT / "benches"
OUT     = ROOT / "build" / "pa_refs"

# ----------------------------------------------------------------------------
# Candidates and corners
# ----------------------------------------------------------------------------

KINDS = ("cgm", "vgsr", "rvdd")

CORNERS = spice_run.CORNERS

VDD       = 1.2         # V, the including deck's vdd
RAMP_STEP = 0.01        # V, supply sweep of the start-up check
RAMP_TOL  = 0.01        # relative, ramped against op current
WORKERS   = 2

# rppd against typical, from the review's sheet resistance and tc1
REVIEW_R = {"ss_85": 1.112, "ff_m40": 0.891}

NUMBER = re.compile(r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?")


class RefError(Exception):
    pass


# ----------------------------------------------------------------------------
# Deck
# ----------------------------------------------------------------------------
# The supply is also swept up from 0 V, each point starting from the one
# below, and its last point must give the op's current, so a second state
# held by a start-up that stays on fails the run. The kit models start both
# loops in op and ramp even with the kick device taken out, so this does not
# show that the start-up is needed or sufficient on silicon.

def deck(kind, corner, probes=()):
    include = BENCHES / f"pa_ref_{kind}.inc"
    if not include.is_file():
        raise RefError(f"{kind} {corner}: no include {include}")
    lines = [f"pa_refs {kind} at {corner}"] + spice_run.models(*CORNERS[corner])
    lines += [f".param vdd = {VDD:g}",
              f".include {include}",
              ".control",
              "set numdgt=10",
              "op",
              "print i(vref_sense)",
              "let ref_power = -v(ref_vdd) * i(vref_supply)",
              "print ref_power"]
    lines += [f"print {probe}" for probe in probes]
    lines += [f"dc vref_supply 0 {VDD:g} {RAMP_STEP:g}",
              f"meas dc ref_ramp find i(vref_sense) at={VDD:g}",
              ".endc",
              ".end"]
    return "\n".join(lines) + "\n"


# ----------------------------------------------------------------------------
# Output
# ----------------------------------------------------------------------------

def printed(text, name, where):
    values = re.findall(rf"(?im)^\s*{re.escape(name)}\s*=\s*(\S+)\s*$", text)
    if len(values) != 1:
        raise RefError(f"{where}: {name} is printed {len(values)} times, not once")
    if not NUMBER.fullmatch(values[0]) or not math.isfinite(float(values[0])):
        raise RefError(f"{where}: {name} is '{values[0]}', not a number")
    return float(values[0])


def parse(text, where, probes=()):
    """Current, supply power and ramped current of one run, with probes."""
    values = {"current": printed(text, "i(vref_sense)", where),
              "power":   printed(text, "ref_power", where),
              "ramp":    printed(text, "ref_ramp", where)}
    for probe in probes:
        values[probe] = printed(text, probe, where)

    if not values["current"] > 0:
        raise RefError(f"{where}: i(vref_sense) is {values['current']:g} A, not positive")
    if not values["power"] > 0:
        raise RefError(f"{where}: supply power is {values['power']:g} W, not positive")
    if abs(values["ramp"] / values["current"] - 1) > RAMP_TOL:
        raise RefError(f"{where}: the supply ramp ends at {values['ramp']:g} A against "
                       f"{values['current']:g} A at the op, so the loop did not start")
    return values


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

def measure(kind, corner, out=OUT, probes=()):
    if kind not in KINDS:
        raise RefError(f"unknown kind '{kind}', not one of {', '.join(KINDS)}")
    if corner not in CORNERS:
        raise RefError(f"{kind}: unknown corner '{corner}'")
    folder = Path(out) / f"{kind}_{corner}"
    where = f"{kind} {corner} ({folder / 'run.log'})"
    try:
        text, _ = spice_run.run(folder, deck(kind, corner, probes), "run")
    except spice_run.SpiceError as error:
        raise RefError(f"{kind} {corner}: {error}") from None
    return parse(text, where, probes)


def measure_all(kind, out=OUT):
    with concurrent.futures.ThreadPoolExecutor(WORKERS) as pool:
        runs = {corner: pool.submit(measure, kind, corner, out) for corner in CORNERS}
        return {corner: run.result() for corner, run in runs.items()}


def currents(kind, out=OUT):
    """Reference current in A of one kind at each of the nine corners."""
    return {corner: values["current"] for corner, values in measure_all(kind, out).items()}


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

def table(kind, values):
    typical = values["tt_27"]["current"]
    lines = [f"{kind}", f"  {'corner':8s} {'i_ua':>8s} {'ratio':>7s} {'p_uw':>7s}"]
    for corner, row in values.items():
        lines.append(f"  {corner:8s} {1e6 * row['current']:8.3f} {row['current'] / typical:7.3f} "
                     f"{1e6 * row['power']:7.2f}")
    return lines


def main(arguments):
    kinds = arguments or list(KINDS)
    lines = ["rppd against typical in the review: "
             + ", ".join(f"{ratio:.3f} at {corner}" for corner, ratio in REVIEW_R.items())]
    try:
        for kind in kinds:
            if kind not in KINDS:
                raise RefError(f"unknown kind '{kind}', not one of {', '.join(KINDS)}")
            lines += [""] + table(kind, measure_all(kind))
    except RefError as error:
        print(f"pa_refs.py: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))

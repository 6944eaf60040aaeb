#!/usr/bin/env python3
# ============================================================================
# op_guard.py             operating-point guard of the PA benches
# ============================================================================

import math
import os
import re
import sys

import post_step

NUMBER = re.compile(r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?")
LINE   = re.compile(r"\s*(op_\w+?)_code(\d+)\s*=\s*(\S+)\s*")

# ----------------------------------------------------------------------------
# Quantities and limits
# ----------------------------------------------------------------------------
# Each PA bench prints these at each code from its operating point, taken
# at bench level, since the follower's devices cannot be probed once the
# block is extracted.

CODES      = (0, 16, 31)
QUANTITIES = (
    "op_ivdd_ma",       # into the die VDD pin
    "op_iout_ma",       # out through the output bond wire
    "op_vbias_v",
    "op_vout_v",
    "op_vdd_v",         # die VDD
    "op_vss_v",         # die VSS
)
AGREEMENT  = 0.02       # of the VDD pin current
LOG        = "run.log"


class GuardError(Exception):
    pass


# ----------------------------------------------------------------------------
# Reading
# ----------------------------------------------------------------------------

def read(path):
    """{code: {quantity: value}} from the op_ lines of one run log."""
    if not os.path.isfile(path):
        raise GuardError(f"no run log {path}")
    with open(path, errors="replace") as stream:
        lines = stream.read().splitlines()
    found = {}
    for number, line in enumerate(lines, 1):
        match = LINE.fullmatch(line)
        if not match:
            if re.match(r"\s*op_\w+", line):
                raise GuardError(f"{path}: unparsed line {number}: {line.strip()[:80]}")
            continue
        quantity, code, word = match[1], int(match[2]), match[3]
        if quantity not in QUANTITIES:
            raise GuardError(f"{path}: unknown quantity {quantity} on line {number}")
        if not NUMBER.fullmatch(word) or not math.isfinite(float(word)):
            raise GuardError(f"{path}: garbled value {word[:40]} of {quantity}_code{code} on line {number}")
        if quantity in found.get(code, {}):
            raise GuardError(f"{path}: {quantity}_code{code} is printed twice")
        found.setdefault(code, {})[quantity] = float(word)
    for code in CODES:
        for quantity in QUANTITIES:
            if quantity not in found.get(code, {}):
                raise GuardError(f"{path}: no {quantity}_code{code}")
    extra = sorted(set(found) - set(CODES))
    if extra:
        raise GuardError(f"{path}: code {extra[0]} is not one of {', '.join(map(str, CODES))}")
    return found


# ----------------------------------------------------------------------------
# Judgement
# ----------------------------------------------------------------------------

def faults(point):
    """Reasons why one code's operating point is not physical, or none."""
    ivdd, iout = point["op_ivdd_ma"], point["op_iout_ma"]
    low, high = point["op_vss_v"], point["op_vdd_v"]
    reasons = []
    if not ivdd > 0:
        reasons.append(f"current into VDD {ivdd:.6g} mA is not positive")
    elif abs(ivdd - iout) > AGREEMENT * ivdd:
        reasons.append(f"current out through the output bond wire {iout:.6g} mA differs from "
                       f"{ivdd:.6g} mA into VDD by more than {AGREEMENT:.0%}")
    for name, quantity in (("VBIAS", "op_vbias_v"), ("OUT", "op_vout_v")):
        value = point[quantity]
        if not low <= value <= high:
            reasons.append(f"{name} {value:.6g} V lies outside the rails {low:.6g} to {high:.6g} V")
    return reasons


def judge(folder):
    """Output lines (op_ok per code and op_ok, the least) and the reasons
    of every code that failed."""
    points = read(os.path.join(folder, LOG))
    lines = []
    reasons = []
    least = 1
    for code in CODES:
        found = faults(points[code])
        ok = 0 if found else 1
        least = min(least, ok)
        lines.append(f"op_ok_code{code} = {ok}")
        reasons += [f"code {code}: {reason}" for reason in found]
    lines.append(f"op_ok = {least}")
    return lines, reasons


USAGE = "usage: op_guard.py [DIR]"


# The figures are printed whatever the verdict, so that a dead follower
# still fails the rows that its bench measures.
def main(argv):
    try:
        lines, reasons = judge(post_step.folder(argv, USAGE, GuardError))
    except GuardError as error:
        print(f"op_guard: {error}", file=sys.stderr)
        return 1
    for reason in reasons:
        print(f"op_guard: {reason}", file=sys.stderr)
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))

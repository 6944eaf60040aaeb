#!/usr/bin/env python3
# ============================================================================
# passives.py             drawn R and C of kit passives, bench errors
# ============================================================================
# Run as the post step of prim_res and prim_cap, from the project root:
#   passives.py res|cap [RUN_LOG]
# RUN_LOG defaults to $SIGNOFF_DIR/run.log. Each measured line r_ohm_CELL or
# c_pf_CELL is set against the drawn value of CELL, which the generator
# wrote to build/mag/CELL/CELL.ports.

import math
import os
import re
import sys

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"

# ----------------------------------------------------------------------------
# Kit model values at the typical corner
# ----------------------------------------------------------------------------
# rppd: cornerRES.lib (res_typ) and the rppd subcircuit of resistors_mod.lib.
# The subcircuit widens w by 6 nm and the r3_cmc model (xw) by 6 nm more.
# Each head adds rzspec / w, and a bend adds 2 / kappa of a width plus ps.
RSH_RPPD    = 260.0       # ohm per square
RZSPEC_RPPD = 35e-6       # ohm m, each head
DW_SUBCKT   = 0.006e-6    # m
DW_MODEL    = 0.006e-6    # m
KAPPA       = 1.85

# cap_cmim: cornerCAP.lib (cap_typ) and cmim_core of capacitors_mod.lib
CAREA       = 1.5e-15     # F per um2
CPERI       = 40e-18      # F per um of edge


class PassiveError(Exception):
    pass


# ----------------------------------------------------------------------------
# Drawn values
# ----------------------------------------------------------------------------

def r_drawn(w_um, l_um, bends, ps_um):
    """Typical rppd resistance in ohm for the PCell's w, l, b and ps."""
    if not (w_um > 0 and l_um > 0 and ps_um >= 0 and bends >= 0):
        raise PassiveError(f"no rppd of w {w_um}, l {l_um}, b {bends}, ps {ps_um}")
    w, l, ps = w_um * 1e-6, l_um * 1e-6, ps_um * 1e-6
    weff = w + DW_SUBCKT
    leff = (bends + 1) * l + (2 / KAPPA * weff + ps) * bends
    return 2 * RZSPEC_RPPD / w + RSH_RPPD * leff / (weff + DW_MODEL)


def c_drawn(w_um, l_um, units):
    """Typical capacitance in F of units cap_cmim of w by l um."""
    if not (w_um > 0 and l_um > 0 and units >= 1):
        raise PassiveError(f"no cap_cmim array of w {w_um}, l {l_um}, {units} units")
    return units * (CAREA * w_um * l_um + CPERI * 2 * (w_um + l_um))


def error_pct(measured, drawn):
    if not (math.isfinite(measured) and measured > 0):
        raise PassiveError(f"measured value {measured!r} is not a positive number")
    return abs(measured / drawn - 1) * 100


# ----------------------------------------------------------------------------
# Reading
# ----------------------------------------------------------------------------

def read_drawn(path, choices=None):
    """The drawn line of a generator's ports file, as a dict of numbers, and
    of words for the keys whose allowed words choices names."""
    choices = choices or {}
    if not os.path.isfile(path):
        raise PassiveError(f"no ports file {path}; build the cell first")
    with open(path, errors="replace") as stream:
        lines = [line.split() for line in stream if line.startswith("drawn ")]
    if len(lines) != 1:
        raise PassiveError(f"{path} holds {len(lines)} drawn lines, not 1")
    words = lines[0][1:]
    if len(words) % 2:
        raise PassiveError(f"{path}: drawn line is not key and value pairs")
    sizes = {}
    for key, value in zip(words[::2], words[1::2]):
        if key in choices:
            if value not in choices[key]:
                raise PassiveError(f"{path}: drawn {key} is '{value}', not {' or '.join(choices[key])}")
            sizes[key] = value
        elif re.fullmatch(NUMBER, value):
            sizes[key] = float(value)
        else:
            raise PassiveError(f"{path}: drawn {key} is '{value}', not a number")
    return sizes


def drawn_value(kind, sizes, path):
    keys = {"res": ("w", "l", "b", "ps"), "cap": ("w", "l", "units")}[kind]
    missing = [key for key in keys if key not in sizes]
    if missing:
        raise PassiveError(f"{path}: drawn line lacks {', '.join(missing)} of a {kind} cell")
    if kind == "res":
        return r_drawn(sizes["w"], sizes["l"], int(sizes["b"]), sizes["ps"])
    return c_drawn(sizes["w"], sizes["l"], int(sizes["units"]))


def measured(kind, path):
    """Cell and value of every r_ohm_CELL or c_pf_CELL line of a run log."""
    if not os.path.isfile(path):
        raise PassiveError(f"no run log {path}")
    prefix = {"res": "r_ohm_", "cap": "c_pf_"}[kind]
    found = []
    with open(path, errors="replace") as stream:
        for line in stream:
            if not line.strip().startswith(prefix):
                continue
            match = re.fullmatch(rf"\s*{prefix}(\w+)\s*=\s*({NUMBER})\s*", line)
            if not match:
                raise PassiveError(f"{path}: unreadable line: {line.strip()}")
            found.append((match[1], float(match[2])))
    if not found:
        raise PassiveError(f"{path} holds no {prefix}CELL line")
    return found


# ----------------------------------------------------------------------------
# Post step
# ----------------------------------------------------------------------------

def post(kind, log):
    lines = []
    for cell, value in measured(kind, log):
        path = os.path.join("build", "mag", cell, f"{cell}.ports")
        drawn = drawn_value(kind, read_drawn(path), path)
        if kind == "res":
            error = error_pct(value, drawn)
            lines.append(f"r_drawn_ohm_{cell} = {drawn:.6g}")
        else:
            error = error_pct(value * 1e-12, drawn)
            lines.append(f"c_drawn_pf_{cell} = {drawn * 1e12:.6g}")
        lines.append(f"error_pct_{cell} = {error:.4f}")
        lines.append(f"error_pct = {error:.4f}")
    return lines


USAGE = "usage: passives.py res|cap [RUN_LOG]"


def main(argv):
    try:
        if len(argv) not in (1, 2) or argv[0] not in ("res", "cap"):
            raise PassiveError(USAGE)
        if len(argv) == 2:
            log = argv[1]
        elif os.environ.get("SIGNOFF_DIR"):
            log = os.path.join(os.environ["SIGNOFF_DIR"], "run.log")
        else:
            raise PassiveError("no RUN_LOG given and SIGNOFF_DIR is not set")
        lines = post(argv[0], log)
    except PassiveError as error:
        print(f"passives: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))

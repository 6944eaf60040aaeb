#!/usr/bin/env python3
# ============================================================================
# matching.py             mirror ratio error and Pelgrom offset of pairs
# ============================================================================
# Run as the post step of prim_mirror, from the project root:
#   matching.py mirror [RUN_LOG]
# RUN_LOG defaults to $SIGNOFF_DIR/run.log. The three currents of each cell
# are set against the ratio that the generator wrote to the drawn line of
# build/mag/CELL/CELL.ports. A run whose input node leaves either test
# output outside 0 V to vdd is refused.

import math
import os
import re
import statistics
import sys

import passives
from passives import NUMBER

RAW    = ("iin", "iout_above", "iout_below", "vin")
SUPPLY = "vdd_supply"
SWING  = 0.3


class MatchingError(Exception):
    pass


# ----------------------------------------------------------------------------
# Mirror ratio error
# ----------------------------------------------------------------------------

def side_errors(iin, above, below, ratio):
    """Iout / (N Iin) - 1 in percent, with OUT above and below IN."""
    if not (math.isfinite(iin) and iin > 0):
        raise MatchingError(f"input current {iin!r} is not a positive number")
    if not (math.isfinite(ratio) and ratio > 0):
        raise MatchingError(f"ratio {ratio!r} is not a positive number")
    for name, value in (("above", above), ("below", below)):
        if not math.isfinite(value):
            raise MatchingError(f"output current {name} is {value!r}, not a number")
    return (above / (ratio * iin) - 1) * 100, (below / (ratio * iin) - 1) * 100


def worse(error_above, error_below):
    """The larger magnitude of the two side errors and the side that gave it."""
    if abs(error_above) > abs(error_below):
        return abs(error_above), "above"
    if abs(error_below) > abs(error_above):
        return abs(error_below), "below"
    return abs(error_above), "above and below"


def read_drawn(path):
    """The drawn line of a mirror's ports file: type nmos or pmos, numbers else."""
    try:
        return passives.read_drawn(path, {"type": ("nmos", "pmos")})
    except passives.PassiveError as error:
        raise MatchingError(str(error)) from None


def drawn_ratio(path):
    sizes = read_drawn(path)
    if "ratio" not in sizes:
        raise MatchingError(f"{path}: drawn line lacks ratio")
    ratio = sizes["ratio"]
    if not ratio > 0:
        raise MatchingError(f"{path}: drawn ratio {ratio:g} is not positive")
    if "w_in" in sizes and "w_out" in sizes and sizes["w_in"] > 0:
        if not math.isclose(sizes["w_out"] / sizes["w_in"], ratio, rel_tol=1e-6):
            raise MatchingError(f"{path}: drawn ratio {ratio:g} is not w_out / w_in "
                                f"({sizes['w_out']:g} / {sizes['w_in']:g})")
    return ratio


def headroom(vin, vdd):
    """Distance in V of the nearer test output from the rails 0 V and vdd."""
    for name, value in (("V(IN)", vin), ("vdd", vdd)):
        if not math.isfinite(value):
            raise MatchingError(f"{name} is {value!r}, not a number")
    if not vdd > 2 * SWING:
        raise MatchingError(f"vdd {vdd:g} V leaves no room for OUT {SWING:g} V either side of IN")
    if vin + SWING > vdd:
        raise MatchingError(f"V(IN) {vin:.4f} V puts OUT at {vin + SWING:.4f} V, above vdd {vdd:.4f} V")
    if vin - SWING < 0:
        raise MatchingError(f"V(IN) {vin:.4f} V puts OUT at {vin - SWING:.4f} V, below 0 V")
    return min(vin - SWING, vdd - vin - SWING)


def read_run(path):
    """{cell: {iin, iout_above, iout_below, vin}} and vdd from a run log."""
    if not os.path.isfile(path):
        raise MatchingError(f"no run log {path}")
    pattern = re.compile(rf"\s*({'|'.join(RAW)})_(\w+?)\s*=\s*({NUMBER})\s*")
    supply = re.compile(rf"\s*{SUPPLY}\s*=\s*({NUMBER})\s*")
    found = {}
    vdd = []
    with open(path, errors="replace") as stream:
        for line in stream:
            if line.strip().startswith(SUPPLY):
                match = supply.fullmatch(line)
                if not match:
                    raise MatchingError(f"{path}: unreadable line: {line.strip()}")
                vdd.append(float(match[1]))
                continue
            if not line.strip().startswith(tuple(f"{name}_" for name in RAW)):
                continue
            match = pattern.fullmatch(line)
            if not match:
                raise MatchingError(f"{path}: unreadable line: {line.strip()}")
            values = found.setdefault(match[2], {})
            if match[1] in values:
                raise MatchingError(f"{path}: {match[1]}_{match[2]} is printed twice")
            values[match[1]] = float(match[3])
    if not found:
        raise MatchingError(f"{path} holds no iin_CELL line")
    for cell, values in found.items():
        missing = [name for name in RAW if name not in values]
        if missing:
            raise MatchingError(f"{path}: {cell} lacks {', '.join(f'{name}_{cell}' for name in missing)}")
    if len(vdd) != 1:
        raise MatchingError(f"{path} holds {len(vdd)} {SUPPLY} lines, not 1")
    return found, vdd[0]


def post_mirror(log):
    lines = []
    cells, vdd = read_run(log)
    for cell, values in cells.items():
        ratio = drawn_ratio(os.path.join("build", "mag", cell, f"{cell}.ports"))
        try:
            above, below = side_errors(values["iin"], values["iout_above"], values["iout_below"], ratio)
            margin = headroom(values["vin"], vdd)
        except MatchingError as error:
            raise MatchingError(f"{cell}: {error}") from None
        error, side = worse(above, below)
        lines.append(f"error_above_pct_{cell} = {above:.4f}")
        lines.append(f"error_below_pct_{cell} = {below:.4f}")
        lines.append(f"headroom_mv_{cell} = {margin * 1e3:.1f}")
        lines.append(f"ratio_error_pct_{cell} = {error:.4f}")
        lines.append(f"ratio_error_pct = {error:.4f}")
        lines.append(f"worse side of {cell}: {side}")
    return lines


# ----------------------------------------------------------------------------
# Pelgrom offset of a pair
# ----------------------------------------------------------------------------

def mismatch_parameters(path, device):
    """A_vt in V um and A_beta in um of a kit device, from its mismatch lib."""
    if not os.path.isfile(path):
        raise MatchingError(f"no mismatch lib {path}")
    with open(path, errors="replace") as stream:
        text = stream.read()
    found = []
    for name in ("delvto_mm", "factuo_mm"):
        match = re.search(rf"^\.param\s+{device}_{name}\s*=\s*({NUMBER})\s*$", text, re.MULTILINE)
        if not match:
            raise MatchingError(f"{path} holds no {device}_{name}")
        found.append(float(match[1]))
    return tuple(found)


def pelgrom_sigma_mv(a_vt, a_beta, id_over_gm, w_um, l_um):
    """Sigma of the gate-voltage offset of two devices of w by l um, in mV."""
    if not (w_um > 0 and l_um > 0 and a_vt >= 0 and a_beta >= 0 and id_over_gm > 0):
        raise MatchingError(f"no Pelgrom sigma for A_vt {a_vt}, A_beta {a_beta}, "
                            f"Id/gm {id_over_gm}, w {w_um}, l {l_um}")
    one = math.sqrt(a_vt ** 2 + (id_over_gm * a_beta) ** 2) / math.sqrt(w_um * l_um)
    return math.sqrt(2) * one * 1e3


def sample_sigma(values):
    if len(values) < 2 or not all(math.isfinite(value) for value in values):
        raise MatchingError(f"a sample sigma needs two numbers or more, not {values!r}")
    return statistics.stdev(values)


def agrees(measured, predicted, tolerance=0.3):
    """Whether a measured sigma is within tolerance of the predicted one."""
    if not (measured > 0 and predicted > 0):
        raise MatchingError(f"sigma {measured!r} against {predicted!r} is no comparison")
    return abs(measured / predicted - 1) <= tolerance


# ----------------------------------------------------------------------------
# Post step
# ----------------------------------------------------------------------------

USAGE = "usage: matching.py mirror [RUN_LOG]"


def main(argv):
    try:
        if len(argv) not in (1, 2) or argv[0] != "mirror":
            raise MatchingError(USAGE)
        if len(argv) == 2:
            log = argv[1]
        elif os.environ.get("SIGNOFF_DIR"):
            log = os.path.join(os.environ["SIGNOFF_DIR"], "run.log")
        else:
            raise MatchingError("no RUN_LOG given and SIGNOFF_DIR is not set")
        lines = post_mirror(log)
    except MatchingError as error:
        print(f"matching: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))

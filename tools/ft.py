#!/usr/bin/env python3
# ------------------------------------------------------------------------
# ft.py    transistor fT from current gain and operating point
# ------------------------------------------------------------------------

import math
import numbers
import re
import sys

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class FtError(Exception):
    pass


# ------------------------------------------------------------------------
# Unity crossing of the current gain
# ------------------------------------------------------------------------

def unity_crossing(frequencies, gains):
    """First frequency where |h21| falls through 1, interpolated in log-log."""
    frequencies, gains = list(frequencies), list(gains)
    if len(frequencies) != len(gains):
        raise FtError(f"{len(frequencies)} frequencies but {len(gains)} gains")
    if len(frequencies) < 2:
        raise FtError("fewer than two points")
    for value in frequencies + gains:
        if not isinstance(value, numbers.Real) or not math.isfinite(value) or value <= 0:
            raise FtError(f"value {value!r} is not a positive number")
    if any(upper <= lower for lower, upper in zip(frequencies, frequencies[1:])):
        raise FtError("frequencies do not rise strictly")

    # A sweep that starts at or below unity gain has no fT inside it to find.
    if gains[0] <= 1:
        raise FtError(f"gain {gains[0]:g} at the first point {frequencies[0]:g} Hz is not above 1")

    for k in range(len(gains) - 1):
        if gains[k] > 1 == gains[k + 1]:
            return frequencies[k + 1]
        if gains[k] > 1 > gains[k + 1]:
            lower, upper = math.log(frequencies[k]), math.log(frequencies[k + 1])
            fraction = math.log(gains[k]) / (math.log(gains[k]) - math.log(gains[k + 1]))
            return math.exp(lower + fraction * (upper - lower))
    raise FtError(f"gain stays above 1 up to {frequencies[-1]:g} Hz")


# ------------------------------------------------------------------------
# fT from an operating point
# ------------------------------------------------------------------------

def ft_first_order(gm, cgg):
    """gm / (2 pi Cgg), with Cgg the whole gate capacitance."""
    if not gm > 0 or not cgg > 0:
        raise FtError(f"gm {gm!r} and Cgg {cgg!r} must be positive")
    return gm / (2 * math.pi * cgg)


def ft_with_feedthrough(gm, cgg, cdg):
    """Unity crossing of (gm - jwCdg) / (jwCgg), where the gate feeds the drain."""
    if not gm > 0 or not cgg > 0 or not 0 <= cdg < cgg:
        raise FtError(f"gm {gm!r}, Cgg {cgg!r} and Cdg {cdg!r} need gm > 0 and 0 <= Cdg < Cgg")
    return gm / (2 * math.pi * math.sqrt(cgg ** 2 - cdg ** 2))


def relative_difference(measured, reference):
    if not reference > 0 or not math.isfinite(measured):
        raise FtError(f"can't compare {measured!r} with {reference!r}")
    return abs(measured / reference - 1)


def agrees(measured, reference, tolerance):
    return relative_difference(measured, reference) <= tolerance


# ------------------------------------------------------------------------
# Reading ngspice output
# ------------------------------------------------------------------------

def figures(text, name):
    """Every value that ngspice printed as 'name = number', in order."""
    found = []
    for line in text.splitlines():
        match = re.match(rf"\s*{re.escape(name)}\s*=(.*)", line, re.I)
        if not match:
            continue
        value = (match[1].split() or [""])[0]
        if not re.fullmatch(NUMBER, value) or not math.isfinite(float(value)):
            raise FtError(f"{name} is printed as {value!r}")
        found.append(float(value))
    if not found:
        raise FtError(f"no line '{name} = number'")
    return found


def figure(text, name):
    values = figures(text, name)
    if len(values) != 1:
        raise FtError(f"{name} is printed {len(values)} times")
    return values[0]


def read_curve(path):
    """Two columns, frequency and |h21|, as ngspice's wrdata writes them."""
    frequencies, gains = [], []
    with open(path) as source:
        for number, line in enumerate(source, 1):
            if not line.strip():
                continue
            words = line.split()
            if len(words) != 2 or not all(re.fullmatch(NUMBER, word) for word in words):
                raise FtError(f"{path}:{number}: not two numbers: {line.strip()!r}")
            frequencies.append(float(words[0]))
            gains.append(float(words[1]))
    if not frequencies:
        raise FtError(f"{path}: no data")
    return frequencies, gains


# ------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------

def main(arguments):
    if len(arguments) != 1:
        print("usage: ft.py CURVE   (wrdata file of frequency and |h21|)", file=sys.stderr)
        return 2
    try:
        ft = unity_crossing(*read_curve(arguments[0]))
    except (OSError, FtError) as error:
        print(f"ft.py: {error}", file=sys.stderr)
        return 1
    print(f"ft_ghz = {ft / 1e9:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))

#!/usr/bin/env python3
# ============================================================================
# sparams.py              PA K, Delta and S21 from Touchstone files
# ============================================================================

import math
import os
import re
import sys

import numpy as np
import skrf

import post_step

NUMBER    = re.compile(r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?")
NONFINITE = re.compile(r"(?i)[-+]?(?:nan|inf|infinity)(?:\(\w*\))?")

# ----------------------------------------------------------------------------
# Sweep and bands
# ----------------------------------------------------------------------------

CODES       = (0, 16, 31)
NOMINAL     = 16
F_LOW       = 0.1e9       # Hz, start of both bands
F_BAND      = 10e9        # Hz, end of the band
F_WIDE      = 20e9        # Hz, end of the wide band
F_CARRIER   = 2.45e9      # Hz
CARRIER_TOL = 1e6         # Hz
SLACK       = 1e3         # Hz, float error at the band edges
Z0          = 50.0        # ohm
COLUMNS     = 9           # freq and four complex values

UNITS   = {"hz", "khz", "mhz", "ghz"}
KINDS   = {"s", "y", "z", "g", "h"}
FORMATS = {"ri", "ma", "db"}


class SparamError(Exception):
    pass


# ----------------------------------------------------------------------------
# Reading
# ----------------------------------------------------------------------------

def check_options(line, number, path):
    """Refuses an option line of other than S parameters on 50 ohm ports."""
    words = line[1:].lower().split()
    kind = impedance = None
    k = 0
    while k < len(words):
        word = words[k]
        if word == "r" and k + 1 < len(words) and NUMBER.fullmatch(words[k + 1]):
            impedance = float(words[k + 1])
            k += 1
        elif word in KINDS:
            kind = word
        elif word not in UNITS and word not in FORMATS:
            raise SparamError(f"{path}: garbled option line {number}: {line}")
        k += 1
    if kind != "s":
        raise SparamError(f"{path}: option line {number} gives {(kind or 'no').upper()} parameters, not S")
    if impedance is None:
        raise SparamError(f"{path}: option line {number} gives no port impedance")
    if impedance != Z0:
        raise SparamError(f"{path}: port impedance {impedance:g} ohm, not {Z0:g}")


def scan(path):
    """Checks the text of a 2-port Touchstone 1 file line by line and returns
    its number of data lines."""
    if not os.path.isfile(path):
        raise SparamError(f"no Touchstone file {path}")
    with open(path, errors="replace") as stream:
        text = stream.read()
    if not text.strip():
        raise SparamError(f"{path} is empty")
    if not text.endswith("\n"):
        raise SparamError(f"{path}: truncated, the last line has no line end")
    options = points = 0
    last = None
    for number, line in enumerate(text.splitlines(), 1):
        body = line.split("!", 1)[0].strip()
        if not body:
            continue
        if body.startswith("#"):
            if options or points:
                raise SparamError(f"{path}: option line {number} follows another option or data line")
            check_options(body, number, path)
            options += 1
            continue
        if body.startswith("["):
            raise SparamError(f"{path}: line {number} is a Touchstone 2 keyword, and wrs2p writes Touchstone 1")
        words = body.split()
        for word in words:
            if NONFINITE.fullmatch(word):
                raise SparamError(f"{path}: non-finite value {word} on line {number}")
            if not NUMBER.fullmatch(word):
                raise SparamError(f"{path}: garbled line {number}: {body}")
        if len(words) != COLUMNS:
            raise SparamError(f"{path}: line {number} holds {len(words)} values, not {COLUMNS}: "
                              "truncated or garbled")
        # Touchstone takes a falling frequency as the start of noise data,
        # which scikit-rf would read without a word.
        if points and float(words[0]) <= last:
            raise SparamError(f"{path}: frequency {words[0]} on line {number} does not rise")
        last = float(words[0])
        points += 1
    if not options:
        raise SparamError(f"{path}: no option line")
    if not points:
        raise SparamError(f"{path}: no data lines")
    return points


def read(path):
    """Frequencies in Hz and S matrices of a 2-port Touchstone file."""
    path = str(path)
    points = scan(path)
    try:
        network = skrf.Network(path)
    except Exception as error:
        raise SparamError(f"{path}: scikit-rf cannot read it: {error}") from error
    frequencies, s = np.asarray(network.f, dtype=float), np.asarray(network.s)
    if s.shape != (points, 2, 2) or frequencies.shape != (points,):
        raise SparamError(f"{path}: scikit-rf read {frequencies.size} points of shape {s.shape[1:]}, "
                          f"the file holds {points} 2-port lines")
    check_sweep(frequencies, path)
    return frequencies, s


# ----------------------------------------------------------------------------
# Sweep
# ----------------------------------------------------------------------------
# A point dropped from a linear sweep shows as a longer step. wrs2p prints 7
# digits, so steps differ by a few parts per million of the frequency.

def check_sweep(frequencies, path):
    if frequencies[0] > F_LOW + SLACK:
        raise SparamError(f"{path}: sweep starts at {frequencies[0] / 1e9:.6g} GHz, above {F_LOW / 1e9:g} GHz")
    if frequencies[-1] < F_WIDE - SLACK:
        raise SparamError(f"{path}: sweep stops at {frequencies[-1] / 1e9:.6g} GHz, short of "
                          f"{F_WIDE / 1e9:g} GHz: truncated file or short sweep")
    steps = np.diff(frequencies)
    step = float(np.median(steps))
    uneven = np.abs(steps - step) > 1e-6 * (frequencies[1:] + step)
    if np.any(uneven):
        k = int(np.argmax(uneven))
        raise SparamError(f"{path}: step of {steps[k] / 1e6:.6g} MHz after {frequencies[k] / 1e9:.6g} GHz "
                          f"against {step / 1e6:.6g} MHz elsewhere: points missing or not a linear sweep")
    # nearest point to the carrier
    carrier = int(np.argmin(np.abs(frequencies - F_CARRIER)))
    if abs(frequencies[carrier] - F_CARRIER) > CARRIER_TOL:
        raise SparamError(f"{path}: no point within {CARRIER_TOL / 1e6:g} MHz of {F_CARRIER / 1e9:g} GHz; "
                          f"the nearest is {frequencies[carrier] / 1e9:.6g} GHz")


# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

def stability(s11, s21, s12, s22):
    """Rollett K and |Delta| at each point."""
    delta = s11 * s22 - s12 * s21
    loop = np.abs(s12 * s21)
    with np.errstate(divide="ignore", invalid="ignore", over="ignore"):
        k = (1 - np.abs(s11) ** 2 - np.abs(s22) ** 2 + np.abs(delta) ** 2) / (2 * loop)
    return k, np.abs(delta)


def band_extremes(frequencies, s, high, path):
    """Least K and largest |Delta| from F_LOW to high, each with its
    frequency in Hz."""
    band = (frequencies >= F_LOW - SLACK) & (frequencies <= high + SLACK)
    f = frequencies[band]
    s11, s21, s12, s22 = s[band, 0, 0], s[band, 1, 0], s[band, 0, 1], s[band, 1, 1]
    zero = np.abs(s12 * s21) == 0
    if np.any(zero):
        raise SparamError(f"{path}: |S12 S21| is zero at {f[np.argmax(zero)] / 1e9:.6g} GHz, so K is undefined")
    k, delta = stability(s11, s21, s12, s22)
    if not np.all(np.isfinite(k)):
        raise SparamError(f"{path}: K is not finite at {f[np.argmax(~np.isfinite(k))] / 1e9:.6g} GHz")
    least, largest = int(np.argmin(k)), int(np.argmax(delta))
    return float(k[least]), float(f[least]), float(delta[largest]), float(f[largest])


def decibels(value, name, path):
    if value == 0:
        raise SparamError(f"{path}: {name} is zero at {F_CARRIER / 1e9:g} GHz, so it has no value in dB")
    return 20 * math.log10(value)


def figures(frequencies, s, path):
    """Figures of one code as (name, value, frequency in Hz or None)."""
    carrier = int(np.argmin(np.abs(frequencies - F_CARRIER)))
    wide = (frequencies >= F_LOW - SLACK) & (frequencies <= F_WIDE + SLACK)
    # peak over the wide band
    gain = np.where(wide, np.abs(s[:, 1, 0]), -1.0)
    found = [
        ("s21_db", decibels(abs(s[carrier, 1, 0]), "S21", path), None),
        ("s11_db", decibels(abs(s[carrier, 0, 0]), "S11", path), None),
        ("f_op_ghz", frequencies[int(np.argmax(gain))] / 1e9, None),
    ]
    for suffix, high in (("", F_BAND), ("_wide", F_WIDE)):
        k, f_k, delta, f_delta = band_extremes(frequencies, s, high, path)
        found += [(f"kf_min{suffix}", k, f_k), (f"delta_max{suffix}", delta, f_delta)]
    return found


# ----------------------------------------------------------------------------
# Post step
# ----------------------------------------------------------------------------

# Rounding must not carry a figure across its limit, and the limits here are
# whole numbers (1 for K and |Delta|, 6 dB for S21), so a figure that 7 digits
# would round onto or over one prints in full.
def printed(value):
    text = f"{value:#.7g}"
    back = float(text)
    if math.floor(back) != math.floor(value) or (back == math.floor(back)) != (value == math.floor(value)):
        text = repr(float(value))
    return text


def post(folder):
    codes = {}
    for code in CODES:
        path = os.path.join(folder, f"pa_sp_code{code}.s2p")
        codes[code] = figures(*read(path), path)
    # per code
    lines = []
    for code, found in codes.items():
        for name, value, where in found:
            lines.append(f"{name}_code{code} = {printed(value)}")
            if where is not None:
                lines.append(f"{name}_code{code}_ghz = {printed(where / 1e9)}")
    # nominal code
    nominal = {name: value for name, value, _ in codes[NOMINAL]}
    for name in ("s21_db", "f_op_ghz", "s11_db"):
        lines.append(f"{name} = {printed(nominal[name])}")

    # worst over codes
    for name, pick in (("kf_min", min), ("delta_max", max), ("kf_min_wide", min), ("delta_max_wide", max)):
        values = [next(value for key, value, _ in codes[code] if key == name) for code in CODES]
        lines.append(f"{name} = {printed(pick(values))}")
    return lines


USAGE = "usage: sparams.py [DIR]"


def main(argv):
    try:
        lines = post(post_step.folder(argv, USAGE, SparamError))
    except SparamError as error:
        print(f"sparams: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))

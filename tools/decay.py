#!/usr/bin/env python3
# ============================================================================
# decay.py                damping of the PA modes after a kick
# ============================================================================

import math
import os
import re
import sys

# signoff runs the corners side by side, and OpenBLAS would start a thread a
# core in each of them for the fit, so it keeps to one.
for variable in ("OPENBLAS_NUM_THREADS", "OMP_NUM_THREADS"):
    os.environ[variable] = "1"

import numpy as np  # noqa: E402

import post_step  # noqa: E402

NUMBER = re.compile(r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?")

# ----------------------------------------------------------------------------
# Record and fit
# ----------------------------------------------------------------------------

CODES      = (0, 16, 31)
NODES      = (("out", "v(out)"), ("gate", "v(xpa.gate)"), ("vdd", "v(vdd)"))
T_START    = 6e-9        # s, start of the fitted window
T_STOP     = 20e-9       # s, end of the record and of the window
STEP_MAX   = 10e-12      # s, 50 GHz Nyquist, well past the 20 GHz band
STEP_SLACK = 1e-3        # of the step, for the printed time column
F_MIN      = 0.1e9       # Hz, slower modes are bias poles
SV_TOL     = 1e-6        # of the largest singular value, model order
NOISE      = 10          # times the median lower-half singular value, model order
FLOOR      = 1e-4        # of the run's prompt peak, least mode counted
GROWING    = 1e-6        # of the run's prompt peak, least growing mode counted
ALTERNATE  = 0.6         # of the Nyquist frequency, start of the alternation band
RESIDUAL   = 1e-2        # of the window's RMS, largest fit error


class DecayError(Exception):
    pass


# ----------------------------------------------------------------------------
# Reading
# ----------------------------------------------------------------------------

# wrdata with wr_singlescale and wr_vecnames writes one header line of names
# and then one row a time point. Lines starting with # above the header are
# notes, as in the committed case files.
def read(path, names):
    """Time and the named columns of one wrdata file, checked row by row."""
    if not os.path.isfile(path):
        raise DecayError(f"no record {path}")
    with open(path, errors="replace") as stream:
        lines = stream.read().splitlines()
    while lines and lines[0].startswith("#"):
        lines.pop(0)
    if not lines:
        raise DecayError(f"{path} is empty")
    header = lines[0].split()
    if not header or header[0] != "time":
        raise DecayError(f"{path}: the first line is not a wrdata header with time first: {lines[0][:80]}")
    for name in names:
        if header.count(name) != 1:
            raise DecayError(f"{path}: the header names {name} {header.count(name)} times, not once")
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        words = line.split()
        if len(words) != len(header):
            raise DecayError(f"{path}: line {number} holds {len(words)} values, not {len(header)}")
        for word in words:
            if not NUMBER.fullmatch(word):
                raise DecayError(f"{path}: garbled value {word[:40]} on line {number}")
        rows.append([float(word) for word in words])
    if len(rows) < 2:
        raise DecayError(f"{path}: fewer than two time points")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise DecayError(f"{path}: a value is not finite")
    time = data[:, 0]
    return time, {name: data[:, header.index(name)] for name in names}


def check_time(time, path):
    """Refuses a record that is not on one fine, uniform grid from 0 to 20 ns."""
    steps = np.diff(time)
    step = steps[0]
    if step <= 0 or np.any(np.abs(steps - step) > STEP_SLACK * step):
        where = int(np.argmax(np.abs(steps - step) > STEP_SLACK * step)) if step > 0 else 0
        raise DecayError(f"{path}: time is not on a uniform grid (step {steps[where] * 1e12:.6g} ps "
                         f"after {time[where] * 1e9:.6g} ns against {step * 1e12:.6g} ps)")
    if step > STEP_MAX * (1 + STEP_SLACK):
        raise DecayError(f"{path}: step {step * 1e12:.6g} ps is coarser than {STEP_MAX * 1e12:g} ps")
    if abs(time[0]) > STEP_SLACK * step:
        raise DecayError(f"{path}: record starts at {time[0] * 1e9:.6g} ns, not at 0, so the operating "
                         "point before the kick is missing")
    if time[-1] < T_STOP - STEP_SLACK * step:
        raise DecayError(f"{path}: record ends at {time[-1] * 1e9:.6g} ns, short of "
                         f"{T_STOP * 1e9:g} ns, too short for the window")
    return step


# ----------------------------------------------------------------------------
# Matrix pencil
# ----------------------------------------------------------------------------

def pencil(samples, step):
    """Poles s (1/s) and peak amplitudes over the samples of a sum of damped
    exponentials, by the matrix pencil with a pencil parameter of N/3."""
    count = samples.size
    depth = count // 3
    hankel = np.array(np.lib.stride_tricks.sliding_window_view(samples, depth + 1))
    _, singular, right = np.linalg.svd(hankel, full_matrices=False)
    if singular[0] == 0:
        return np.zeros(0, complex), np.zeros(0), 0.0
    # Many one-finger devices leave numerical noise in a record, which
    # fills the singular values down to the tolerance, and a fit of that
    # order returns noise poles that grow. The order therefore counts only
    # singular values NOISE times above the median of the lower half, and
    # stays one short of the full rank, where the shift of all right
    # vectors is singular.
    noise = NOISE * float(np.median(singular[singular.size // 2:]))
    order = min(int(np.sum(singular > max(SV_TOL * singular[0], noise))), depth)
    shifted = right[:order, 1:] @ np.linalg.pinv(right[:order, :-1])
    logs = np.log(np.linalg.eigvals(shifted).astype(complex))

    # Each column is scaled to a peak of 1 over the window, so the least
    # squares fit gives peak amplitudes, and a growing pole cannot overflow.
    exponents = np.arange(count)[:, None] * logs[None, :]
    basis = np.exp(exponents - np.max(exponents.real, axis=0)[None, :])
    amplitudes, *_ = np.linalg.lstsq(basis, samples.astype(complex), rcond=None)
    model = (basis @ amplitudes).real
    rms = math.sqrt(np.mean(samples ** 2))
    residual = math.sqrt(np.mean((model - samples) ** 2)) / rms
    return logs / step, np.abs(amplitudes), residual


# A mode counts above F_MIN at the floor or more. A growing mode counts
# down to the growth floor, which lies well above the least tone that the
# fit resolves with its sign, except in the alternation band from ALTERNATE
# of the Nyquist frequency up. There the trapezoidal rule's sample-to-sample
# alternation leaves poles that grow and decay at random, so only the floor
# holds.
def modes(time, values, step, floor, growing=0.0):
    """(frequency in Hz, damping ratio, peak amplitude in V) of each counted
    mode of one node, least damped first, the largest peak that the floors
    leave out below the alternation band, and the largest peak left out in
    the band."""
    window = (time >= T_START - STEP_SLACK * step) & (time <= T_STOP + STEP_SLACK * step)
    samples = values[window] - values[0]
    poles, amplitudes, residual = pencil(samples, step)
    if residual > RESIDUAL:
        raise DecayError(f"the fit leaves {residual:.3g} of the window's RMS, more than {RESIDUAL:g}")
    band = ALTERNATE / (2 * step)
    found = []
    below = 0.0
    alternation = 0.0
    for pole, amplitude in zip(poles, amplitudes):
        frequency = pole.imag / (2 * math.pi)
        damping = -pole.real / abs(pole)

        # A real ring is a conjugate pair of poles, each with half its peak
        peak = 2 * amplitude
        if frequency <= F_MIN:
            continue
        if peak >= floor or (damping < 0 and peak >= growing and frequency < band):
            found.append((frequency, damping, peak))
        elif frequency >= band:
            alternation = max(alternation, peak)
        else:
            below = max(below, peak)
    return sorted(found, key=lambda mode: mode[1]), below, alternation


# ----------------------------------------------------------------------------
# Post step
# ----------------------------------------------------------------------------

def prompt_peak(time, nodes):
    """Largest excursion from the operating point before the window, over the
    nodes of one run."""
    before = time < T_START
    return max(float(np.max(np.abs(values[before] - values[0]))) for values in nodes.values())


def load(path):
    """Time, step and {node: values} of one code's record."""
    time, columns = read(path, [column for _, column in NODES])
    step = check_time(time, path)
    return time, step, {node: columns[column] for node, column in NODES}


def judge(path, record=None):
    """Least-damped mode of each node of one code's record, as
    {node: (frequency, damping, amplitude) or None}, its prompt peak, and
    the largest peaks left out below and in the alternation band, over the
    prompt peak. record is what load(path) gave, where the caller has it
    already."""
    time, step, nodes = record or load(path)
    peak = prompt_peak(time, nodes)
    if peak == 0:
        raise DecayError(f"{path}: no node moves before {T_START * 1e9:g} ns, so the kick is missing")
    least = {}
    left = 0.0
    band = 0.0
    for node, values in nodes.items():
        try:
            found, below, alternation = modes(time, values, step, FLOOR * peak, GROWING * peak)
        except DecayError as error:
            raise DecayError(f"{path}: {node}: {error}") from error
        least[node] = found[0] if found else None
        left = max(left, below / peak)
        band = max(band, alternation / peak)
    return least, peak, left, band


def least_of(table):
    """The least damped entry of {(code, node): (frequency, damping, amplitude)}."""
    key = min((key for key in table if table[key] is not None), key=lambda key: table[key][1], default=None)
    if key is None:
        raise DecayError(f"no mode above {F_MIN / 1e9:g} GHz and {FLOOR:g} of the prompt peak at any node or code")
    return key, table[key]


def printed(value):
    return f"{value:#.6g}"


# A damping ratio prints in full, so that rounding cannot carry it across
# its limit.
def post(folder):
    table = {}
    lines = []
    for code in CODES:
        least, peak, left, band = judge(os.path.join(folder, f"pa_kick_code{code}.txt"))
        lines.append(f"prompt_mv_code{code} = {printed(peak * 1e3)}")
        lines.append(f"left_out_code{code} = {printed(left)}")
        lines.append(f"alternation_code{code} = {printed(band)}")
        for node, mode in least.items():
            table[code, node] = mode
            if mode is None:
                lines.append(f"modes_code{code}_{node} = 0")
                continue
            frequency, damping, amplitude = mode
            lines.append(f"damping_code{code}_{node} = {float(damping)!r}")
            lines.append(f"damping_code{code}_{node}_ghz = {printed(frequency / 1e9)}")
    (code, _), (frequency, damping, _) = least_of(table)
    lines.append(f"damping_min = {float(damping)!r}")
    lines.append(f"damping_min_ghz = {printed(frequency / 1e9)}")
    lines.append(f"damping_min_code = {code}")
    return lines


USAGE = "usage: decay.py [DIR]"


def main(argv):
    try:
        lines = post(post_step.folder(argv, USAGE, DecayError))
    except DecayError as error:
        print(f"decay: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))

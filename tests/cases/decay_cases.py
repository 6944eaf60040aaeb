# ============================================================================
# decay_cases.py          kick records for the decay tests
# ============================================================================

from pathlib import Path

import numpy as np

STEP    = 10e-12
STOP    = 20e-9
T_KICK  = 100e-12
COLUMNS = ("v(out)", "v(xpa.gate)", "v(vdd)")
LEVELS  = (0.015, 0.61, 1.2)

RECORDED = Path(__file__).resolve().parent / "pa_kick_ff_m40_code31.txt"


# ----------------------------------------------------------------------------
# Waveforms
# ----------------------------------------------------------------------------

def grid(step=STEP, stop=STOP):
    return step * np.arange(int(round(stop / step)) + 1)


def ring(time, frequency, damping, amplitude, start=T_KICK):
    """A damped sine of the given damping ratio, zero before start, with its
    peak envelope amplitude at start."""
    omega = 2 * np.pi * frequency / np.sqrt(1 - damping ** 2)
    sigma = damping * omega
    after = np.clip(time - start, 0, None)
    value = amplitude * np.exp(-sigma * after) * np.sin(2 * np.pi * frequency * after)
    return np.where(time >= start, value, 0.0)


def tone(time, frequency, amplitude, start, damping=0.0):
    """A sine from start whose envelope is amplitude at start and grows when
    damping is negative."""
    return ring(time, frequency, damping, amplitude, start)


def kicked(time, modes):
    """Three node columns, each its operating level plus a prompt pulse and
    the modes given for it as (frequency, damping, amplitude)."""
    prompt = np.where((time >= T_KICK) & (time < T_KICK + 20e-12), 1e-3, 0.0)
    columns = {}
    for name, level in zip(COLUMNS, LEVELS):
        value = level + prompt
        for frequency, damping, amplitude in modes.get(name, ()):
            value = value + ring(time, frequency, damping, amplitude)
        columns[name] = value
    return columns


# ----------------------------------------------------------------------------
# Files
# ----------------------------------------------------------------------------

def write(path, time, columns, names=COLUMNS):
    """A record as ngspice wrdata writes it with wr_singlescale and
    wr_vecnames."""
    lines = [" " + " ".join(f"{name:<17s}" for name in ("time", *names))]
    for k, t in enumerate(time):
        lines.append(" " + " ".join(f"{value: .10e}" for value in (t, *(columns[name][k] for name in names))))
    Path(path).write_text("\n".join(lines) + "\n")
    return path


def recorded():
    """Time and columns of the committed PA kick record."""
    lines = [line for line in RECORDED.read_text().splitlines() if not line.startswith("#")]
    names = lines[0].split()
    data = np.array([[float(word) for word in line.split()] for line in lines[1:]])
    return data[:, 0], {name: data[:, k] for k, name in enumerate(names) if k > 0}

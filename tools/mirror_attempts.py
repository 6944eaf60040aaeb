#!/usr/bin/env python3
# ============================================================================
# mirror_attempts.py      bare-device nmos mirror designs at nine corners
# ============================================================================
# Usage, from the project root: mirror_attempts.py [NAME ...]

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

import matching  # noqa: E402
import mirror_plot  # noqa: E402
from matching import MatchingError  # noqa: E402
from mirror_plot import PlotError  # noqa: E402

FOLDER = "build/mirror_attempts"
LV     = "sg13_lv_nmos"
HV     = "sg13_hv_nmos"


# ----------------------------------------------------------------------------
# Designs
# ----------------------------------------------------------------------------
# Each design is a 1:1 mirror whose input device is 4 um wide, fed at a
# density (uA/um of that width) that keeps IN at or below 0.88 V at every
# corner. Nodes: in and out, x for inner nodes, g for the lower gates.

def plain(device, l, fingers):
    return [f"Xin  in  in 0 0 {device} w=4u l={l}u ng={fingers}",
            f"Xout out in 0 0 {device} w=4u l={l}u ng={fingers}"]


# The wide upper device keeps the lower one near saturation.
def self_cascode():
    return [f"Xin_low   x1  in 0  0 {LV} w=4u l=8u ng=4",
            f"Xin_high  in  in x1 0 {LV} w=64u l=0.5u ng=64",
            f"Xout_low  x2  in 0  0 {LV} w=4u l=8u ng=4",
            f"Xout_high out in x2 0 {LV} w=64u l=0.5u ng=64"]


# The input current drops about 0.25 V across the rppd between IN, which
# biases both cascode gates, and the lower gates g.
def cascode_resistor(l_low, w_cascode, l_cascode):
    fingers = round(w_cascode)
    return [f"Xin_low   x1  g  0  0 {LV} w=4u l={l_low}u ng=4",
            f"Xin_casc  g   in x1 0 {LV} w={w_cascode}u l={l_cascode}u ng={fingers}",
            "Xbias     in  g  0    rppd w=0.5u l=60u b=0",
            f"Xout_low  x2  g  0  0 {LV} w=4u l={l_low}u ng=4",
            f"Xout_casc out in x2 0 {LV} w={w_cascode}u l={l_cascode}u ng={fingers}"]


ATTEMPTS = {
    "plain_l8":         (6.5,  plain(LV, 8, 4)),
    "plain_l32":        (1.75, plain(LV, 32, 4)),
    "self_cascode":     (6.25, self_cascode()),
    "cascode_wide":     (2.0,  cascode_resistor(8, 8, 1)),
    "cascode_l2":       (2.5,  cascode_resistor(2, 4, 2)),
    "thick_oxide_l8":   (0.2,  plain(HV, 8, 2)),
}
WIDTH = 4.0


# ----------------------------------------------------------------------------
# Deck and run
# ----------------------------------------------------------------------------

def local(line, name):
    """A design line with its nodes and instance renamed for one attempt."""
    words = line.split()
    nodes = [word if word == "0" else f"{word}_{name}" for word in words[1:]
             if "=" not in word and not word.startswith("sg13_") and word != "rppd"]
    rest = [word for word in words[1:] if "=" in word or word.startswith("sg13_") or word == "rppd"]
    return " ".join([f"{words[0]}_{name}"] + nodes + rest)


def deck(corner, names):
    lines = ["mirror attempts"] + mirror_plot.header(corner) + ["Vdd vdd 0 {vdd}"]
    control = [".control", "op"]
    below = []
    for name in names:
        density, body = ATTEMPTS[name]
        lines += [f"Vsense_{name} vdd feed_{name} 0",
                  f"Iin_{name} feed_{name} in_{name} {density * WIDTH:g}u",
                  f"Etrack_{name} track_{name} 0 in_{name} 0 1",
                  f"Vout_{name} out_{name} track_{name} 0.3"]
        lines += [local(line, name) for line in body]
        control += [f"let iin_{name} = i(vsense_{name})", f"let vin_{name} = v(in_{name})",
                    f"let iout_above_{name} = -i(vout_{name})",
                    f"print iin_{name} vin_{name} iout_above_{name}"]
        below += [f"alter vout_{name} dc = -0.3"]
    control += ["let vdd_supply = v(vdd)", "print vdd_supply"] + below + ["op"]
    control += [f"let iout_below_{name} = -i(vout_{name})\nprint iout_below_{name}" for name in names]
    return "\n".join(lines + control + [".endc", ".end"]) + "\n"


def measure(names, folder=FOLDER):
    """{name: {corner: (V(IN), error above, error below, headroom)}}."""
    unknown = [name for name in names if name not in ATTEMPTS]
    if unknown:
        raise PlotError(f"no attempt {', '.join(unknown)}; known: {', '.join(ATTEMPTS)}")
    found = {name: {} for name in names}
    for corner, values in mirror_plot.corners().items():
        log = mirror_plot.ngspice(os.path.join(folder, corner), deck(values, names))
        cells, vdd = matching.read_run(log)
        for name in names:
            run = cells[name]
            above, below = matching.side_errors(run["iin"], run["iout_above"], run["iout_below"], 1.0)
            try:
                margin = matching.headroom(run["vin"], vdd)
            except MatchingError as error:
                raise PlotError(f"{name} at {corner}: {error}") from None
            found[name][corner] = (run["vin"], above, below, margin)
    return found


def report(found):
    lines = []
    for name, runs in found.items():
        worst = max(runs, key=lambda corner: max(abs(runs[corner][1]), abs(runs[corner][2])))
        vins = [run[0] for run in runs.values()]
        typical = runs[mirror_plot.TYPICAL]
        error, side = matching.worse(runs[worst][1], runs[worst][2])
        lines.append(f"{name}: {ATTEMPTS[name][0]:g} uA/um, V(IN) {min(vins):.3f} to {max(vins):.3f} V, "
                     f"least headroom {min(run[3] for run in runs.values()) * 1e3:.0f} mV, "
                     f"worst {error:.2f}% {side} at {worst}, "
                     f"tt_27 {typical[1]:+.2f}% above and {typical[2]:+.2f}% below")
    return lines


def main(arguments):
    try:
        print("\n".join(report(measure(arguments or list(ATTEMPTS)))))
    except (PlotError, MatchingError) as error:
        print(f"mirror_attempts: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))

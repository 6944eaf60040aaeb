#!/usr/bin/env python3
# ============================================================================
# mirror_plot.py          mirror ratio error against input current density
# ============================================================================
# Usage, from the project root after make pex:
#   mirror_plot.py PNG [TABLE]
# TABLE gets every point of the sweep as CSV.

import csv
import math
import os
import re
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

import matching  # noqa: E402
import spice_run  # noqa: E402
from matching import MatchingError  # noqa: E402

DECK      = "benches/prim_mirror.sp"
LIMITS    = "signoff/primitives.limits.toml"
EXTRACTED = "build/extracted"
FOLDER    = "build/mirror_plot"
DENSITIES = tuple(float(value) for value in np.geomspace(0.5, 20.0, 17))
TYPICAL   = "tt_27"
LIMIT_PCT = 3.0
WORKERS   = 3


class PlotError(Exception):
    pass


# ----------------------------------------------------------------------------
# Corners and decks
# ----------------------------------------------------------------------------

def corners(path=LIMITS):
    """{name: (process, vdd, temp, res, cap)} of the locked corners, in order."""
    if not os.path.isfile(path):
        raise PlotError(f"no limits file {path}")
    with open(path, "rb") as stream:
        table = tomllib.load(stream)
    found = {}
    for corner in table.get("corner", []):
        found[corner["name"]] = (corner["process"], float(corner["vdd"]), float(corner["temp"]),
                                 corner.get("res", "typ"), corner.get("cap", "typ"))
    if TYPICAL not in found:
        raise PlotError(f"{path} holds no corner {TYPICAL}")
    return found


def header(corner):
    process, vdd, temp, res, cap = corner
    return spice_run.models(process, res, cap, temp) + [f".param vdd={vdd:g}"]


def bench(path=DECK):
    """Deck lines and {cell: current parameter} of the mirror bench."""
    if not os.path.isfile(path):
        raise PlotError(f"no bench deck {path}")
    with open(path) as stream:
        lines = stream.read().splitlines()
    cells = {}
    for line in lines:
        match = re.match(r"^\.param\s+iin_(\w+)\s*=", line)
        if match:
            cell = f"mirror_{match[1]}"
            if not any(re.match(rf"^X\S+\s.*\s{cell}\s*$", other) for other in lines):
                raise PlotError(f"{path}: iin_{match[1]} feeds no instance of {cell}")
            cells[cell] = f"iin_{match[1]}"
    if not cells:
        raise PlotError(f"{path} sets no iin_ parameter")
    return lines, cells


def input_width(cell):
    sizes = matching.read_drawn(os.path.join("build", "mag", cell, f"{cell}.ports"))
    if not sizes.get("w_in", 0) > 0:
        raise PlotError(f"{cell}: drawn line gives no input width")
    return sizes["w_in"]


def deck(lines, corner, currents):
    """The bench at one corner, with the given input currents in A."""
    netlists = []
    for cell in currents:
        path = os.path.abspath(os.path.join(EXTRACTED, f"{cell}.spice"))
        if not os.path.isfile(path):
            raise PlotError(f"no extracted netlist {path}; run make pex")
        netlists.append(f'.include "{path}"')
    body = []
    for line in lines[1:]:
        if line.startswith(".lib "):
            continue
        match = re.match(r"^\.param\s+(iin_\w+)\s*=", line)
        if match:
            cell = f"mirror_{match[1][4:]}"
            line = f".param {match[1]} = {currents[cell]:.6e}"
        body.append(line)
    return "\n".join([lines[0]] + header(corner) + netlists + body) + "\n"


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------
# Each run takes the kit's start-up file, which loads the OSDI models, and is
# held to one thread.

def ngspice(folder, text):
    try:
        spice_run.run(folder, text, "run")
    except spice_run.SpiceError as error:
        raise PlotError(str(error)) from None
    return os.path.join(folder, "run.log")


def point(folder, lines, corner, currents):
    """{cell: (density, V(IN), error, headroom in V or None)} of one run."""
    cells, vdd = matching.read_run(ngspice(folder, deck(lines, corner, currents)))
    found = {}
    for cell, current in currents.items():
        values = cells.get(cell)
        if values is None:
            raise PlotError(f"{folder}: the run printed nothing for {cell}")
        ratio = matching.drawn_ratio(os.path.join("build", "mag", cell, f"{cell}.ports"))
        above, below = matching.side_errors(values["iin"], values["iout_above"], values["iout_below"], ratio)
        error, _ = matching.worse(above, below)
        try:
            margin = matching.headroom(values["vin"], vdd)
        except MatchingError:
            margin = None
        found[cell] = (current / input_width(cell) * 1e6, values["vin"], error, margin)
    return found


def sweep(names=None, densities=DENSITIES, folder=FOLDER):
    """Runs of the bench at its own currents and at each density, per corner.

    Returns {corner: {"bench": point, density: point}}."""
    table = corners()
    names = list(table) if names is None else names
    unknown = [name for name in names if name not in table]
    if unknown:
        raise PlotError(f"no corner {', '.join(unknown)} in {LIMITS}")
    lines, parameters = bench()
    widths = {cell: input_width(cell) for cell in parameters}
    own = {}
    for cell, name in parameters.items():
        match = re.search(rf"^\.param\s+{name}\s*=\s*([0-9.]+)u\s*$", "\n".join(lines), re.MULTILINE)
        if not match:
            raise PlotError(f"{DECK}: {name} is not a current in uA")
        own[cell] = float(match[1]) * 1e-6
    jobs = []
    for name in names:
        jobs.append((name, "bench", own))
        for density in densities:
            jobs.append((name, density, {cell: density * 1e-6 * widths[cell] for cell in parameters}))

    def one(job):
        name, key, currents = job
        tag = "bench" if key == "bench" else f"d{densities.index(key):02d}"
        return name, key, point(os.path.join(folder, name, tag), lines, table[name], currents)

    found = {name: {} for name in names}
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        for name, key, result in pool.map(one, jobs):
            found[name][key] = result
    return found


# ----------------------------------------------------------------------------
# Worst corner and headroom edge
# ----------------------------------------------------------------------------

def worst_corner(found, cell):
    """The corner with the largest error at the bench's own current."""
    return max(found, key=lambda name: found[name]["bench"][cell][2])


def headroom_edge(found, cell, densities=DENSITIES):
    """Highest density at which V(IN) keeps both test outputs inside the
    rails at every corner, interpolated in log density; None when none."""
    supplies = {name: values[1] for name, values in corners().items()}

    def margin(density):
        values = []
        for name in found:
            _, vin, _, _ = found[name][density][cell]
            values.append(min(vin - matching.SWING, supplies[name] - vin - matching.SWING))
        return min(values)

    margins = [margin(density) for density in densities]
    inside = [k for k, value in enumerate(margins) if value >= 0]
    if not inside:
        return None
    k = inside[-1]
    if k == len(densities) - 1:
        return densities[k]
    low, high = math.log(densities[k]), math.log(densities[k + 1])
    fraction = margins[k] / (margins[k] - margins[k + 1])
    return math.exp(low + fraction * (high - low))


# ----------------------------------------------------------------------------
# Plot and table
# ----------------------------------------------------------------------------

def plot(found, png, densities=DENSITIES):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    cells = list(found[TYPICAL]["bench"])
    rows = math.ceil(len(cells) / 2)
    figure, axes = plt.subplots(rows, 2, figsize=(9, 3.2 * rows), dpi=80, squeeze=False)
    for axis, cell in zip(axes.flat, cells):
        worst = worst_corner(found, cell)
        for name, colour in ((TYPICAL, "tab:green"), (worst, "tab:red")):
            errors = [found[name][density][cell][2] for density in densities]
            axis.plot(densities, errors, "o-", color=colour, markersize=3, linewidth=1, label=name)
            if name == worst:
                break
        own = found[TYPICAL]["bench"][cell][0]
        edge = headroom_edge(found, cell, densities)
        axis.axvline(own, color="black", linestyle="--", linewidth=0.8, label=f"bench {own:.3g} uA/um")
        if edge is not None:
            axis.axvline(edge, color="grey", linestyle=":", linewidth=1.2, label=f"headroom edge {edge:.3g} uA/um")
        axis.axhline(LIMIT_PCT, color="black", linewidth=0.6)
        axis.set(xscale="log", yscale="log", ylim=(0.1, 60), title=cell,
                 xlabel="input current density, uA/um", ylabel="ratio_error_pct, %")
        axis.grid(True, which="both", linewidth=0.3)
        axis.legend(fontsize=7)
    for axis in list(axes.flat)[len(cells):]:
        axis.set_visible(False)
    figure.tight_layout()
    figure.savefig(png, metadata={"Description": "written by tools/mirror_plot.py (make mirror-plot)"})
    plt.close(figure)


def write_table(found, path, densities=DENSITIES):
    os.makedirs(os.path.dirname(os.path.abspath(path)), exist_ok=True)
    with open(path, "w", newline="") as stream:
        writer = csv.writer(stream)
        writer.writerow(["corner", "cell", "density_ua_um", "vin_v", "ratio_error_pct", "headroom_mv"])
        for name, points in found.items():
            for key in ["bench"] + list(densities):
                for cell, (density, vin, error, margin) in points[key].items():
                    writer.writerow([name, cell, f"{density:.4g}", f"{vin:.4f}", f"{error:.4f}",
                                     "" if margin is None else f"{margin * 1e3:.1f}"])


def summary(found, densities=DENSITIES):
    lines = []
    for cell in found[TYPICAL]["bench"]:
        worst = worst_corner(found, cell)
        own = found[TYPICAL]["bench"][cell][0]
        edge = headroom_edge(found, cell, densities)
        lines.append(f"{cell}: bench {own:.3g} uA/um, headroom edge "
                     f"{'none' if edge is None else f'{edge:.3g} uA/um'}, error at the bench "
                     f"{found[TYPICAL]['bench'][cell][2]:.2f}% at {TYPICAL} and "
                     f"{found[worst]['bench'][cell][2]:.2f}% at {worst}")
    return lines


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

def main(arguments):
    if len(arguments) not in (1, 2):
        print("usage: mirror_plot.py PNG [TABLE]", file=sys.stderr)
        return 2
    try:
        found = sweep()
        plot(found, arguments[0])
        if len(arguments) == 2:
            write_table(found, arguments[1])
    except (PlotError, MatchingError) as error:
        print(f"mirror_plot: {error}", file=sys.stderr)
        return 1
    print("\n".join(summary(found)))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))

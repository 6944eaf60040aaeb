#!/usr/bin/env python3
# ============================================================================
# kick_plot.py            kick responses and damping of a pa_kick run
# ============================================================================
# Usage: kick_plot.py RUN_DIR PNG [TABLE]
# RUN_DIR holds one folder a corner with the three records of pa_kick
# (build/signoff/pa/spec/pa_kick after signoff run). PNG gets the die VDD
# response of the least damped corner and the least damping ratio per corner
# and code, TABLE an RST list-table of the least damped mode per corner, code
# and node.

import os
import sys
import tomllib

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

import decay  # noqa: E402

CORNERS = ("tt_27", "tt_m40", "tt_85", "ss_m40", "ss_27", "ss_85", "ff_m40", "ff_27", "ff_85")
LIMITS  = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "signoff", "pa.limits.toml")
MARKERS = {0: "^", 16: "o", 31: "s"}


def limit():
    """The damping_min row's bound from the locked limits file."""
    with open(LIMITS, "rb") as stream:
        rows = tomllib.load(stream)["spec"]
    return next(row["min"] for row in rows if row["name"] == "damping_min")


def load(run_dir):
    """{(corner, code): (time, nodes, least, prompt)} of every record."""
    runs = {}
    for corner in CORNERS:
        for code in decay.CODES:
            path = os.path.join(run_dir, corner, f"pa_kick_code{code}.txt")
            record = decay.load(path)
            least, peak, _, _ = decay.judge(path, record)
            time, _, nodes = record
            runs[corner, code] = (time, nodes, least, peak)
    return runs


def least_mode(least):
    found = [(node, mode) for node, mode in least.items() if mode is not None]
    if not found:
        raise decay.DecayError("no mode above the floor at any node")
    return min(found, key=lambda item: item[1][1])


# ----------------------------------------------------------------------------
# Plot
# ----------------------------------------------------------------------------

def plot(runs, png):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    worst = min(runs, key=lambda key: least_mode(runs[key][2])[1][1])
    time, nodes, least, _ = runs[worst]
    node, (frequency, damping, amplitude) = least_mode(least)

    figure, (response, ratios) = plt.subplots(1, 2, figsize=(10, 4), dpi=90)
    values = nodes[node] - nodes[node][0]
    response.plot(time * 1e9, values * 1e3, linewidth=0.5, color="tab:blue", label=f"v({node}) - v0")
    window = time >= decay.T_START
    sigma = damping * 2 * np.pi * frequency / np.sqrt(1 - damping ** 2)
    peak_time = time[window][0] if sigma >= 0 else time[window][-1]
    envelope = amplitude * np.exp(-sigma * (time[window] - peak_time))
    for sign in (1, -1):
        response.plot(time[window] * 1e9, sign * envelope * 1e3, color="tab:red", linewidth=0.8,
                      label=f"fitted envelope, {frequency / 1e9:.3f} GHz, zeta {damping:.4f}" if sign > 0 else None)
    response.axvspan(decay.T_START * 1e9, decay.T_STOP * 1e9, color="grey", alpha=0.1)
    span = max(abs(values[window]).max() * 1.5, amplitude * 1.5)
    response.set(xlim=(0, decay.T_STOP * 1e9), ylim=(-span * 1e3, span * 1e3), xlabel="time, ns",
                 ylabel="mV", title=f"{worst[0]}, code {worst[1]}, kick response")
    response.legend(fontsize=7, loc="upper right")

    positions = np.arange(len(CORNERS))
    for code in decay.CODES:
        ratios.plot(positions, [least_mode(runs[corner, code][2])[1][1] for corner in CORNERS],
                    MARKERS[code], label=f"code {code}")
    ratios.axhline(limit(), color="black", linewidth=0.6)
    ratios.set(xticks=positions, ylim=(0, None), ylabel="least damping ratio", title="modes above 0.1 GHz")
    ratios.set_xticklabels(CORNERS, rotation=45, fontsize=7)
    ratios.legend(fontsize=7)
    for axes in (response, ratios):
        axes.grid(True, linewidth=0.3)
    figure.tight_layout()
    figure.savefig(png, metadata={"Software": None})
    plt.close(figure)


# ----------------------------------------------------------------------------
# Table
# ----------------------------------------------------------------------------

def table(runs):
    names = [node for node, _ in decay.NODES]
    lines = [".. list-table::", "   :header-rows: 1", "",
             "   * - Corner", "     - Code", "     - Prompt peak, mV",
             *[f"     - {node}: zeta (GHz)" for node in names]]
    for corner in CORNERS:
        for code in decay.CODES:
            _, _, least, peak = runs[corner, code]
            cells = []
            for node in names:
                mode = least[node]
                cells.append("no mode" if mode is None else f"{mode[1]:.5f} ({mode[0] / 1e9:.3f})")
            lines += [f"   * - {corner}", f"     - {code}", f"     - {peak * 1e3:.3f}",
                      *[f"     - {cell}" for cell in cells]]
    return "\n".join(lines) + "\n"


def main(argv):
    if len(argv) not in (2, 3):
        print("usage: kick_plot.py RUN_DIR PNG [TABLE]", file=sys.stderr)
        return 1
    try:
        runs = load(argv[0])
        plot(runs, argv[1])
        if len(argv) == 3:
            with open(argv[2], "w") as stream:
                stream.write(table(runs))
    except decay.DecayError as error:
        print(f"kick_plot: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))

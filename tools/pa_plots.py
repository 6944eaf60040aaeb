#!/usr/bin/env python3
# ============================================================================
# pa_plots.py             S21 and K plots and table of a pa_sp run
# ============================================================================
# Usage: pa_plots.py RUN_DIR PNG [TABLE]
# RUN_DIR holds one folder a corner with the three Touchstone files of
# pa_sp (build/signoff/pa/spec/pa_sp after signoff run). PNG gets |S21| and K
# against frequency, TABLE an RST list-table of the figures per corner and
# code.

import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

import sparams  # noqa: E402

CORNERS = ("tt_27", "tt_m40", "tt_85", "ss_m40", "ss_27", "ss_85", "ff_m40", "ff_27", "ff_85")
SHOWN   = ("ss_85", "tt_27", "ff_m40")
COLOURS = {"ss_85": "tab:blue", "tt_27": "tab:green", "ff_m40": "tab:red"}
STYLES  = {0: ":", 16: "-", 31: "--"}


def load(folder):
    """Frequencies and S of each code in folder, checked as sparams.py does."""
    found = {}
    for code in sparams.CODES:
        path = os.path.join(folder, f"pa_sp_code{code}.s2p")
        frequencies, s = sparams.read(path)
        sparams.check_sweep(frequencies, path)
        found[code] = (frequencies, s)
    return found


# ----------------------------------------------------------------------------
# Plot
# ----------------------------------------------------------------------------

def plot(runs, png):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, (gain, rollett) = plt.subplots(1, 2, figsize=(10, 4), dpi=90)
    for corner in SHOWN:
        for code, (frequencies, s) in runs[corner].items():
            s11, s21, s12, s22 = s[:, 0, 0], s[:, 1, 0], s[:, 0, 1], s[:, 1, 1]
            k, _ = sparams.stability(s11, s21, s12, s22)
            label = f"{corner} code {code}"
            gain.plot(frequencies / 1e9, 20 * np.log10(np.abs(s21)), STYLES[code],
                      color=COLOURS[corner], linewidth=1, label=label)
            rollett.plot(frequencies / 1e9, k, STYLES[code], color=COLOURS[corner], linewidth=1)
    gain.axhline(6.0, color="black", linewidth=0.6)
    gain.axvline(2.45, color="grey", linewidth=0.6)
    gain.set(xlim=(0.5, 6), ylim=(-10, 10), xlabel="frequency, GHz", ylabel="|S21|, dB")
    rollett.axhline(1.0, color="black", linewidth=0.6)
    rollett.axvline(10.0, color="grey", linewidth=0.6)
    rollett.set(xlim=(0.1, 20), ylim=(0, 6), xlabel="frequency, GHz", ylabel="Rollett K")
    gain.legend(fontsize=7, ncol=1)
    for axes in (gain, rollett):
        axes.grid(True, linewidth=0.3)
    figure.tight_layout()
    figure.savefig(png, metadata={"Software": None})
    plt.close(figure)


# ----------------------------------------------------------------------------
# Table
# ----------------------------------------------------------------------------

def table(runs, run_dir):
    lines = [".. list-table::", "   :header-rows: 1", "",
             "   * - Corner", "     - Code", "     - Iq, mA", "     - S21 at 2.45 GHz, dB",
             "     - f_op, GHz", "     - least K, 0.1 to 10 GHz (where)", "     - least K, 10 to 20 GHz",
             "     - largest abs(Delta), 0.1 to 20 GHz (where)"]
    for corner in CORNERS:
        for code, (frequencies, s) in runs[corner].items():
            found = {}
            for name, value, where in sparams.figures(frequencies, s, corner):
                found[name] = value
                if where is not None:
                    found[name + "_ghz"] = where / 1e9
            iq = current(run_dir, corner, code)
            k, _ = sparams.stability(s[:, 0, 0], s[:, 1, 0], s[:, 0, 1], s[:, 1, 1])
            upper = (frequencies > sparams.F_BAND + sparams.SLACK) & (frequencies <= sparams.F_WIDE + sparams.SLACK)
            lines += [f"   * - {corner}", f"     - {code}", f"     - {iq}",
                      f"     - {found['s21_db']:.2f}", f"     - {found['f_op_ghz']:.2f}",
                      f"     - {found['kf_min']:.3f} ({found['kf_min_ghz']:.2f} GHz)",
                      f"     - {k[upper].min():.2f}",
                      f"     - {found['delta_max_wide']:.3f} ({found['delta_max_wide_ghz']:.2f} GHz)"]
    return "\n".join(lines) + "\n"


def current(run_dir, corner, code):
    """Follower current that the bench printed in its run log, in mA."""
    path = os.path.join(run_dir, corner, "run.log")
    if not os.path.isfile(path):
        raise sparams.SparamError(f"no run log {path}")
    with open(path, errors="replace") as stream:
        for line in stream:
            words = line.split()
            if len(words) == 3 and words[0] == f"iq_ma_code{code}" and words[1] == "=":
                return f"{float(words[2]):.3f}"
    raise sparams.SparamError(f"{path}: no iq_ma_code{code} line")


def main(argv):
    if len(argv) not in (2, 3):
        print("usage: pa_plots.py RUN_DIR PNG [TABLE]", file=sys.stderr)
        return 1
    run_dir = argv[0]
    try:
        runs = {corner: load(os.path.join(run_dir, corner)) for corner in CORNERS}
        plot(runs, argv[1])
        if len(argv) == 3:
            with open(argv[2], "w") as stream:
                stream.write(table(runs, run_dir))
    except sparams.SparamError as error:
        print(f"pa_plots: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))

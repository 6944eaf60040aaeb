#!/usr/bin/env python3
# ============================================================================
# pa_gate.py              PA S21 and K with the follower's gate resistance
# ============================================================================
# Run from the project root after make build/netlist/pa.spice:
#   pa_gate.py OUT
# For ss_85 and ff_m40, signoff sim writes the pa_sp deck of the schematic,
# and the deck is run again three ways in OUT/CORNER/WAY: as signoff wrote
# it (plain), with rg_ohm of the drawn follower between net GATE and the
# follower's gate (rg), and with the follower as one rfmode=1 instance
# (rfmode1). The same corners are run on the extracted block as signoff
# judges it (extracted), and with rg_ohm between its gate node and the
# gates of all its fingers (extracted_rg), since the extraction holds no
# finger gate resistance. The product schematic and layout are not
# touched; only the copy of cells.spice in each run folder is.

import re
import subprocess
import sys
from pathlib import Path

import gate_resistance as gate
import pa_window
import sparams
import spice_run

ROOT     = Path(__file__).resolve().parents[1]
NETLIST  = ROOT / "build" / "netlist" / "pa.spice"
CONFIG   = "signoff/pa.toml"
BENCH    = "pa_sp"
SIM      = ROOT / "build" / "signoff" / "pa.sim.pa_sp" / "spec" / "pa_sp"
CORNERS  = ("ss_85", "ff_m40")
WAYS     = ("plain", "rg", "rfmode1")
EXTRACTED_WAYS = ("extracted", "extracted_rg")

FOLLOWER_LINE = re.compile(r"(?m)^(XM1\[\d+\]\s+\S+\s+)GATE(\s+\S+\s+\S+\s+sg13_lv_nmos\b.*)$")

# A finger of the extracted block: signoff numbers the devices X0, X1, ...
# and writes the follower's gate bus as the one node gate.
EXTRACTED_LINE = re.compile(r"(?m)^(X\d+\s+\S+\s+)gate(\s+\S+\s+\S+\s+sg13_lv_nmos\b.*)$")


class PaGateError(Exception):
    pass


# ----------------------------------------------------------------------------
# Follower and its drawn gate resistance
# ----------------------------------------------------------------------------

def follower(netlist_text):
    """Finger count, finger width and length of the follower's one-finger
    instances XM1[k]."""
    try:
        fingers, wf, l, _ = pa_window.follower_lines(netlist_text)
    except pa_window.WindowError as error:
        raise PaGateError(str(error)) from None
    if len(FOLLOWER_LINE.findall(netlist_text)) != fingers:
        raise PaGateError("the follower's gate is not on net GATE")
    return fingers, wf, l


def follower_rg(fingers, wf, l):
    try:
        return pa_window.follower_rg(fingers, wf, l)
    except pa_window.WindowError as error:
        raise PaGateError(str(error)) from None


# ----------------------------------------------------------------------------
# Variants of the cells file
# ----------------------------------------------------------------------------

def into_pa(text, lines):
    try:
        return pa_window.into_pa(text, lines)
    except pa_window.WindowError as error:
        raise PaGateError(str(error)) from None


def flat(text):
    """The netlist with the PA's kit cells written out as their devices."""
    try:
        return spice_run.flatten(text)
    except spice_run.SpiceError as error:
        raise PaGateError(str(error)) from None


def variant(cells_text, way, rg_ohm):
    if way in EXTRACTED_WAYS:
        return variant_extracted(cells_text, way, rg_ohm)
    if way == "plain":
        follower(flat(cells_text))
        return cells_text
    cells_text = flat(cells_text)
    fingers, wf, l = follower(cells_text)
    if way == "rg":
        text = FOLLOWER_LINE.sub(lambda m: f"{m[1]}GATE_RG{m[2]}", cells_text)
        return into_pa(text, [f"RG_FOLLOWER GATE GATE_RG {rg_ohm:.6g}"])
    if way == "rfmode1":
        # the follower as one instance, as the fixed 40 ohm of the model
        # counts once a device
        match = FOLLOWER_LINE.search(cells_text)
        one = (f"XM1 {match[0].split()[1]} GATE {match[0].split()[3]} {match[0].split()[4]} sg13_lv_nmos "
               f"w={fingers * wf:g}u l={l:g}u ng={fingers} m=1 rfmode=1")
        text = FOLLOWER_LINE.sub("", cells_text)
        return into_pa(text, [one])
    raise PaGateError(f"unknown way {way}")


# The extracted block as signoff simulates it, and the same with rg_ohm
# between its gate node and the gates of all its fingers.
def variant_extracted(cells_text, way, rg_ohm):
    fingers = len(EXTRACTED_LINE.findall(cells_text))
    if fingers == 0:
        raise PaGateError("no follower finger of the extracted block has its gate on node gate")
    if way == "extracted":
        return cells_text
    text = EXTRACTED_LINE.sub(lambda m: f"{m[1]}gate_rg{m[2]}", cells_text)
    return into_pa(text, [f"RG_FOLLOWER gate gate_rg {rg_ohm:.6g}"])


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

def signoff_deck(corner, schematic=True):
    command = ["signoff", "sim", CONFIG, BENCH] + (["--schematic"] if schematic else []) + ["--corner", corner]
    done = subprocess.run(command,
                          cwd=ROOT, capture_output=True, text=True, timeout=900)
    folder = SIM / corner
    # signoff sim exits 1 where a row is missed, which the deck still serves;
    # any other failure leaves no "row ..." lines or no deck
    rows = [line for line in done.stdout.splitlines() if line.startswith("row ")]
    missed_only = done.returncode == 1 and rows and all(", met on" in r or ", missed on" in r for r in rows)
    if (done.returncode != 0 and not missed_only) or not (folder / "run.sp").is_file():
        tail = (done.stdout + done.stderr).strip().splitlines()[-1:] or ["no output"]
        raise PaGateError(f"signoff sim {BENCH} --corner {corner} failed: {tail[0]}")
    return folder


def run_way(source, folder, way, rg_ohm):
    folder.mkdir(parents=True, exist_ok=True)
    for old in folder.glob("*.s2p"):
        old.unlink()
    cells = variant((source / "cells.spice").read_text(), way, rg_ohm)
    (folder / "cells.spice").write_text(cells)
    try:
        _, cpu = spice_run.run(folder, (source / "run.sp").read_text(), "run")
    except spice_run.SpiceError as error:
        raise PaGateError(str(error)) from None
    try:
        lines = sparams.post(str(folder))
    except sparams.SparamError as error:
        raise PaGateError(f"{folder}: {error}")
    (folder / "post.log").write_text("\n".join(lines) + "\n")
    return read_figures(lines, folder / "post.log"), cpu


def read_figures(lines, where):
    figures = {}
    for line in lines:
        name, equals, value = line.partition("=")
        try:
            figures[name.strip()] = float(value)
        except ValueError:
            raise PaGateError(f"{where}: unparsed line '{line.strip()}'") from None
        if not equals:
            raise PaGateError(f"{where}: unparsed line '{line.strip()}'")
    return figures


# The plain way runs signoff's own deck again, so its figures must be those
# that signoff's post step wrote beside the deck, or the rerun is not the
# bench that signoff judges.
def check_plain(figures, source):
    path = source / "post.log"
    if not path.is_file():
        raise PaGateError(f"no {path}: signoff sim wrote no post step figures")
    own = read_figures(path.read_text().splitlines(), path)
    for name in ("s21_db", "kf_min"):
        if name not in own or name not in figures:
            raise PaGateError(f"{path}: {name} missing")
        if abs(figures[name] - own[name]) > 1e-4 * max(1.0, abs(own[name])):
            raise PaGateError(f"{name} of the plain rerun is {figures[name]:.6g}, "
                              f"signoff's own is {own[name]:.6g} ({path})")


def least_kf_code(figures):
    codes = {code: figures[f"kf_min_code{code}"] for code in sparams.CODES}
    return min(codes, key=codes.get)


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

def main(arguments):
    if len(arguments) != 1 or arguments[0].startswith("-"):
        print("usage: pa_gate.py OUT   (run folders under OUT)", file=sys.stderr)
        return 2
    out = Path(arguments[0])
    try:
        if not NETLIST.is_file():
            raise PaGateError(f"no {NETLIST.relative_to(ROOT)}; run make build/netlist/pa.spice")
        fingers, wf, l = follower(flat(NETLIST.read_text()))
        result, overrides = follower_rg(fingers, wf, l)
        rg = result["rg_ohm"]
        print(f"follower: {fingers} fingers of {wf:g} um, l {l:g} um; drawn as rfnmos with {overrides}")
        print("rg_ohm_follower = %.4f" % rg)
        print("parts_follower: " + ", ".join(f"{k} {v:.4f}" for k, v in result["parts"].items())
              + f"; fed at {result['feed']}")

        table = {}
        for corner in CORNERS:
            # the schematic, then the extracted block as signoff judges it;
            # the first way of each reruns signoff's own deck unchanged
            for schematic, ways in ((True, WAYS), (False, EXTRACTED_WAYS)):
                source = signoff_deck(corner, schematic)
                for way in ways:
                    figures, cpu = run_way(source, out / corner / way, way, rg)
                    if way == ways[0]:
                        check_plain(figures, source)
                    table[corner, way] = figures
                    print(f"{corner} {way:12s} s21_db {figures['s21_db']:.4f}  kf_min {figures['kf_min']:.4f} "
                          f"(code {least_kf_code(figures)})  s21_db_code16 {figures['s21_db_code16']:.4f}  "
                          f"kf_min_code31 {figures['kf_min_code31']:.4f}  cpu {cpu:.2f} s")

        for way in WAYS[1:] + EXTRACTED_WAYS[1:]:
            base = "extracted" if way in EXTRACTED_WAYS else "plain"
            s21 = table["ss_85", way]["s21_db"] - table["ss_85", base]["s21_db"]
            kf = table["ff_m40", way]["kf_min"] - table["ff_m40", base]["kf_min"]
            print(f"delta_s21_db_ss_85_{way} = {s21:+.4f}")
            print(f"delta_kf_min_ff_m40_{way} = {kf:+.4f}")
    except (PaGateError, gate.GateError) as error:
        print(f"pa_gate.py: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))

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
# (rfmode1). The product schematic is not touched; only the copy of
# cells.spice in each run folder is.

import re
import subprocess
import sys
from pathlib import Path

import gate_resistance as gate
import sparams
import spice_run

ROOT     = Path(__file__).resolve().parents[1]
NETLIST  = ROOT / "build" / "netlist" / "pa.spice"
CONFIG   = "signoff/pa.toml"
BENCH    = "pa_sp"
SIM      = ROOT / "build" / "signoff" / "pa.sim.pa_sp" / "spec" / "pa_sp"
CORNERS  = ("ss_85", "ff_m40")
WAYS     = ("plain", "rg", "rfmode1")

# Keys of the follower's drawn geometry beyond those of the netlist, and the
# dict whose other keys it takes
FOLLOWER_DICT = ROOT / "cells" / "rfnmos_iso_w5_nf60.tcl"
FOLLOWER_KEYS = "gate_bus 0.8 bar 4.0 iso 1"
DEVICE = re.compile(r"(?m)^(XM1\s+\S+\s+)(GATE)(\s+\S+\s+\S+\s+sg13_lv_nmos\b)(.*)$")


class PaGateError(Exception):
    pass


# ----------------------------------------------------------------------------
# Follower and its drawn gate resistance
# ----------------------------------------------------------------------------

def follower(netlist_text):
    """w, l and ng of the one follower line XM1 ... GATE ... sg13_lv_nmos."""
    found = DEVICE.findall(netlist_text)
    if len(found) != 1:
        raise PaGateError(f"{len(found)} follower lines 'XM1 D GATE S B sg13_lv_nmos', not one")
    sizes = dict(re.findall(r"(\w+)=(\S+)", found[0][3]))
    try:
        w = float(sizes["w"].rstrip("u"))
        l = float(sizes["l"].rstrip("u"))
        ng = int(sizes["ng"])
    except (KeyError, ValueError):
        raise PaGateError(f"follower sizes unread: '{found[0][3].strip()}'")
    if "rfmode" in sizes:
        raise PaGateError("the follower line sets rfmode already")
    return w, l, ng


def follower_rg(w, l, ng):
    overrides = f"wf {w / ng:.3f} nf {ng} l {l:.3f} {FOLLOWER_KEYS}"
    return gate.kit_network(FOLLOWER_DICT, overrides=overrides), overrides


# ----------------------------------------------------------------------------
# Variants of the cells file
# ----------------------------------------------------------------------------

def variant(cells_text, way, rg_ohm):
    if len(DEVICE.findall(cells_text)) != 1:
        raise PaGateError("cells.spice does not hold the follower line once")
    if way == "plain":
        return cells_text
    if way == "rg":
        return DEVICE.sub(lambda m: f"RG_FOLLOWER GATE GATE_RG {rg_ohm:.6g}\n"
                                    f"{m[1]}GATE_RG{m[3]}{m[4]}", cells_text)
    if way == "rfmode1":
        return DEVICE.sub(lambda m: f"{m[1]}{m[2]}{m[3]}{m[4]} rfmode=1", cells_text)
    raise PaGateError(f"unknown way {way}")


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

def signoff_deck(corner):
    done = subprocess.run(["signoff", "sim", CONFIG, BENCH, "--schematic", "--corner", corner],
                          cwd=ROOT, capture_output=True, text=True, timeout=900)
    folder = SIM / corner
    if done.returncode != 0 or not (folder / "run.sp").is_file():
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
        w, l, ng = follower(NETLIST.read_text())
        result, overrides = follower_rg(w, l, ng)
        rg = result["rg_ohm"]
        print(f"follower: w {w:g} um, l {l:g} um, {ng} fingers; drawn as rfnmos with {overrides}")
        print("rg_ohm_follower = %.4f" % rg)
        print("parts_follower: " + ", ".join(f"{k} {v:.4f}" for k, v in result["parts"].items())
              + f"; fed at {result['feed']}")

        table = {}
        for corner in CORNERS:
            source = signoff_deck(corner)
            for way in WAYS:
                figures, cpu = run_way(source, out / corner / way, way, rg)
                if way == "plain":
                    check_plain(figures, source)
                table[corner, way] = figures
                print(f"{corner} {way:8s} s21_db {figures['s21_db']:.4f}  kf_min {figures['kf_min']:.4f} "
                      f"(code {least_kf_code(figures)})  s21_db_code16 {figures['s21_db_code16']:.4f}  "
                      f"kf_min_code31 {figures['kf_min_code31']:.4f}  cpu {cpu:.2f} s")

        for way in WAYS[1:]:
            s21 = table["ss_85", way]["s21_db"] - table["ss_85", "plain"]["s21_db"]
            kf = table["ff_m40", way]["kf_min"] - table["ff_m40", "plain"]["kf_min"]
            print(f"delta_s21_db_ss_85_{way} = {s21:+.4f}")
            print(f"delta_kf_min_ff_m40_{way} = {kf:+.4f}")
    except (PaGateError, gate.GateError) as error:
        print(f"pa_gate.py: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))

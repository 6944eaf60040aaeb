#!/usr/bin/env python3
# ============================================================================
# gate_resistance.py      RF nmos gate resistance: kit, ladder and model
# ============================================================================
# Run from the project root:
#   gate_resistance.py [--segments K] [--kit DIR] [--work DIR] [--table FILE] CELL...
# For each RF cell it prints rg_ohm from the kit's calculation, the real part
# of the input impedance of the same drawn network as an RC ladder, and the
# kit model's own figure, each as 'name_CELL = value'.

import argparse
import datetime
import math
import os
import re
import subprocess
import sys
import tempfile
from pathlib import Path

import spice_run

ROOT   = Path(__file__).resolve().parents[1]
MODELS = spice_run.MODELS
NUMBER = re.compile(r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?")

# ----------------------------------------------------------------------------
# Bias and sweep
# ----------------------------------------------------------------------------

FREQUENCY = 2.45e9      # Hz
VGS       = 0.7         # V
VDS       = 1.2         # V
TEMP      = 27          # C, tt corner
SEGMENTS  = 10          # least number of segments a finger
AGREEMENT = 0.15        # ladder against rg_ohm
TIMEOUT   = 300         # s, one ngspice or tclsh run

PIECES  = ("finger", "stub", "landing", "contact", "bar", "strap", "bus", "far_strap")
PARTS   = ("fingers", "ends", "buses", "strap")


class GateError(Exception):
    pass


# ----------------------------------------------------------------------------
# Kit calculation
# ----------------------------------------------------------------------------
# tclsh sources the kit's rfnmos.tcl from kit_folder and prints the network
# as 'piece field value' lines, the parts as 'part name ohm' and the sum as
# 'rg_ohm ohm'. The dict is read as kit/build.tcl reads it.

DRIVER = r"""
lassign $argv kit dictfile overrides
source [file join $kit rfnmos.tcl]
if {![file exists $dictfile]} {
    puts stderr "no dict $dictfile"
    exit 1
}
set handle [open $dictfile]
set lines {}
foreach line [split [read $handle] \n] {
    if {![regexp {^\s*#} $line]} {
        lappend lines $line
    }
}
close $handle
set params [join $lines \n]
if {[catch {dict size $params}] || ![dict exists $params generator]} {
    puts stderr "$dictfile is not a dict with a generator key"
    exit 1
}
if {[dict get $params generator] ne "rfnmos"} {
    puts stderr "$dictfile names generator [dict get $params generator], not rfnmos"
    exit 1
}
set params [dict merge [dict remove $params generator] $overrides]
if {[catch {jasrf::rfnmos::gate_network $params} network]} {
    puts stderr $network
    exit 1
}
dict for {name element} $network {
    if {$name in {fingers feed}} {
        puts "$name $element"
        continue
    }
    dict for {field value} $element {
        puts "$name $field $value"
    }
}
dict for {name ohm} [jasrf::rfnmos::rg_parts $network] {
    puts "part $name $ohm"
}
puts "rg_ohm [jasrf::rfnmos::rg_ohm $network]"
"""


def number(word, where):
    if not NUMBER.fullmatch(word) or not math.isfinite(float(word)):
        raise GateError(f"{where}: '{word}' is not a number")
    return float(word)


def parse_network(text, where="kit output"):
    """Network, parts and rg_ohm from the driver's lines; any other line fails."""
    network = {name: {} for name in PIECES}
    parts, total, fingers, feed = {}, None, None, None
    for line in text.splitlines():
        words = line.split()
        if not words:
            continue
        head = words[0]
        if head == "fingers" and len(words) == 2:
            fingers = int(number(words[1], where))
        elif head == "feed" and len(words) > 1:
            feed = " ".join(words[1:])
        elif head == "part" and len(words) == 3 and words[1] in PARTS:
            parts[words[1]] = number(words[2], where)
        elif head == "rg_ohm" and len(words) == 2:
            total = number(words[1], where)
        elif head in PIECES and len(words) >= 3:
            values = [number(word, where) for word in words[2:]]
            network[head][words[1]] = values if words[1] == "taps" else values[0]
        else:
            raise GateError(f"{where}: unparsed line '{line}'")

    missing = [name for name in PIECES if "ohm" not in network[name]]
    if missing or fingers is None or feed is None or total is None or set(parts) != set(PARTS):
        raise GateError(f"{where}: incomplete network (lacks {', '.join(missing) or 'a count, feed or sum'})")
    taps = network["bus"].get("taps", [])
    if len(taps) != fingers or fingers < 1:
        raise GateError(f"{where}: {len(taps)} bus taps for {fingers} fingers")
    if not all(a < b for a, b in zip([0.0] + taps, taps)) or taps[-1] >= network["bus"]["length"]:
        raise GateError(f"{where}: bus taps are not increasing within the bus")
    return {"network": network, "fingers": fingers, "feed": feed, "parts": parts, "rg_ohm": total}


def kit_network(dict_path, kit_folder=ROOT / "kit", overrides=""):
    """The kit's gate network of the rfnmos dict in dict_path, with overrides merged."""
    with tempfile.NamedTemporaryFile("w", suffix=".tcl", delete=False) as handle:
        handle.write(DRIVER)
        driver = handle.name
    try:
        done = subprocess.run(["tclsh", driver, str(kit_folder), str(dict_path), overrides],
                              capture_output=True, text=True, timeout=TIMEOUT)
    except FileNotFoundError:
        raise GateError("tclsh is not on the path")
    except subprocess.TimeoutExpired:
        raise GateError(f"tclsh on {dict_path} took longer than {TIMEOUT} s")
    finally:
        os.unlink(driver)
    if done.returncode != 0:
        message = (done.stderr.strip().splitlines() or ["tclsh failed with no message"])[0]
        raise GateError(f"{dict_path}: {message}")
    return parse_network(done.stdout, str(dict_path))


# ----------------------------------------------------------------------------
# ngspice
# ----------------------------------------------------------------------------

def ngspice(folder, deck, name):
    try:
        return spice_run.run(folder, deck, name, TIMEOUT)
    except spice_run.SpiceError as error:
        raise GateError(str(error)) from None


def printed(text, name, where="ngspice output"):
    """The one value that ngspice printed as 'name = number'."""
    values = []
    for line in text.splitlines():
        match = re.match(rf"\s*{re.escape(name)}\s*=\s*(\S*)", line, re.I)
        if match:
            values.append(number(match[1], where))
    if len(values) != 1:
        raise GateError(f"{where}: {name} is printed {len(values)} times, not once")
    return values[0]


# ----------------------------------------------------------------------------
# Kit model
# ----------------------------------------------------------------------------
# fingers one-finger devices with rfmode=1 and as many with rfmode=0, each set
# on its own gate and drain sources. The gate capacitance of one finger (the
# intrinsic cgg of PSP103 plus its overlap terms cgsol and cgdol) is read
# from an rfmode=0 device at the operating point, and rg from the operating
# point of an rfmode=1 device.

def model_deck(fingers, wf, l):
    lines = [f"model gate resistance: {fingers} one-finger sg13_lv_nmos, w={wf}u l={l}u",
             f".lib {MODELS}/cornerMOSlv.lib mos_tt",
             f".temp {TEMP}",
             f"Vd1 d1 0 {VDS}",
             f"Vg1 g1 0 dc {VGS} ac 1",
             f"Vd0 d0 0 {VDS}",
             f"Vg0 g0 0 dc {VGS} ac 1"]
    for mode in (1, 0):
        for i in range(fingers):
            lines.append(f"XM{mode}_{i} d{mode} g{mode} 0 0 sg13_lv_nmos w={wf}u l={l}u ng=1 rfmode={mode}")
    device = "@n.xm0_0.nsg13_lv_nmos"
    lines += [".control",
              "set numdgt=10",
              "op",
              "let rg_op = @n.xm1_0.nsg13_lv_nmos[rg]",
              f"let cgg_ff = 1e15 * ({device}[cgg] + {device}[cgsol] + {device}[cgdol])",
              "print rg_op",
              "print cgg_ff",
              f"ac lin 1 {FREQUENCY:g} {FREQUENCY:g}",
              "let rin_rf1 = real(v(g1) / (-i(vg1)))",
              "let rin_rf0 = real(v(g0) / (-i(vg0)))",
              "print rin_rf1",
              "print rin_rf0",
              ".endc",
              ".end"]
    return "\n".join(lines) + "\n"


def model_figure(folder, fingers, wf, l):
    text, cpu = ngspice(folder, model_deck(fingers, wf, l), "model")
    where = str(Path(folder) / "model.log")
    figure = {name: printed(text, name, where) for name in ("rg_op", "cgg_ff", "rin_rf1", "rin_rf0")}
    if not figure["cgg_ff"] > 0:
        raise GateError(f"{where}: finger gate capacitance {figure['cgg_ff']} fF is not positive")
    figure["model_ohm"] = figure["rin_rf1"] - figure["rin_rf0"]
    figure["cpu_s"] = cpu
    return figure


# ----------------------------------------------------------------------------
# RC ladder
# ----------------------------------------------------------------------------
# The gate source drives the middle of the left strap. Each strap half feeds
# one bus corner, each bus is cut at the finger taps and ends at the right
# strap, which joins the two buses. At each tap a contact leads to the poly
# bar, whose nodes are joined by one bar resistor a finger pitch, and the
# landing and the stub lead to the finger end. A finger is segments equal
# resistors, with its capacitance to ground spread trapezoidally: a full
# share on each inner node and half a share on the two end nodes.

def ladder_deck(result, cgg_ff, segments, title="gate ladder"):
    if segments < SEGMENTS:
        raise GateError(f"{segments} segments a finger, fewer than {SEGMENTS}")
    net = result["network"]
    count = result["fingers"]
    taps = net["bus"]["taps"]
    per_um = net["bus"]["ohm"] / net["bus"]["length"]
    share = cgg_ff * 1e-15 / segments
    finger = net["finger"]["ohm"] / segments

    lines = [f"{title}: {count} fingers of {segments} segments, {cgg_ff:.4g} fF a finger",
             "Vin g 0 dc 0 ac 1",
             f"Rstrap_t g bus_t_x {net['strap']['ohm']:.9g}",
             f"Rstrap_b g bus_b_x {net['strap']['ohm']:.9g}",
             f"Rfar bus_t_end bus_b_end {net['far_strap']['ohm']:.9g}"]
    for side in ("t", "b"):
        previous, position = f"bus_{side}_x", 0.0
        for i, tap in enumerate(taps):
            lines.append(f"Rbus_{side}_{i} {previous} bus_{side}_{i} {per_um * (tap - position):.9g}")
            lines.append(f"Rcnt_{side}_{i} bus_{side}_{i} bar_{side}_{i} {net['contact']['ohm']:.9g}")
            lines.append(f"Rland_{side}_{i} bar_{side}_{i} land_{side}_{i} {net['landing']['ohm']:.9g}")
            end = 0 if side == "t" else segments
            lines.append(f"Rstub_{side}_{i} land_{side}_{i} f_{i}_{end} {net['stub']['ohm']:.9g}")
            if i:
                lines.append(f"Rbar_{side}_{i} bar_{side}_{i - 1} bar_{side}_{i} {net['bar']['ohm']:.9g}")
            previous, position = f"bus_{side}_{i}", tap
        lines.append(f"Rbus_{side}_end {previous} bus_{side}_end {per_um * (net['bus']['length'] - position):.9g}")
    for i in range(count):
        for k in range(1, segments + 1):
            lines.append(f"Rf_{i}_{k} f_{i}_{k - 1} f_{i}_{k} {finger:.9g}")
        for k in range(segments + 1):
            weight = 0.5 if k in (0, segments) else 1.0
            lines.append(f"Cf_{i}_{k} f_{i}_{k} 0 {weight * share:.9g}")
    lines += [".control",
              "set numdgt=10",
              f"ac lin 1 {FREQUENCY:g} {FREQUENCY:g}",
              "let rin = real(v(g) / (-i(vin)))",
              "let xin = imag(v(g) / (-i(vin)))",
              "print rin",
              "print xin",
              ".endc",
              ".end"]
    return "\n".join(lines) + "\n"


def ladder_resistance(folder, result, cgg_ff, segments=SEGMENTS):
    text, cpu = ngspice(folder, ladder_deck(result, cgg_ff, segments), "ladder")
    where = str(Path(folder) / "ladder.log")
    return printed(text, "rin", where), printed(text, "xin", where), cpu


def agrees(measured, reference, tolerance=AGREEMENT):
    if not reference > 0 or not math.isfinite(measured):
        raise GateError(f"can't compare {measured!r} with {reference!r}")
    return abs(measured / reference - 1) <= tolerance


# ----------------------------------------------------------------------------
# One cell
# ----------------------------------------------------------------------------

def cell_figures(cell, work, segments=SEGMENTS, kit_folder=ROOT / "kit"):
    dict_path = ROOT / "cells" / f"{cell}.tcl"
    result = kit_network(dict_path, kit_folder)
    finger = result["network"]["finger"]
    folder = Path(work) / cell
    model = model_figure(folder, result["fingers"], finger["length"], finger["width"])
    ladder, reactance, cpu = ladder_resistance(folder, result, model["cgg_ff"], segments)
    return {"cell": cell, "rg_ohm": result["rg_ohm"], "parts": result["parts"], "feed": result["feed"],
            "ladder_ohm": ladder, "ladder_x_ohm": reactance, "ladder_cpu_s": cpu, **model}


def table(rows, segments):
    commit = subprocess.run(["git", "-C", str(ROOT), "rev-parse", "--short", "HEAD"],
                            capture_output=True, text=True).stdout.strip() or "unknown commit"
    dirty = subprocess.run(["git", "-C", str(ROOT), "status", "--porcelain", "--untracked-files=no"],
                           capture_output=True, text=True).stdout.strip()
    tree = f"{commit} plus working tree" if dirty else commit
    day = datetime.date.today().isoformat()
    lines = [".. Written by tools/gate_resistance.py (make rg-table); do not edit.",
             "",
             f"Run of {tree}, tt, 27 C, {FREQUENCY / 1e9:g} GHz, Vgs {VGS} V, Vds {VDS} V, "
             f"{segments} segments a finger, {day}.",
             "",
             ".. list-table::",
             "   :header-rows: 1",
             "",
             "   * - Cell",
             "     - rg_ohm",
             "     - Ladder, ohm",
             "     - Ladder against rg_ohm",
             "     - Model, ohm",
             "     - rfmode=0 term, ohm",
             "     - Cgg a finger, fF"]
    for row in rows:
        lines += [f"   * - {row['cell']}",
                  f"     - {row['rg_ohm']:.3f}",
                  f"     - {row['ladder_ohm']:.3f}",
                  f"     - {100 * (row['ladder_ohm'] / row['rg_ohm'] - 1):+.1f}%",
                  f"     - {row['model_ohm']:.3f}",
                  f"     - {row['rin_rf0']:.3f}",
                  f"     - {row['cgg_ff']:.3f}"]
    return "\n".join(lines) + "\n"


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

def main(arguments):
    parser = argparse.ArgumentParser(prog="gate_resistance.py")
    parser.add_argument("cells", nargs="+", metavar="CELL")
    parser.add_argument("--segments", type=int, default=SEGMENTS)
    parser.add_argument("--work", default=str(ROOT / "build" / "gate_resistance"))
    parser.add_argument("--table")
    options = parser.parse_args(arguments)
    try:
        rows = []
        for cell in options.cells:
            row = cell_figures(cell, options.work, options.segments)
            rows.append(row)
            for name in ("rg_ohm", "ladder_ohm", "ladder_x_ohm", "model_ohm", "rin_rf1", "rin_rf0", "rg_op", "cgg_ff"):
                print(f"{name}_{cell} = {row[name]:.6g}")
            print(f"parts_{cell}: " + ", ".join(f"{k} {v:.4f}" for k, v in row["parts"].items())
                  + f"; fed at {row['feed']}")
            print(f"cpu_s_{cell}: model {row['cpu_s']:.2f}, ladder {row['ladder_cpu_s']:.2f}")
            if not agrees(row["ladder_ohm"], row["rg_ohm"]):
                raise GateError(f"{cell}: ladder {row['ladder_ohm']:.4g} ohm is more than "
                                f"{100 * AGREEMENT:g}% from rg_ohm {row['rg_ohm']:.4g} ohm")
        if options.table:
            Path(options.table).parent.mkdir(parents=True, exist_ok=True)
            Path(options.table).write_text(table(rows, options.segments))
    except GateError as error:
        print(f"gate_resistance.py: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))

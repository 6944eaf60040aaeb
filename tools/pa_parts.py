#!/usr/bin/env python3
# ============================================================================
# pa_parts.py             PA parts as bare kit devices at tt_27
# ============================================================================
# Run from the project root after make build/netlist/pa.spice:
#   pa_parts.py [--netlist FILE] OUT

import argparse
import math
import re
import sys
from pathlib import Path

import pa_window
import spice_run

ROOT    = Path(__file__).resolve().parents[1]
NETLIST = ROOT / "build" / "netlist" / "pa.spice"
DIE     = ROOT / "benches" / "pa_die.inc"
IDLE    = ROOT / "benches" / "pa_idle.sp"

# ----------------------------------------------------------------------------
# Bias and frequencies
# ----------------------------------------------------------------------------

F_PARTS   = 1e9         # Hz, passives and isolbox
F_GATE    = 2.45e9      # Hz, follower input
V_RES     = 0.1         # V, across each rppd
V_REVERSE = 1.2         # V, isolbox reverse bias
VGS       = 0.7         # V
VDS       = 1.2         # V

TYPICAL    = spice_run.models("tt", "typ", "typ", 27)
RESISTORS  = ("XRSTOP", "XRBIAS", "XRDG", "XRDS")
CAPACITORS = ("XCDG", "XCDS", "XCB")
FOLLOWER   = "XM1"

NUMBER = re.compile(r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?")
SCALE  = {"": 1.0, "u": 1e-6, "n": 1e-9}


class PartError(Exception):
    pass


# ----------------------------------------------------------------------------
# Netlist
# ----------------------------------------------------------------------------

def subckt(text, name, where):
    """Element lines of the one subcircuit name in text."""
    lines = text.splitlines()
    heads = [k for k, line in enumerate(lines) if re.match(rf"(?i)\.subckt\s+{re.escape(name)}(\s|$)", line)]
    if len(heads) != 1:
        raise PartError(f"{where}: {len(heads)} subcircuits named {name}, not one")
    body = []
    for line in lines[heads[0] + 1:]:
        if re.match(r"(?i)\.ends", line):
            return body
        if line.strip() and not line.lstrip().startswith("*"):
            body.append(line)
    raise PartError(f"{where}: {name} has no .ends")


def length(word, where):
    match = re.fullmatch(rf"({NUMBER.pattern})([un]?)", word)
    if not match or not float(match[1]) > 0:
        raise PartError(f"{where}: unparsed size '{word}'")
    return float(match[1]) * SCALE[match[2]]


def count(word, where, least):
    if not re.fullmatch(r"\d+", word) or int(word) < least:
        raise PartError(f"{where}: unparsed size '{word}'")
    return int(word)


def element(line, model, keys, where):
    """Sizes of one 'Xname nodes model key=value...' line, in metres."""
    words = line.split()
    if model not in words:
        raise PartError(f"{where}: '{line.strip()}' is not a {model}")
    sizes = {}
    for word in words[words.index(model) + 1:]:
        key, equals, value = word.partition("=")
        if not equals or key.lower() in sizes:
            raise PartError(f"{where}: unparsed size '{word}'")
        sizes[key.lower()] = value
    missing = [key for key in keys if key not in sizes]
    if missing:
        raise PartError(f"{where}: '{words[0]}' lacks {', '.join(missing)}")
    unread = [key for key in sizes if key not in keys + ("m",)]
    if unread:
        raise PartError(f"{where}: '{words[0]}' sets {', '.join(unread)}, which pa_parts does not read")

    # ngspice can drop m on a subcircuit without a word, and the kit's
    # devices are subcircuits, so a part must be one instance.
    if sizes.get("m", "1") != "1":
        raise PartError(f"{where}: '{words[0]}' sets m={sizes['m']}; repeat the instance instead")
    read = {}
    for key in keys:
        if key in ("w", "l"):
            read[key] = length(sizes[key], where)
        else:
            read[key] = count(sizes[key], where, 0 if key == "b" else 1)
    return read


def instance(body, name, where):
    found = [line for line in body if line.split()[0].upper() == name]
    if len(found) != 1:
        raise PartError(f"{where}: {len(found)} lines of part {name}, not one")
    return found[0]


# A capacitor cell of several units is written out by spice_run.flatten as
# NAME_UNIT lines, and a one-unit cell as the line NAME.
def units_of(body, name, where):
    found = [line for line in body
             if line.split()[0].upper() == name or line.split()[0].upper().startswith(name + "_")]
    if not found:
        raise PartError(f"{where}: no lines of part {name}")
    return [element(line, "cap_cmim", ("w", "l"), where) for line in found]


def read_parts(netlist):
    if not netlist.is_file():
        raise PartError(f"no {netlist}; run make build/netlist/pa.spice")
    where = str(netlist)
    try:
        text = spice_run.flatten(netlist.read_text())
    except spice_run.SpiceError as error:
        raise PartError(f"{where}: {error}") from None
    body = subckt(text, "pa", where)

    parts = {}
    for name in RESISTORS:
        parts[name] = element(instance(body, name, where), "rppd", ("w", "l", "b"), where)
    for name in CAPACITORS:
        parts[name] = units_of(body, name, where)
    # the follower's one-finger instances, run as one bare device of them all
    try:
        fingers, wf, l, _ = pa_window.follower_lines(text)
    except pa_window.WindowError as error:
        raise PartError(f"{where}: {error}") from None
    parts[FOLLOWER] = {"w": fingers * wf * 1e-6, "l": l * 1e-6, "ng": fingers}
    return parts


def read_isolbox(die):
    if not die.is_file():
        raise PartError(f"no {die}")
    found = [line for line in die.read_text().splitlines() if re.match(r"\s*Xisol\s", line)]
    if len(found) != 1:
        raise PartError(f"{die}: {len(found)} Xisol lines, not one")
    return element(found[0], "isolbox", ("w", "l"), str(die))


# ----------------------------------------------------------------------------
# Decks
# ----------------------------------------------------------------------------

def um(value):
    return f"{value * 1e6:.6g}u"


def parts_deck(parts, isolbox):
    lines = ["pa_parts passives and isolbox at tt_27"] + TYPICAL
    measures = []
    for name in RESISTORS:
        size = parts[name]
        node = name.lower()
        lines += [f"V{node} {node} 0 {V_RES}",
                  f"{name} {node} 0 0 rppd w={um(size['w'])} l={um(size['l'])} b={size['b']}"]
        measures.append(("op", f"r_{node}", f"{V_RES} / (-i(v{node}))"))
    for name in CAPACITORS:
        node = name.lower()
        lines.append(f"V{node} {node} 0 dc 0 ac 1")
        for k, size in enumerate(parts[name]):
            lines.append(f"{name}_{k} {node} 0 cap_cmim w={um(size['w'])} l={um(size['l'])}")
        measures.append(("ac", f"c_{node}", f"imag(-i(v{node})) / (2 * pi * {F_PARTS:g})"))
    lines += ["Visol isol 0 dc 0 ac 1",
              f"Visol_n isol_n 0 {V_REVERSE}",
              f"Xisol isol isol_n 0 isolbox w={um(isolbox['w'])} l={um(isolbox['l'])}"]
    measures.append(("ac", "c_isol", f"imag(-i(visol)) / (2 * pi * {F_PARTS:g})"))
    return control(lines, measures, f"ac lin 1 {F_PARTS:g} {F_PARTS:g}")


def follower_deck(size):
    lines = ["pa_parts bare follower at tt_27"] + TYPICAL
    measures = []
    for mode in (1, 0):
        lines += [f"Vd{mode} d{mode} 0 {VDS}",
                  f"Vg{mode} g{mode} 0 dc {VGS} ac 1",
                  f"XM{mode} d{mode} g{mode} 0 0 sg13_lv_nmos w={um(size['w'])} l={um(size['l'])} "
                  f"ng={size['ng']} rfmode={mode}"]
        measures.append(("op", f"rg_rf{mode}", f"@n.xm{mode}.nsg13_lv_nmos[rg]"))
        measures.append(("ac", f"rin_rf{mode}", f"real(v(g{mode}) / (-i(vg{mode})))"))
    return control(lines, measures, f"ac lin 1 {F_GATE:g} {F_GATE:g}")


def control(lines, measures, ac):
    lines += [".control", "set numdgt=10", "op"]
    lines += [f"let {name} = {formula}\nprint {name}" for kind, name, formula in measures if kind == "op"]
    lines.append(ac)
    lines += [f"let {name} = {formula}\nprint {name}" for kind, name, formula in measures if kind == "ac"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


# pa_idle is run as tests/test_pa_bias.py runs it, with the tt_27 models in
# place of the bench's .lib line and the netlist included.
def idle_deck(netlist):
    try:
        body = spice_run.bench_body(IDLE, ROOT)
    except spice_run.SpiceError as error:
        raise PartError(str(error)) from None
    return "\n".join(["pa_idle at tt_27 for pa_parts"] + TYPICAL + [f".include {netlist.resolve()}"]) + "\n" + body


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

def printed(text, name, where):
    values = re.findall(rf"(?im)^\s*{re.escape(name)}\s*=\s*(\S+)\s*$", text)
    if len(values) != 1:
        raise PartError(f"{where}: {name} is printed {len(values)} times, not once")
    if not NUMBER.fullmatch(values[0]) or not math.isfinite(float(values[0])):
        raise PartError(f"{where}: {name} is '{values[0]}', not a number")
    return float(values[0])


def run(folder, deck, names):
    try:
        text, _ = spice_run.run(folder, deck, "run")
    except spice_run.SpiceError as error:
        raise PartError(str(error)) from None
    where = str(Path(folder) / "run.log")
    return {name: printed(text, name, where) for name in names}


def figures(netlist, out):
    parts = read_parts(netlist)
    isolbox = read_isolbox(DIE)

    names = [f"r_{name.lower()}" for name in RESISTORS] + [f"c_{name.lower()}" for name in CAPACITORS]
    passive = run(out / "parts", parts_deck(parts, isolbox), names + ["c_isol"])
    device = run(out / "follower", follower_deck(parts[FOLLOWER]), ["rg_rf1", "rg_rf0", "rin_rf1", "rin_rf0"])
    idle = run(out / "pa_idle", idle_deck(netlist), ["iq_ma"])

    rows = []
    for name in RESISTORS:
        rows.append((f"r_ohm_{name[1:].lower()}", passive[f"r_{name.lower()}"]))
    for name in CAPACITORS[:-1]:
        rows.append((f"c_ff_{name[1:].lower()}", 1e15 * passive[f"c_{name.lower()}"]))
    rows += [("c_pf_cb", 1e12 * passive["c_xcb"]),
             ("units_cb", len(parts["XCB"])),
             ("c_ff_isolbox", 1e15 * passive["c_isol"]),
             ("rg_ohm_follower_rfmode1", device["rg_rf1"]),
             ("rg_ohm_follower_rfmode0", device["rg_rf0"]),
             ("rin_ohm_follower_rfmode1", device["rin_rf1"]),
             ("rin_ohm_follower_rfmode0", device["rin_rf0"]),
             ("iq_ma_code16", idle["iq_ma"])]
    for name, value in rows:
        if name != "units_cb" and not value > 0:
            raise PartError(f"{name} is {value:g}, not positive")
    return rows


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

def main(arguments):
    parser = argparse.ArgumentParser(prog="pa_parts.py")
    parser.add_argument("out", metavar="OUT")
    parser.add_argument("--netlist", default=str(NETLIST))
    options = parser.parse_args(arguments)
    try:
        rows = figures(Path(options.netlist), Path(options.out))
    except PartError as error:
        print(f"pa_parts.py: {error}", file=sys.stderr)
        return 1
    lines = [f"{name} = {value:d}" if isinstance(value, int) else f"{name} = {value:.6g}"
             for name, value in rows]
    (Path(options.out) / "figures.txt").write_text("\n".join(lines) + "\n")
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))

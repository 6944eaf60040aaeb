#!/usr/bin/env python3
# ============================================================================
# pa_budget.py            parasitics of the extracted PA against its budget
# ============================================================================
# Run from the project root after make build/extracted/pa.spice:
#   pa_budget.py [NETLIST]
# Reads the RC netlist that signoff extracts from the block and prints, for
# each node of the layout budget of the PA design document (Section 9.1),
# the extracted figure, the budget and within = 1 or 0:
#   - the capacitance between two nets, summed over every capacitor whose
#     ends lie on the pieces of the two nets (NET and NET__*, as signoff
#     names the pieces of a net with "rc");
#   - the resistance from the OUT pin to the follower's source, with the
#     drain and source terminals of every finger on net OUT joined, solved
#     on the resistors between pieces of OUT.
# It also prints the capacitance from OUT to VDD, which the budget leaves
# out. An unreadable or garbled netlist, or an OUT pin that no finger's
# source reaches through resistors, fails; a figure over its budget is
# printed with within = 0 and does not fail the run.

import re
import sys
from pathlib import Path

import numpy as np

ROOT    = Path(__file__).resolve().parents[1]
NETLIST = ROOT / "build" / "extracted" / "pa.spice"

# (net, net, budget in F) of the PA design document, Section 9.1. The
# budget's GATE_RG is the follower's side of the gate resistance, which the
# extraction does not hold, so both gate entries read net gate.
CAPACITANCE = {
    "gate_out": ("gate", "out", 8e-15),
    "gate_vdd": ("gate", "vdd", 3e-15),
    "gate_vss": ("gate", "vss", 5e-15),
    "in_vss":   ("in",   "vss", 10e-15),
    "out_vss":  ("out",  "vss", 50e-15),
}
SOURCE_OHM = 0.5
INFORMATION = {"out_vdd": ("out", "vdd")}

NUMBER = re.compile(r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?")


class BudgetError(Exception):
    pass


def net(name):
    """The net of a piece: NET for NET and NET__anything, in lower case."""
    return name.split("__", 1)[0].lower()


def value(word, line):
    if not NUMBER.fullmatch(word):
        raise BudgetError(f"unparsed value in '{line.strip()}'")
    return float(word)


def read(text):
    """Capacitors, resistors and transistor terminals of subcircuit pa."""
    lines = text.splitlines()
    heads = [k for k, line in enumerate(lines) if re.match(r"(?i)\s*\.subckt\s+pa\s", line)]
    if len(heads) != 1:
        raise BudgetError(f"{len(heads)} subcircuits named pa, not one")
    caps, resistors, fingers = [], [], []
    for line in lines[heads[0] + 1:]:
        if re.match(r"(?i)\s*\.ends\b", line):
            break
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        kind = words[0][0].upper()
        if kind == "C":
            if len(words) < 4:
                raise BudgetError(f"unparsed capacitor '{line.strip()}'")
            caps.append((words[1], words[2], value(words[3], line)))
        elif kind == "R":
            if len(words) < 4:
                raise BudgetError(f"unparsed resistor '{line.strip()}'")
            resistors.append((words[1], words[2], value(words[3], line)))
        elif kind == "X" and "sg13_lv_nmos" in words:
            if words.index("sg13_lv_nmos") != 5:
                raise BudgetError(f"unparsed transistor '{line.strip()}'")
            fingers.append(words[1:5])
    else:
        raise BudgetError("subcircuit pa has no .ends")
    return caps, resistors, fingers


def capacitance(caps, a, b):
    total = 0.0
    for x, y, farad in caps:
        if {net(x), net(y)} == {a, b} and a != b:
            total += farad
    return total


def source_resistance(resistors, fingers, pin="OUT"):
    """Resistance from the pin node to the joined drain and source
    terminals on net OUT of every finger."""
    sources = {t for d, g, s, b in fingers for t in (d, s) if net(t) == net(pin)}
    if not sources:
        raise BudgetError("no finger has a drain or source terminal on net OUT")
    edges = [(x, y, ohm) for x, y, ohm in resistors if net(x) == net(pin) and net(y) == net(pin)]
    # the part of the net that the pin reaches through resistors
    neighbours = {}
    for x, y, _ in edges:
        neighbours.setdefault(x, set()).add(y)
        neighbours.setdefault(y, set()).add(x)
    reach, todo = {pin}, [pin]
    while todo:
        for there in neighbours.get(todo.pop(), ()):
            if there not in reach:
                reach.add(there)
                todo.append(there)
    if pin in sources:
        return 0.0
    if not reach & sources:
        raise BudgetError(f"no finger's source is reached from pin {pin} through resistors")
    # node voltages with the sources joined at 0 V and 1 A into the pin
    free = sorted(reach - sources)
    index = {node: k for k, node in enumerate(free)}
    matrix = np.zeros((len(free), len(free)))
    for x, y, ohm in edges:
        if x not in reach or ohm <= 0:
            continue
        g = 1.0 / ohm
        for here, there in ((x, y), (y, x)):
            if here in index:
                matrix[index[here], index[here]] += g
                if there in index:
                    matrix[index[here], index[there]] -= g
    current = np.zeros(len(free))
    current[index[pin]] = 1.0
    return float(np.linalg.solve(matrix, current)[index[pin]])


def figures(text):
    caps, resistors, fingers = read(text)
    rows = []
    for name, (a, b, budget) in CAPACITANCE.items():
        farad = capacitance(caps, a, b)
        rows.append((f"{name}_ff", 1e15 * farad, 1e15 * budget, int(farad <= budget)))
    for name, (a, b) in INFORMATION.items():
        rows.append((f"{name}_ff", 1e15 * capacitance(caps, a, b), None, None))
    ohm = source_resistance(resistors, fingers)
    rows.append(("source_out_ohm", ohm, SOURCE_OHM, int(ohm <= SOURCE_OHM)))
    return rows


def main(arguments):
    if len(arguments) > 1 or (arguments and arguments[0].startswith("-")):
        print("usage: pa_budget.py [NETLIST]", file=sys.stderr)
        return 2
    path = Path(arguments[0]) if arguments else NETLIST
    try:
        if not path.is_file():
            raise BudgetError(f"no {path}; run make build/extracted/pa.spice")
        rows = figures(path.read_text())
    except (BudgetError, np.linalg.LinAlgError) as error:
        print(f"pa_budget.py: {path}: {error}", file=sys.stderr)
        return 1
    for name, figure, budget, within in rows:
        if budget is None:
            print(f"{name} = {figure:.4g}   (no budget)")
        else:
            print(f"{name} = {figure:.4g}   budget {budget:g}, within = {within}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))

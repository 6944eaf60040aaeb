#!/usr/bin/env python3
# ------------------------------------------------------------------------
# extblock_cases.py    writes the GDS inputs of the EXTBlock tests
# ------------------------------------------------------------------------
# Resistors as Magic writes them: the body on PolyRes only, the heads on
# GatPoly. Dimensions in nm.

import sys
from pathlib import Path

import klayout.db as db

GATPOLY  = (5, 0)
METAL1   = (8, 0)
POLYRES  = (128, 0)
EXTBLOCK = (111, 0)


def resistor(layout, cell, x, y, length=5000, width=1000):
    """Straight rppd of width by length with heads of 0.43 um."""
    poly = cell.shapes(layout.layer(*GATPOLY))
    cell.shapes(layout.layer(*POLYRES)).insert(db.Box(x, y, x + width, y + length))
    poly.insert(db.Box(x, y - 430, x + width, y))
    poly.insert(db.Box(x, y + length, x + width, y + length + 430))


def gate(layout, cell, x, y):
    cell.shapes(layout.layer(*GATPOLY)).insert(db.Box(x, y, x + 130, y + 5000))
    cell.shapes(layout.layer(*METAL1)).insert(db.Box(x - 500, y, x - 200, y + 5000))


def new(name):
    layout = db.Layout()
    layout.dbu = 0.001
    return layout, layout.create_cell(name)


def cases():
    # one resistor and a gate 2 um to its right
    layout, top = new("resistor")
    resistor(layout, top, 0, 0)
    gate(layout, top, 3000, 0)
    yield "resistor", layout

    # two resistors 0.25 um apart, whose EXTBlock must close into one
    layout, top = new("close_pair")
    resistor(layout, top, 0, 0)
    resistor(layout, top, 1250, 0)
    yield "close_pair", layout

    # the resistor in a subcell placed twice
    layout, top = new("hierarchy")
    child = layout.create_cell("hierarchy_res")
    resistor(layout, child, 0, 0)
    top.insert(db.CellInstArray(child.cell_index(), db.Trans(0, 0), db.Vector(4000, 0), db.Vector(0, 0), 2, 1))
    yield "hierarchy", layout

    # a gate and metal only
    layout, top = new("plain")
    gate(layout, top, 0, 0)
    yield "plain", layout

    # two top cells
    layout, top = new("two_tops")
    resistor(layout, top, 0, 0)
    other = layout.create_cell("two_tops_other")
    resistor(layout, other, 0, 0)
    yield "two_tops", layout


def main(folder):
    for name, layout in cases():
        layout.write(str(Path(folder) / f"{name}.gds"))


if __name__ == "__main__":
    main(sys.argv[1])

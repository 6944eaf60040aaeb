#!/usr/bin/env python3
# ============================================================================
# extblock.py             adds EXTBlock over poly resistors in a GDS
# ============================================================================
# Magic 8.3 writes rppd without EXTBlock (111/0), since its output rule for
# that layer yields nothing. The body is on PolyRes (128/0) and the heads on
# GatPoly. Rule Rppd.d of "SG13G2 Layout Rules" asks for 0.18 um of EXTBlock
# around all of the resistor's poly.

import sys

import klayout.db as db

from gds_stream import read_layout

GATPOLY   = (5, 0)
POLYRES   = (128, 0)
EXTBLOCK  = (111, 0)

ENCLOSURE_UM = 0.18   # Rppd.d
NOTCH_UM     = 0.31   # EXTB.b, closed up

class ExtBlockError(Exception):
    pass


# ----------------------------------------------------------------------------
# Reading
# ----------------------------------------------------------------------------

def load(path):
    return read_layout(path, ExtBlockError)


def top_cell(layout, name):
    if name is not None:
        cell = layout.cell(name)
        if cell is None:
            raise ExtBlockError(f"no cell {name}")
        return cell
    tops = list(layout.each_top_cell())
    if len(tops) != 1:
        raise ExtBlockError(f"{len(tops)} top cells; name the one to mend")
    return layout.cell(tops[0])


def region(layout, cell, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    found = db.Region(cell.begin_shapes_rec(index))
    found.merge()
    return found


# ----------------------------------------------------------------------------
# EXTBlock
# ----------------------------------------------------------------------------

def extblock(layout, cell):
    """EXTBlock that the resistors of cell need, with what is there already."""
    dbu = layout.dbu
    body = region(layout, cell, POLYRES)
    poly = (region(layout, cell, GATPOLY) + body).merged()
    resistors = poly.interacting(body)
    block = resistors.sized(round(ENCLOSURE_UM / dbu))
    close = round(NOTCH_UM / 2 / dbu) + 1
    block = block.sized(close).sized(-close)
    return (block + region(layout, cell, EXTBLOCK)).merged()


def mend(path, name=None, output=None):
    """Writes the GDS with EXTBlock added; one with no resistor is left as is."""
    layout = load(path)
    cell = top_cell(layout, name)
    block = extblock(layout, cell)
    if block.is_empty():
        return 0
    index = layout.layer(*EXTBLOCK)
    layout.clear_layer(index)
    cell.shapes(index).insert(block)
    layout.write(output or path)
    return block.count()


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

USAGE = "usage: extblock.py GDS [CELL]"


def main(argv):
    try:
        if len(argv) not in (1, 2) or argv[0].startswith("-"):
            raise ExtBlockError(USAGE)
        count = mend(argv[0], argv[1] if len(argv) == 2 else None)
    except ExtBlockError as error:
        print(f"extblock: {error}", file=sys.stderr)
        return 2
    print(f"extblock: {count} EXTBlock shapes in {argv[0]}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))

#!/usr/bin/env python3
# ------------------------------------------------------------------------
# ring_check.py    substrate-tie ring check on GDS cells
# ------------------------------------------------------------------------

import os
import re
import sys

import klayout.db as db

from gds_stream import read_layout

# ------------------------------------------------------------------------
# Layers
# ------------------------------------------------------------------------

# GDS numbers as in the layer table of "SG13G2 Layout Rules", Section 2.
# Magic writes rppd bodies on PolyRes and rsil bodies on PolyRes and RES.
LAYERS = {
    "Activ":    (1,   0),
    "GatPoly":  (5,   0),
    "Cont":     (6,   0),
    "Metal1":   (8,   0),
    "pSD":      (14,  0),
    "RES":      (24,  0),
    "NWell":    (31,  0),
    "nBuLay":   (32,  0),
    "MIM":      (36,  0),
    "EXTBlock": (111, 0),
    "PolyRes":  (128, 0),
}

# Closings tried, smallest first, to locate a gap in a loop
BRIDGE_STEPS_UM = (0.005, 0.05, 0.5, 2.0)


class CheckError(Exception):
    pass


# ------------------------------------------------------------------------
# Geometry helpers
# ------------------------------------------------------------------------

def um(box, dbu):
    box = box.to_dtype(dbu)
    return f"({box.left:.3f}, {box.bottom:.3f})-({box.right:.3f}, {box.top:.3f}) um"


# KLayout joins polygons that touch only at a corner when it merges. A point
# of contact carries no current, so every region here is merged with
# minimum coherence, which keeps such polygons apart.
def coherent(region):
    region.min_coherence = True
    region.merge()
    return region


def holes_of(polygon):
    hull = db.Region(db.Polygon(list(polygon.each_point_hull())))
    return hull - db.Region(polygon)


def hole_regions(polygon):
    return [db.Region(db.Polygon(list(polygon.each_point_hole(k))))
            for k in range(polygon.holes())]


def loops_around(polygon, hole):
    return polygon.holes() > 0 and (hole - holes_of(polygon)).is_empty()


def closes(polygon, hole):
    return hole is None and polygon.holes() or hole is not None and loops_around(polygon, hole)


def bridge(pieces, hole, dbu):
    """Smallest closing of pieces that forms a loop (around hole, if given)."""
    for step in BRIDGE_STEPS_UM:
        size = round(step / dbu)
        for polygon in pieces.sized(size).sized(-size).each():
            if closes(polygon, hole):
                part = db.Region(polygon)
                return part, (part - pieces).bbox()

    # A closing gives back a point of contact as a point, so pieces that
    # meet only at a corner are closed one database unit short of the
    # whole way, which leaves a neck there. The gap is then the corner that
    # two edges of the pieces share.
    for polygon in pieces.sized(2).sized(-1).each():
        if closes(polygon, hole):
            part   = db.Region(polygon)
            points = touching_points(pieces & part.sized(1))
            return part, db.Box(points[0], points[0]) if points else part.bbox()
    return None, None


def touching_points(pieces):
    """Corners that occur twice on the outlines of pieces."""
    seen, twice = set(), []
    for polygon in pieces.each():
        outlines = [polygon.each_point_hull()] + [polygon.each_point_hole(k) for k in range(polygon.holes())]
        for outline in outlines:
            for point in outline:
                key = (point.x, point.y)
                if key in seen and key not in twice:
                    twice.append(key)
                seen.add(key)
    return [db.Point(*key) for key in sorted(twice)]


# ------------------------------------------------------------------------
# Reading
# ------------------------------------------------------------------------

def load(path, name):
    layout = read_layout(path, CheckError)
    cell = layout.cell(name)
    if cell is None:
        raise CheckError(f"no cell {name} in {path}")

    shapes = {}
    for layer, (number, datatype) in LAYERS.items():
        index = layout.find_layer(number, datatype)
        shapes[layer] = coherent(db.Region() if index is None else db.Region(cell.begin_shapes_rec(index)))
    return shapes, layout.dbu


# ------------------------------------------------------------------------
# Ring check
# ------------------------------------------------------------------------

def judge(shapes, dbu):
    """Return (closed, reasons) for one flattened cell."""
    reasons = []
    rings   = db.Region()

    # A p+ ring over nBuLay ties an isolated p-well, not the substrate, so
    # only the ring outside it counts for a device in such a well.
    diffusion = coherent((shapes["Activ"] & shapes["pSD"]) - shapes["NWell"] - shapes["nBuLay"])

    # Loops
    for polygon in diffusion.each():
        if polygon.holes() == 0:
            continue
        loop = db.Region(polygon)
        if (shapes["Cont"] & loop).is_empty():
            reasons.append(f"open: ptap loop at {um(polygon.bbox(), dbu)} has no contact")
            continue
        metal = coherent(shapes["Metal1"] & loop)
        for hole in hole_regions(polygon):
            if any(loops_around(piece, hole) for piece in metal.each()):
                rings += hole
            elif metal.is_empty():
                reasons.append(f"open: no Metal1 on the ptap loop at {um(polygon.bbox(), dbu)}")
            else:
                gap = bridge(metal, hole, dbu)[1]
                where = f"near {um(gap, dbu)}" if gap else f"on the loop at {um(polygon.bbox(), dbu)}"
                reasons.append(f"open: Metal1 loop broken {where}")

    # Broken loops
    pieces = db.Region([polygon for polygon in diffusion.each() if polygon.holes() == 0])
    while not pieces.is_empty():
        part, gap = bridge(pieces, None, dbu)
        if part is None:
            break
        reasons.append(f"open: diffusion loop broken near {um(gap, dbu)}")
        pieces -= part

    if rings.is_empty() and not reasons:
        reasons.append("open: no contacted ptap ring found")

    # Devices
    devices = [
        ("gate",     shapes["GatPoly"] & shapes["Activ"]),
        ("resistor", shapes["PolyRes"] + shapes["RES"] + (shapes["GatPoly"] & shapes["EXTBlock"])),
        ("MIM",      shapes["MIM"]),
    ]
    outside = 0
    for kind, region in devices:
        for polygon in region.merged().not_inside(rings).each():
            reasons.append(f"open: {kind} at {um(polygon.bbox(), dbu)} lies in no closed ring")
            outside += 1

    return int(not rings.is_empty() and outside == 0), reasons


def report(shapes, dbu):
    closed, reasons = judge(shapes, dbu)
    for reason in reasons:
        print(reason)
    print(f"closed = {closed}")


# ------------------------------------------------------------------------
# Bench mode
# ------------------------------------------------------------------------

def subckt_names(path):
    if not os.path.isfile(path):
        raise CheckError(f"no such netlist: {path}")
    names = []
    with open(path, errors="replace") as stream:
        for line in stream:
            match = re.match(r"\s*\.subckt\s+(\S+)", line, re.IGNORECASE)
            if match and match.group(1) not in names:
                names.append(match.group(1))
    if not names:
        raise CheckError(f"no .subckt in {path}")
    return names


def bench(netlist, folder):
    cells = [(name, load(os.path.join(folder, name + ".gds"), name))
             for name in subckt_names(netlist)]
    for name, (shapes, dbu) in cells:
        print(f"cell: {name}")
        report(shapes, dbu)


# ------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------

USAGE = "usage: ring_check.py GDS CELL | ring_check.py --netlist FILE --gds-dir DIR"


def main(argv):
    try:
        if len(argv) == 4 and argv[0] == "--netlist" and argv[2] == "--gds-dir":
            bench(argv[1], argv[3])
        elif len(argv) == 2 and not argv[0].startswith("-"):
            report(*load(argv[0], argv[1]))
        else:
            raise CheckError(USAGE)
    except CheckError as error:
        print(f"ring_check: {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))

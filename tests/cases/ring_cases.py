#!/usr/bin/env python3
# ------------------------------------------------------------------------
# ring_cases.py    writes the GDS inputs of the ring check tests
# ------------------------------------------------------------------------

import sys
from pathlib import Path

import klayout.db as db

LAYERS = {
    "Activ":    (1,   0),
    "GatPoly":  (5,   0),
    "Cont":     (6,   0),
    "Metal1":   (8,   0),
    "pSD":      (14,  0),
    "NWell":    (31,  0),
    "nBuLay":   (32,  0),
    "MIM":      (36,  0),
    "EXTBlock": (111, 0),
    "PolyRes":  (128, 0),
}

# Dimensions in nm
GRID      = 5
WIDTH     = 600
CONTACT   = 160
PITCH     = 360
ENDCAP    = 180


# ------------------------------------------------------------------------
# Drawing
# ------------------------------------------------------------------------

class Case:
    def __init__(self, name):
        self.name   = name
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top    = self.layout.create_cell(name)

    def cell(self, name):
        return self.layout.create_cell(name)

    def draw(self, layer, shape, cell=None):
        index = self.layout.layer(*LAYERS[layer])
        if isinstance(shape, tuple):
            shape = db.Box(*shape)
        (cell or self.top).shapes(index).insert(shape)

    def place(self, child, x, y, dx, dy, nx, ny):
        array = db.CellInstArray(child.cell_index(), db.Trans(x, y),
                                 db.Vector(dx, 0), db.Vector(0, dy), nx, ny)
        self.top.insert(array)

    def write(self, folder):
        self.layout.write(str(Path(folder) / f"{self.name}.gds"))


def band(x1, y1, x2, y2, width):
    return db.Region(db.Box(x1, y1, x2, y2)) - db.Region(db.Box(x1 + width, y1 + width, x2 - width, y2 - width))


def ring(case, x1, y1, x2, y2, diffusion_gap=0, metal_gap=0, contacts=True, implant="pSD",
         corner=()):
    """Drawn ring; a gap sits between two contacts of the bottom side.

    Layers named in corner lose their lower right corner square, so that the
    bottom side and the right side of that layer touch at a single point."""
    offset   = (WIDTH - CONTACT) // 2
    bottom   = list(range(x1 + offset, x2 - offset - CONTACT + 1, PITCH))
    gap_x    = bottom[len(bottom) // 2] + CONTACT + 100
    cut      = lambda size: db.Region(db.Box(gap_x, y1 - 100, gap_x + size, y1 + WIDTH + 100))
    square   = lambda inset, layer: (db.Region(db.Box(x2 - WIDTH + inset, y1 + inset, x2 - inset, y1 + WIDTH - inset))
                                     if layer in corner else db.Region())

    case.draw("Activ", band(x1, y1, x2, y2, WIDTH) - cut(diffusion_gap) - square(0, "Activ"))
    metal = band(x1 + 100, y1 + 100, x2 - 100, y2 - 100, WIDTH - 200)
    case.draw("Metal1", metal - cut(metal_gap) - square(100, "Metal1"))
    if implant == "pSD":
        case.draw("pSD", band(x1 - 30, y1 - 30, x2 + 30, y2 + 30, WIDTH + 60))
    else:
        case.draw("NWell", band(x1 - 310, y1 - 310, x2 + 310, y2 + 310, WIDTH + 620))

    if not contacts:
        return
    if "Activ" in corner:
        bottom = [x for x in bottom if x + CONTACT <= x2 - WIDTH]
    for x in bottom:
        case.draw("Cont", (x, y1 + offset, x + CONTACT, y1 + offset + CONTACT))
        case.draw("Cont", (x, y2 - offset - CONTACT, x + CONTACT, y2 - offset))
    for y in range(y1 + WIDTH + 100, y2 - WIDTH - 100 - CONTACT + 1, PITCH):
        case.draw("Cont", (x1 + offset, y, x1 + offset + CONTACT, y + CONTACT))
        case.draw("Cont", (x2 - offset - CONTACT, y, x2 - offset, y + CONTACT))


def transistor(case, x, y, width=2000, endcap=ENDCAP):
    """Single-finger nmos with its Activ at (x, y); gate 0.13 um long."""
    case.draw("Activ", (x, y, x + 970, y + width))
    case.draw("GatPoly", (x + 420, y - endcap, x + 550, y + width + endcap))
    case.draw("Cont", (x + 130, y + 100, x + 290, y + 260))
    case.draw("Cont", (x + 680, y + 100, x + 840, y + 260))


def resistor(case, x, y):
    """rppd body of 0.5 by 2 um with its markers."""
    case.draw("GatPoly", (x, y, x + 500, y + 2000))
    case.draw("PolyRes", (x, y + 400, x + 500, y + 1600))
    case.draw("EXTBlock", (x - 180, y - 180, x + 680, y + 2180))


# ------------------------------------------------------------------------
# Cases
# ------------------------------------------------------------------------

def single(name, **options):
    """Ring from (0, 0) to (6, 6) um around one transistor."""
    case = Case(name)
    ring(case, 0, 0, 6000, 6000, **options)
    transistor(case, 2500, 2000)
    return case


def gate_past_ring(name, past):
    """Gate poly reaches the hole edge at y = 5.4 um, plus past."""
    case = Case(name)
    ring(case, 0, 0, 6000, 6000)
    transistor(case, 2500, 5400 - 2000 - ENDCAP + past)
    return case


def two_rings(name, open_side=None):
    case = Case(name)
    for side, x in (("left", 0), ("right", 7000)):
        ring(case, x, 0, x + 6000, 6000, diffusion_gap=GRID if side == open_side else 0)
        transistor(case, x + 2500, 2000)
    return case


def nested(name):
    """Isolated p-well style: inner body ring inside an outer ring."""
    case = Case(name)
    ring(case, 0, 0, 9000, 9000)
    ring(case, 1500, 1500, 7500, 7500)
    transistor(case, 4000, 3500)
    return case


def isolated(name, outer_gap=0):
    """Isolated p-well: body ring over nBuLay, NWell ring, substrate ring."""
    case = Case(name)
    ring(case, 0, 0, 16000, 16000, diffusion_gap=outer_gap)
    case.draw("NWell", band(1500, 1500, 14500, 14500, 2000))
    case.draw("nBuLay", (1800, 1800, 14200, 14200))
    ring(case, 4000, 4000, 12000, 12000)
    transistor(case, 7000, 7000)
    return case


def passives(name, resistor_x=3500, mim_x=6500):
    """Transistor, rppd and MIM in one ring from (0, 0) to (10, 6) um."""
    case = Case(name)
    ring(case, 0, 0, 10000, 6000)
    transistor(case, 1500, 2000)
    resistor(case, resistor_x, 2000)
    case.draw("MIM", (mim_x, 2000, mim_x + 2000, 4000))
    return case


def arrayed(name, right_segments=8):
    """Ring of 8 segment cells a side around 4 arrayed finger pairs."""
    case   = Case(name)
    corner = case.cell("ring_corner")
    across = case.cell("ring_segment_h")
    upward = case.cell("ring_segment_v")
    pair   = case.cell("finger_pair")

    case.draw("Activ", (0, 0, 600, 600), corner)
    case.draw("pSD", (-30, -30, 630, 630), corner)
    case.draw("Metal1", (0, 0, 600, 600), corner)
    case.draw("Cont", (220, 220, 380, 380), corner)

    case.draw("Activ", (0, 0, 720, 600), across)
    case.draw("pSD", (0, -30, 720, 630), across)
    case.draw("Metal1", (0, 100, 720, 500), across)
    case.draw("Activ", (0, 0, 600, 720), upward)
    case.draw("pSD", (-30, 0, 630, 720), upward)
    case.draw("Metal1", (100, 0, 500, 720), upward)
    for x in (100, 460):
        case.draw("Cont", (x, 220, x + CONTACT, 380), across)
        case.draw("Cont", (220, x, 380, x + CONTACT), upward)

    case.draw("Activ", (0, 0, 860, 2000), pair)
    case.draw("GatPoly", (150, -ENDCAP, 280, 2000 + ENDCAP), pair)
    case.draw("GatPoly", (580, -ENDCAP, 710, 2000 + ENDCAP), pair)
    case.draw("Cont", (350, 920, 510, 1080), pair)

    case.place(corner, 0, 0, 6360, 6360, 2, 2)
    case.place(across, 600, 0, 720, 6360, 8, 2)
    case.place(upward, 0, 600, 0, 720, 1, 8)
    case.place(upward, 6360, 600, 0, 720, 1, right_segments)
    case.place(pair, 1500, 2000, 860, 0, 4, 1)
    return case


def cases():
    return [
        single("closed_ring"),
        single("diffusion_gap", diffusion_gap=GRID),
        single("metal_gap", metal_gap=GRID),
        single("no_contacts", contacts=False),
        single("corner_contact", corner=("Activ", "Metal1")),
        single("metal_corner_contact", corner=("Metal1",)),
        single("ntap_ring", implant="NWell"),
        gate_past_ring("gate_at_ring", 0),
        gate_past_ring("gate_past_ring", GRID),
        two_rings("two_rings"),
        two_rings("two_rings_left_open", "left"),
        two_rings("two_rings_right_open", "right"),
        nested("nested_rings"),
        isolated("isolated"),
        isolated("isolated_outer_open", GRID),
        passives("passives_inside"),
        passives("resistor_outside", resistor_x=10000 + GRID),
        passives("mim_outside", mim_x=10000 + GRID),
        arrayed("arrayed_ring"),
        arrayed("arrayed_ring_short", 7),
    ]


def write_cases(folder):
    Path(folder).mkdir(parents=True, exist_ok=True)
    for case in cases():
        case.write(folder)

    # Truncated stream: a valid header followed by a cut-off record
    whole = (Path(folder) / "closed_ring.gds").read_bytes()
    (Path(folder) / "truncated.gds").write_bytes(whole[: len(whole) // 2])


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit("usage: ring_cases.py FOLDER")
    write_cases(sys.argv[1])

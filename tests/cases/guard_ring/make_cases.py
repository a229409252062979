"""Test layouts of the guard-ring check."""

# Run as: python3 tests/cases/guard_ring/make_cases.py OUT_DIR

import os
import sys

import klayout.db as db

DBU = 0.001
BURIED = (0.0, 0.0, 6.0, 8.0)   # nBuLay box of a tub at its origin, um
WELL_OVERHANG = 0.40    # NWell outer edge beyond the nBuLay edge
WELL_WIDTH = 1.25
GUARD_GAP = 0.70        # nBuLay edge to the inner edge of the guard ring
GUARD_WIDTH = 0.50
PSD_ENCLOSURE = 0.03
SLIT = 0.005            # one grid step
PAD = 0.40              # metal pad of the VSS strap
PITCH = 20.0            # tub spacing in a pair

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "Metal1": (8, 0), "Metal1.pin": (8, 2),
    "Metal1.text": (8, 25), "pSD": (14, 0), "Via1": (19, 0), "Metal2": (10, 0), "Metal2.text": (10, 25),
    "Via2": (29, 0), "Metal3": (30, 0), "Metal3.text": (30, 25), "NWell": (31, 0), "nBuLay": (32, 0),
}


def dbu(value):
    return int(round(value / DBU))


def to_box(x1, y1, x2, y2):
    return db.Box(dbu(x1), dbu(y1), dbu(x2), dbu(y2))


def add(cell, name, shape):
    cell.shapes(cell.layout().layer(*LAYERS[name])).insert(shape)


def ring(outer, inner):
    return db.Region(to_box(*outer)) - db.Region(to_box(*inner))


def grow(box, left, bottom=None, right=None, top=None):
    bottom = left if bottom is None else bottom
    right = left if right is None else right
    top = left if top is None else top
    return (box[0] - left, box[1] - bottom, box[2] + right, box[3] + top)


def label(cell, name, layer, x, y):
    add(cell, layer, db.Text(name, db.Trans(db.Point(dbu(x), dbu(y)))))


def strap_point(x, y, gaps=(GUARD_GAP,) * 4):
    """Centre of the VSS strap on the bottom side of a tub's guard ring."""
    hole = grow(BURIED, *gaps)
    return (x + (hole[0] + hole[2]) / 2, y + hole[1] - GUARD_WIDTH / 2)


def draw_tub(cell, x=0.0, y=0.0, gaps=(GUARD_GAP,) * 4, slit=None):
    """Draw one tub with its guard ring, whose gaps are left, bottom, right and top in um.

    A slit of "Activ" or "pSD" cuts one grid step out of that layer across the
    left side of the ring. A slit of "GatPoly" lays a gate of that width across it."""
    buried = (BURIED[0] + x, BURIED[1] + y, BURIED[2] + x, BURIED[3] + y)
    add(cell, "nBuLay", to_box(*buried))
    well = grow(buried, WELL_OVERHANG)
    add(cell, "NWell", ring(well, grow(well, -WELL_WIDTH)))

    # Draw the p+ guard ring
    hole = grow(buried, *gaps)
    outer = grow(hole, GUARD_WIDTH)
    activ = ring(outer, hole)
    implant = ring(grow(outer, PSD_ENCLOSURE), grow(hole, -PSD_ENCLOSURE))
    middle = (hole[1] + hole[3]) / 2
    cut = to_box(outer[0] - 0.1, middle, hole[0] + 0.1, middle + SLIT)
    if slit == "Activ":
        activ -= db.Region(cut)
    elif slit == "pSD":
        implant -= db.Region(cut)
    elif slit == "GatPoly":
        add(cell, "GatPoly", cut)
    elif slit is not None:
        raise ValueError(f"unknown slit layer {slit!r}")
    add(cell, "Activ", activ)
    add(cell, "pSD", implant)
    add(cell, "Metal1", ring(outer, hole))

    # Lift the ring to Metal3
    sx, sy = strap_point(x, y, gaps)
    half = PAD / 2
    add(cell, "Cont", to_box(sx - 0.08, sy - 0.08, sx + 0.08, sy + 0.08))
    for layer in ("Metal2", "Metal3"):
        add(cell, layer, to_box(sx - half, sy - half, sx + half, sy + half))
    for layer in ("Via1", "Via2"):
        add(cell, layer, to_box(sx - 0.095, sy - 0.095, sx + 0.095, sy + 0.095))


def single(layout, gaps=(GUARD_GAP,) * 4, slit=None, name="VSS", layer="Metal3.text"):
    """One tub drawn in the top cell, with its label there."""
    top = layout.create_cell("single")
    draw_tub(top, gaps=gaps, slit=slit)
    if name:
        label(top, name, layer, *strap_point(0.0, 0.0, gaps))
    return top


def pair(layout, left_gaps, subcell_label=False):
    """Two tubs placed as subcells, joined on Metal3 to a VSS label in the top cell.

    left_gaps gives the left-side gap of the first and the second tub."""
    top = layout.create_cell("pair")
    points = []
    for number, gap in enumerate(left_gaps):
        child = layout.create_cell(f"tub_{number + 1}")
        gaps = (gap, GUARD_GAP, GUARD_GAP, GUARD_GAP)
        draw_tub(child, gaps=gaps)
        if subcell_label:
            label(child, "VSS", "Metal3.text", *strap_point(0.0, 0.0, gaps))
        top.insert(db.CellInstArray(child.cell_index(), db.Trans(db.Vector(dbu(number * PITCH), 0))))
        sx, sy = strap_point(number * PITCH, 0.0, gaps)
        points.append((sx, sy))
    if not subcell_label:
        (x1, y1), (x2, _) = points
        add(top, "Metal3", to_box(x1 - PAD / 2, y1 - PAD / 2, x2 + PAD / 2, y1 + PAD / 2))
        label(top, "VSS", "Metal3.text", x1, y1)
    return top


def no_tub(layout):
    """A cell with a p+ ring but no nBuLay."""
    top = layout.create_cell("plain")
    add(top, "Activ", ring((0, 0, 5, 5), (1, 1, 4, 4)))
    add(top, "pSD", ring((-0.03, -0.03, 5.03, 5.03), (1.03, 1.03, 3.97, 3.97)))
    return top


# List the cases with the exit code that the check must give
CASES = {
    "ring": (lambda layout: single(layout), 0),
    "slit_activ": (lambda layout: single(layout, slit="Activ"), 1),
    "slit_psd": (lambda layout: single(layout, slit="pSD"), 1),
    "slit_gate": (lambda layout: single(layout, slit="GatPoly"), 1),
    "at_limit": (lambda layout: single(layout, gaps=(2.0, 0.7, 0.7, 0.7)), 0),
    "past_limit": (lambda layout: single(layout, gaps=(2.005, 0.7, 0.7, 0.7)), 1),
    "pair_first_nearer": (lambda layout: pair(layout, (0.7, 1.5)), 0),
    "pair_second_nearer": (lambda layout: pair(layout, (1.5, 0.7)), 0),
    "pair_first_far": (lambda layout: pair(layout, (2.5, 0.7)), 1),
    "pair_second_far": (lambda layout: pair(layout, (0.7, 2.5)), 1),
    "pair_subcell_label": (lambda layout: pair(layout, (0.7, 0.7), subcell_label=True), 1),
    "label_vdd": (lambda layout: single(layout, name="VDD"), 1),
    "label_none": (lambda layout: single(layout, name=None), 1),
    "label_pin_layer": (lambda layout: single(layout, layer="Metal1.pin"), 0),
    "no_tub": (no_tub, 0),
}


def write(name, folder):
    """Write one case as NAME.gds in a folder and return its path."""
    builder, _ = CASES[name]
    layout = db.Layout()
    layout.dbu = DBU
    builder(layout)
    path = os.path.join(str(folder), f"{name}.gds")
    layout.write(path)
    return path


def main(folder):
    os.makedirs(folder, exist_ok=True)
    for name, (_, code) in CASES.items():
        path = write(name, folder)
        print(f"cases: wrote {path}, the check must exit {code}", flush=True)


if __name__ == "__main__":
    if len(sys.argv) != 2:
        print("cases: FAIL: give one output folder", flush=True)
        sys.exit(1)
    main(sys.argv[1])

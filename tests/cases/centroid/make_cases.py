"""Test layouts of the centroid check."""

# Run as: python3 tests/cases/centroid/make_cases.py OUT_DIR
#
# Each case is a small common-centroid array of plain rectangles in the
# layout of the real cap_array: six capacitors of four units, columns
# P1 Q1 P2 Q2 P3 Q3 in the upper two rows and the reverse order in the lower
# two. Every unit is an instance of one unit cell (MIM, one Vmim, a TopMetal1
# plate and a Metal5 bottom plate), and each unit's top plate carries its
# capacitor's label in the top cell.

import os
import sys

import klayout.db as db

DBU = 0.001
CAPACITORS = ("P1", "Q1", "P2", "Q2", "P3", "Q3")
UNIT = 4.0              # MIM side, um
PITCH = 8.0             # unit pitch in x and y, um
PLATE_INSET = 0.5       # MIM edge to the TopMetal1 plate
BOTTOM_RIM = 0.6        # Metal5 beyond the MIM
ROWS = 4                # two rows in each half
TAB = (5.0, 1.5, 6.0, 2.5)      # TopMetal1 tab beside a unit, unit coordinates, um
PAD = (5.1, 1.6, 5.9, 2.4)      # Metal5 and Metal4 pad under the tab

LAYERS = {
    "MIM": (36, 0), "Vmim": (129, 0), "TopMetal1": (126, 0), "TopMetal1.text": (126, 25),
    "TopVia1": (125, 0), "Metal5": (67, 0), "Metal5.text": (67, 25), "Via4": (66, 0),
    "Metal4": (50, 0), "Metal4.text": (50, 25),
}

# Units that the cases move, as (row, column) of the upper half, with no unit
# on an outer column so that the bounding box of the array stays put
P2_UPPER = (2, 2)
Q1_UPPER = (2, 1)


def dbu(value):
    return int(round(value / DBU))


def to_box(x1, y1, x2, y2):
    return db.Box(dbu(x1), dbu(y1), dbu(x2), dbu(y2))


def add(cell, name, shape):
    cell.shapes(cell.layout().layer(*LAYERS[name])).insert(shape)


def label(cell, name, layer, x, y):
    add(cell, layer, db.Text(name, db.Trans(db.Point(dbu(x), dbu(y)))))


def unit_cell(layout):
    """One unit with its plates, MIM at 0, 0."""
    cell = layout.create_cell("unit")
    add(cell, "MIM", to_box(0, 0, UNIT, UNIT))
    add(cell, "Vmim", to_box(1.79, 1.79, 2.21, 2.21))
    add(cell, "TopMetal1", to_box(PLATE_INSET, PLATE_INSET, UNIT - PLATE_INSET, UNIT - PLATE_INSET))
    add(cell, "Metal5", to_box(-BOTTOM_RIM, -BOTTOM_RIM, UNIT + BOTTOM_RIM, UNIT + BOTTOM_RIM))
    return cell


def capacitor(row, column):
    """Capacitor of one grid position, point-symmetric about the array's centre."""
    return CAPACITORS[column] if row >= ROWS // 2 else CAPACITORS[len(CAPACITORS) - 1 - column]


def array(layout, moves=None, unlabelled=(), extra_labels=None, deep=(), stray=False, bottom_label=True):
    """Draw the array in a top cell.

    moves maps (row, column) to an x shift in um. unlabelled lists positions
    whose top plate gets no label, extra_labels maps a position to a second
    label on its plate. The capacitors in deep take their label on Metal4
    through a TopMetal1 tab, TopVia1, Metal5 and Via4 instead."""
    moves = moves or {}
    extra_labels = extra_labels or {}
    top = layout.create_cell("array")
    unit = unit_cell(layout)
    for row in range(ROWS):
        for column in range(len(CAPACITORS)):
            name = capacitor(row, column)
            x = column * PITCH + moves.get((row, column), 0.0)
            y = row * PITCH
            top.insert(db.CellInstArray(unit.cell_index(), db.Trans(db.Vector(dbu(x), dbu(y)))))
            if (row, column) in unlabelled:
                continue
            if name in deep:
                add(top, "TopMetal1", to_box(x + UNIT - PLATE_INSET - 0.5, y + TAB[1], x + TAB[2], y + TAB[3]))
                add(top, "TopVia1", to_box(x + 5.29, y + 1.79, x + 5.71, y + 2.21))
                add(top, "Metal5", to_box(x + PAD[0], y + PAD[1], x + PAD[2], y + PAD[3]))
                add(top, "Via4", to_box(x + 5.405, y + 1.905, x + 5.595, y + 2.095))
                add(top, "Metal4", to_box(x + PAD[0], y + PAD[1], x + PAD[2], y + PAD[3]))
                label(top, name, "Metal4.text", x + 5.5, y + 2.0)
            else:
                label(top, name, "TopMetal1.text", x + UNIT / 2, y + UNIT / 2)
            if (row, column) in extra_labels:
                label(top, extra_labels[(row, column)], "TopMetal1.text", x + UNIT / 2, y + UNIT / 2 + 0.5)
    if bottom_label:
        # Label one bottom plate on its rim
        label(top, "P1_BOTTOM", "Metal5.text", -BOTTOM_RIM / 2, UNIT / 2 + (ROWS - 1) * PITCH)
    if stray:
        add(top, "TopMetal1", to_box(-6.0, 0.0, -4.0, 2.0))
        label(top, "STRAY", "TopMetal1.text", -5.0, 1.0)
    return top


def no_mim(layout):
    """A cell with plates and labels but no MIM."""
    top = layout.create_cell("plates")
    add(top, "TopMetal1", to_box(0, 0, 4, 4))
    label(top, "P1", "TopMetal1.text", 2.0, 2.0)
    return top


def moved(*pairs):
    """Cases that shift upper-half units of P2 and Q1 in x, in um."""
    return lambda layout: array(layout, moves=dict(pairs))


# List the cases with the exit code that the check must give with --expect-capacitors 6
CASES = {
    "centred": (lambda layout: array(layout), 0),
    "inside_tolerance": (moved((P2_UPPER, 0.015)), 0),
    "at_tolerance": (moved((P2_UPPER, 0.02)), 0),
    "past_tolerance": (moved((P2_UPPER, 0.025)), 1),
    "q1_worse": (moved((P2_UPPER, 0.03), (Q1_UPPER, 0.05)), 1),
    "p2_worse": (moved((P2_UPPER, 0.05), (Q1_UPPER, 0.03)), 1),
    "q1_worse_inside": (moved((P2_UPPER, 0.005), (Q1_UPPER, 0.01)), 0),
    "unlabelled": (lambda layout: array(layout, unlabelled=[P2_UPPER]), 1),
    "two_labels": (lambda layout: array(layout, extra_labels={P2_UPPER: "Q1"}), 1),
    "stray_label": (lambda layout: array(layout, stray=True), 1),
    "deep_labels": (lambda layout: array(layout, deep=("P3", "Q3")), 0),
    "no_bottom_label": (lambda layout: array(layout, bottom_label=False), 0),
    "no_mim": (no_mim, 1),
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

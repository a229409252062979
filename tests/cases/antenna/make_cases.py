"""Test layouts of the antenna check."""

# Run as: python3 tests/cases/antenna/make_cases.py OUT_DIR
#
# Each case is one plain gate, GatPoly across Activ, whose poly runs off the
# Activ to a Cont under a straight Metal1 wire. Nothing else touches the net,
# so the gate has no protection diode and the kit's rule Ant.b limits the
# Metal1 area to 200 times the gate area. The deck flags a ratio of 200 and
# more.

import os
import sys

import klayout.db as db

DBU = 0.001
GATE = 0.5              # gate length and width, um, so the gate area is 0.25 um2
GATE_AREA = GATE * GATE
WIRE_WIDTH = 0.5        # Metal1 wire width, um
RATIO_LIMIT = 200.0     # Ant_b of the kit's rule values
ACTIV_OVERHANG = 0.25   # Activ beyond the gate on either side
POLY_END = 0.2          # GatPoly end cap below the Activ
PAD_Y = 0.75            # bottom of the Metal1 wire and the poly pad above the Activ
CONT = 0.16

LAYERS = {"Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "Metal1": (8, 0)}


def dbu(value):
    return int(round(value / DBU))


def to_box(x1, y1, x2, y2):
    return db.Box(dbu(x1), dbu(y1), dbu(x2), dbu(y2))


def add(cell, name, box):
    cell.shapes(cell.layout().layer(*LAYERS[name])).insert(box)


def wire_length(ratio):
    """Metal1 wire length in um that gives the gate a ratio of Metal1 area to gate area."""
    return ratio * GATE_AREA / WIRE_WIDTH


def gate_on_wire(layout, length, name="antenna"):
    """One gate whose poly reaches a Metal1 wire of the given length in um."""
    top = layout.create_cell(name)
    left = ACTIV_OVERHANG
    right = left + GATE

    # Draw the gate and its poly pad
    add(top, "Activ", to_box(0.0, 0.0, right + ACTIV_OVERHANG, GATE))
    add(top, "GatPoly", to_box(left, -POLY_END, right, PAD_Y + WIRE_WIDTH))
    middle = (left + right) / 2
    contact_y = PAD_Y + WIRE_WIDTH / 2
    add(top, "Cont", to_box(middle - CONT / 2, contact_y - CONT / 2, middle + CONT / 2, contact_y + CONT / 2))

    # Run the wire off to the right
    add(top, "Metal1", to_box(left, PAD_Y, left + length, PAD_Y + WIRE_WIDTH))
    return top


# List the cases with their wire length in um and the exit code that the check must give
STEP = 0.005            # one grid step of wire length
CASES = {
    "under_limit": (wire_length(RATIO_LIMIT) - STEP, 0),
    "at_limit": (wire_length(RATIO_LIMIT), 1),
    "past_limit": (wire_length(RATIO_LIMIT) + STEP, 1),
}


def ratio(name):
    """Metal1 area over gate area of one case."""
    length, _ = CASES[name]
    return length * WIRE_WIDTH / GATE_AREA


def write(name, folder):
    """Write one case as NAME.gds in a folder and return its path."""
    length, _ = CASES[name]
    layout = db.Layout()
    layout.dbu = DBU
    gate_on_wire(layout, length)
    path = os.path.join(str(folder), f"{name}.gds")
    layout.write(path)
    return path


def main(folder):
    os.makedirs(folder, exist_ok=True)
    for name, (length, code) in CASES.items():
        path = write(name, folder)
        print(f"cases: wrote {path}, wire {length:.3f} um, ratio {ratio(name):.2f}, the check must exit {code}",
              flush=True)


if __name__ == "__main__":
    if len(sys.argv) != 2:
        print("cases: FAIL: give one output folder", flush=True)
        sys.exit(1)
    main(sys.argv[1])

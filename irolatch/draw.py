"""Drawing helpers for klayout.db cells."""

import math

import klayout.db as db

from irolatch import kit


def snap(value):
    """Round a length in um to the drawing grid."""
    return round(round(value / kit.GRID) * kit.GRID, 6)


class Canvas:
    """One cell being drawn, in um."""

    def __init__(self, layout, cell, dx=0.0, dy=0.0):
        self.layout = layout
        self.cell = cell
        self.dx = dx
        self.dy = dy

    def layer(self, name):
        number, datatype = kit.LAYERS[name]
        return self.layout.layer(number, datatype)

    def box(self, name, x1, y1, x2, y2):
        """Draw one rectangle and return it in um."""
        left, right = sorted((x1 + self.dx, x2 + self.dx))
        bottom, top = sorted((y1 + self.dy, y2 + self.dy))
        shape = db.Box(kit.dbu(left), kit.dbu(bottom), kit.dbu(right), kit.dbu(top))
        self.cell.shapes(self.layer(name)).insert(shape)
        return (left, bottom, right, top)

    def ring(self, name, outer, width):
        """Draw a closed rectangular ring of the given width inside an outer box."""
        x1, y1, x2, y2 = (outer[0] + self.dx, outer[1] + self.dy, outer[2] + self.dx, outer[3] + self.dy)
        inner = db.Box(kit.dbu(x1 + width), kit.dbu(y1 + width), kit.dbu(x2 - width), kit.dbu(y2 - width))
        region = db.Region(db.Box(kit.dbu(x1), kit.dbu(y1), kit.dbu(x2), kit.dbu(y2))) - db.Region(inner)
        self.cell.shapes(self.layer(name)).insert(region)

    def cuts(self, name, box, size, space, margin):
        """Fill a box with square cuts, keeping a margin to its edges; return the count."""
        x1, y1, x2, y2 = box
        pitch = size + space
        columns = max(0, int(math.floor((x2 - x1 - 2 * margin - size) / pitch + 1e-9)) + 1)
        rows = max(0, int(math.floor((y2 - y1 - 2 * margin - size) / pitch + 1e-9)) + 1)
        if x2 - x1 - 2 * margin < size - 1e-9 or y2 - y1 - 2 * margin < size - 1e-9:
            return 0
        width = (columns - 1) * pitch + size
        height = (rows - 1) * pitch + size
        left = snap((x1 + x2 - width) / 2)
        bottom = snap((y1 + y2 - height) / 2)
        for column in range(columns):
            for row in range(rows):
                x = left + column * pitch
                y = bottom + row * pitch
                self.box(name, x, y, x + size, y + size)
        return columns * rows

    def contacts(self, box):
        """Fill a box with contacts, 0.07 um inside it."""
        return self.cuts("Cont", box, kit.RULES["Cnt.a"], kit.RULES["Cnt.b"], kit.RULES["Cnt.c"])

    def via(self, number, x, y, endcap="y"):
        """Draw one Via1 to Via4 cut centred at x, y with its two metal pads.

        The pads reach 0.05 um past the cut along the endcap axis and 0.01 um
        across it, which meets the kit's endcap rules (V1.c1, M2.c1, Vn.c1).
        Keep x and y on the grid, since the pads' edges are derived from them."""
        size = kit.RULES[f"V{number}.a"]
        half = size / 2
        along, across = half + 0.05, half + 0.01
        ex, ey = (across, along) if endcap == "y" else (along, across)
        lower, upper = {1: ("Metal1", "Metal2"), 2: ("Metal2", "Metal3"),
                        3: ("Metal3", "Metal4"), 4: ("Metal4", "Metal5")}[number]
        self.box(f"Via{number}", x - half, y - half, x + half, y + half)
        self.box(lower, x - ex, y - ey, x + ex, y + ey)
        self.box(upper, x - ex, y - ey, x + ex, y + ey)
        return (x - ex, y - ey, x + ex, y + ey)

    def tap_ring(self, outer, width, plus):
        """Draw a closed tap ring of Activ, contacts and Metal1; plus marks a p+ ring."""
        x1, y1, x2, y2 = outer
        self.ring("Activ", outer, width)
        self.ring("Metal1", outer, width)
        if plus:
            enclosure = kit.RULES["pSD.c1"]
            self.ring("pSD", (x1 - enclosure, y1 - enclosure, x2 + enclosure, y2 + enclosure), width + 2 * enclosure)
        # Fill the four sides without overlapping cuts at the corners
        self.contacts((x1, y1, x2, y1 + width))
        self.contacts((x1, y2 - width, x2, y2))
        self.contacts((x1, y1 + width, x1 + width, y2 - width))
        self.contacts((x2 - width, y1 + width, x2, y2 - width))

    def pin(self, name, metal, box):
        """Draw a port on metal in this cell, with its pin shape and label."""
        self.box(metal, *box)
        self.box(metal + ".pin", *box)
        x = (box[0] + box[2]) / 2 + self.dx
        y = (box[1] + box[3]) / 2 + self.dy
        text = db.Text(name, db.Trans(db.Point(kit.dbu(x), kit.dbu(y))))
        self.cell.shapes(self.layer(metal + ".text")).insert(text)

    def place(self, child, x, y, mirror=False):
        """Place a child cell with its origin at x, y."""
        vector = db.Vector(kit.dbu(x + self.dx), kit.dbu(y + self.dy))
        trans = db.Trans(db.Trans.M90 if mirror else db.Trans.R0, vector)
        self.cell.insert(db.CellInstArray(child.cell_index(), trans))


def mim_cell(layout, w, l):
    """Create the kit's PCell of one cap_cmim of w by l um."""
    cell = layout.create_cell("cmim", "SG13_dev", {"w": f"{w:g}u", "l": f"{l:g}u"})
    if cell is None:
        raise RuntimeError("the SG13_dev library gave no cmim PCell; run inside klayout with KLAYOUT_PATH set")
    return cell


def mos_cell(layout, model, w, l, ng):
    """Create the kit's PCell of one sg13_lv MOS device."""
    name = {"sg13_lv_nmos": "nmos", "sg13_lv_pmos": "pmos"}[model]
    params = {"w": f"{w:g}u", "l": f"{l:g}u", "ng": ng}
    cell = layout.create_cell(name, "SG13_dev", params)
    if cell is None:
        raise RuntimeError(f"the SG13_dev library gave no {name} PCell; run inside klayout with KLAYOUT_PATH set")
    return cell

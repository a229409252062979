"""Isolated NMOS tub."""

from irolatch import draw, kit, sizes
from irolatch.cell import LibraryCell
from irolatch.primitives import switch as sw

# Ring geometry, um
CLEAR_ACTIV = 0.40      # content Activ to the NWell ring (nmosi.c)
CLEAR_METAL = 0.05      # content Metal1 to the NWell ring edge
CLEAR_POLY = 0.10       # gate bar to the NWell ring edge
RING_WIDTH = 1.25       # NWell ring, wide enough that nBuLay encloses the content Activ by nmosi.b
RING_TAP = 0.24         # NWell enclosure of the ring tap
BURIED_INSET = 0.40     # nBuLay edge inside the outer NWell edge, as the isolbox
GUARD_GAP = 0.30        # NWell to the p+ guard ring Activ
GUARD_WIDTH = 0.50      # p+ guard ring Activ width

PORTS = ("D", "G", "S", "TIE", "B", "ISO", "VSS")


def default_switch():
    """The NMOS switch at the pump's sizes."""
    return sw.Switch("n", sizes.CTS_NMOS_W, sizes.CTS_NMOS_L, sizes.CTS_NMOS_NG, sizes.AUX_NMOS_W, sizes.CTS_NMOS_L)


def grow(box, amount):
    return (box[0] - amount, box[1] - amount, box[2] + amount, box[3] + amount)


class Geometry:
    """Ring and pin positions of a tub around one switch core, in core coordinates."""

    def __init__(self, switch):
        core = sw.Core(switch)
        self.core = core
        x1, y1, x2, y2 = core.activ_box()
        self.inner = (
            min(x1 - CLEAR_ACTIV, -CLEAR_METAL),
            min(y1 - CLEAR_ACTIV, sw.BULK_BAR[0] - CLEAR_METAL),
            x2 + CLEAR_ACTIV,
            max(y2 + CLEAR_ACTIV, core.bar_top + CLEAR_POLY),
        )
        self.well = grow(self.inner, RING_WIDTH)
        self.buried = grow(self.well, -BURIED_INSET)
        self.guard = grow(self.well, GUARD_GAP + GUARD_WIDTH)
        self.bbox = grow(self.guard, kit.RULES["pSD.c1"])
        middle = (self.inner[1] + self.inner[3]) / 2
        self.iso_x = draw.snap((self.well[0] + self.inner[0]) / 2)
        self.vss_x = self.guard[0] + GUARD_WIDTH / 2
        self.iso_y = draw.snap(middle + 0.6)
        self.vss_y = draw.snap(middle - 0.6)


def draw_tub(canvas, switch, labels):
    """Draw a tub with its switch core; return its geometry in core coordinates."""
    geometry = Geometry(switch)
    core = geometry.core
    sw.draw_core(canvas, switch, lambda model, w, l, ng: draw.mos_cell(canvas.layout, model, w, l, ng))

    # Draw NWell ring, its tap and the buried layer
    canvas.ring("NWell", geometry.well, RING_WIDTH)
    canvas.tap_ring(grow(geometry.well, -RING_TAP), RING_WIDTH - 2 * RING_TAP, plus=False)
    canvas.box("nBuLay", *geometry.buried)

    # Draw p+ guard ring on VSS
    canvas.tap_ring(geometry.guard, GUARD_WIDTH, plus=True)
    canvas.ring("Substrate", geometry.guard, GUARD_WIDTH)

    # Run risers to the cell edges
    top = geometry.bbox[3]
    bottom = geometry.bbox[1]
    half = sw.RISER / 2
    risers = sw.draw_risers(canvas, core, bottom, top)

    # Bring ISO and VSS up to Metal2 and Metal3
    for x, y in ((geometry.iso_x, geometry.iso_y), (geometry.vss_x, geometry.vss_y)):
        canvas.via(1, x, y - 0.25)
        canvas.box("Metal2", x - half, y - 0.35, x + half, y + 0.35)
        canvas.via(2, x, y + 0.25)
        canvas.box("Metal3", x - 0.15, y, x + 0.15, y + 0.5)

    if labels:
        sw.draw_riser_pins(canvas, risers, bottom, top)
        tap_x = core.tap_x()
        tap_y = draw.snap(core.height / 2)
        canvas.via(1, tap_x, tap_y)
        canvas.pin("B", "Metal2", (tap_x - half, tap_y - 0.35, tap_x + half, tap_y + 0.35))
        canvas.pin("ISO", "Metal2", (geometry.iso_x - half, geometry.iso_y - 0.35, geometry.iso_x + half, geometry.iso_y + 0.35))
        canvas.pin("VSS", "Metal2", (geometry.vss_x - half, geometry.vss_y - 0.35, geometry.vss_x + half, geometry.vss_y + 0.35))
    return geometry


def build(layout, name="tub", switch=None, labels=True):
    """Create the tub cell with its origin at the lower-left corner."""
    switch = switch or default_switch()
    geometry = Geometry(switch)
    cell = layout.create_cell(name)
    canvas = draw.Canvas(layout, cell, -geometry.bbox[0], -geometry.bbox[1])
    draw_tub(canvas, switch, labels)
    return cell, geometry


def claims(switch=None):
    """A point inside the isolated p-well of the built cell, with the nets of the tub."""
    geometry = Geometry(switch or default_switch())
    x1, y1, x2, y2 = geometry.inner
    point = (draw.snap((x1 + x2) / 2 - geometry.bbox[0]), draw.snap((y1 + y2) / 2 - geometry.bbox[1]))
    return [("isolbox", point, {"isosub": "B", "NWell": "ISO", "bn": "VSS"})]


def netlist(switch=None, name="tub"):
    """SPICE subcircuit of the tub, written from its parameters alone."""
    switch = switch or default_switch()
    lines = [f".subckt {name} {' '.join(PORTS)}"]
    lines += sw.netlist_lines(switch, "D", "G", "S", "TIE", "B", "M")
    lines.append(f".ends {name}")
    return "\n".join(lines) + "\n"


def library_cell(name, switch, picture=False):
    """The library record of a tub cell around one switch."""
    return LibraryCell(lambda layout: build(layout, name, switch)[0],
                       lambda: netlist(switch, name),
                       lambda: claims(switch),
                       PORTS, tubs=1, ring_net="ISO", picture=picture)


def library_cells():
    """The tub at the pump's sizes and at every size of the switch size list."""
    cells = {"tub": library_cell("tub", default_switch(), picture=True)}
    for suffix, size in sw.SIZE_LIST.items():
        cells[f"tub_{suffix}"] = library_cell(f"tub_{suffix}", sw.Switch.listed("n", size))
    return cells

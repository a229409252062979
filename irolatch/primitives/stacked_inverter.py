"""Stacked inverter of the ring oscillator."""

from dataclasses import dataclass

import klayout.db as db

from irolatch import draw, kit, sizes
from irolatch.cell import LibraryCell
from irolatch.primitives import tub

# Body options. N1 runs from Y to NSERIES and N2 from NSERIES to VSS, P1 from
# Y to PSERIES and P2 from PSERIES to VIN, and all four gates are on A.
#   tied     NMOS bodies on VSS (the substrate), PMOS n-well on VIN.
#   dynamic  both NMOS in one tub with the p-well on A, PMOS n-well on A.
#            A swings from 0 to VIN, so no forward body bias exceeds VIN.
#   static   p-well on the port BN, PMOS n-well on the port BP.
# The tub's NWell ring and nBuLay are on VIN in both tub options, inside a p+
# guard ring on VSS. Keep BN at or below VIN, since a higher BN forward-biases
# the p-well into the ring. The ring oscillator ties BN to VIN and BP to VSS.
BODIES = ("tied", "dynamic", "static")

PORTS = {
    "tied": ("A", "Y", "VIN", "VSS"),
    "dynamic": ("A", "Y", "VIN", "VSS"),
    "static": ("A", "Y", "VIN", "VSS", "BN", "BP"),
}

# Accepted range, um
MIN_WIDTH = 0.30        # below this the kit's PCell needs 10 nm steps to keep its contacts
MAX_WIDTH = 5.0
MIN_LENGTH = kit.MOS_MIN_L
MAX_LENGTH = 1.0

# Row geometry, um, in row coordinates with the device Activ from v = 0 to v = w
TAP_WIDTH = 0.48        # body tap Activ, left of the devices
TAP_TO_DEVICE = 0.42    # tap Activ to the outer device's Activ
DEVICE_GAP = 0.21       # Activ to Activ between the two devices (Act.b)
STRIP = 0.16            # source and drain Metal1 strip of the PCell
PAD = 0.21              # Metal1 pad width on a strip, for Via1
PAD_FOOT = -0.20        # strip pads reach down to here, for Metal1 area (M1.d)
TAP_IMPLANT = 0.72      # right edge of the p+ tap's pSD, 0.18 um short of the device (pSD.d)
BAR_LEVEL = 0.18        # gate bar starts this far beyond the Activ
BAR_HEIGHT = 0.30       # gate bar poly
BAR_METAL = 0.03        # gate bar Metal1 inset from the bar poly
RAIL = (-0.50, -0.20)   # Metal1 rail beyond the Activ, v range
RAIL_HALF = 0.25        # rail and supply pin half width beside the outer source
WELL_MARGIN = 0.40      # PMOS NWell beyond the Activ on the rail side and the sides
WELL_BAR_MARGIN = 0.30  # PMOS NWell beyond the gate bar poly
IMPLANT_MARGIN = 0.18   # PMOS pSD beyond the Activ and the gate bar (pSD.c)

# Row spacing, um
TIED_GAP = 0.20         # NMOS gate bar to PMOS NWell when there is no tub
TUB_TO_WELL = 1.40      # guard ring to PMOS NWell, for NBL.d and NW.b1
PIN_HALF = 0.15         # half width of a body pin


@dataclass(frozen=True)
class StackedInverter:
    """Sizes and body option of one stacked inverter stage."""

    nmos_w: float       # width of each NMOS, um
    pmos_w: float       # width of each PMOS, um
    length: float       # channel length of all four devices, um
    body: str = "tied"  # "tied", "dynamic" or "static"

    def __post_init__(self):
        if not isinstance(self.body, str) or self.body not in BODIES:
            raise kit.ParameterError(f"body must be one of {', '.join(BODIES)}, got {self.body!r}")
        kit.check_length("nmos_w", self.nmos_w, MIN_WIDTH, MAX_WIDTH)
        kit.check_length("pmos_w", self.pmos_w, MIN_WIDTH, MAX_WIDTH)
        kit.check_length("length", self.length, MIN_LENGTH, MAX_LENGTH)

    @property
    def ports(self):
        return PORTS[self.body]

    @property
    def nmos_body(self):
        return {"tied": "VSS", "dynamic": "A", "static": "BN"}[self.body]

    @property
    def pmos_body(self):
        return {"tied": "VIN", "dynamic": "A", "static": "BP"}[self.body]

    @property
    def tub(self):
        return self.body != "tied"


def default_inverter(body=None):
    """The stage at the pump's sizes."""
    return StackedInverter(sizes.RING_NMOS_W, sizes.RING_PMOS_W, sizes.RING_LENGTH, body or sizes.RING_BODY)


class Row:
    """Positions of one row of two series devices and their body tap, in row coordinates.

    x runs along the row with the tap Activ from x = 0. v runs across it with
    the device Activ from v = 0 to v = w, the supply side below and the gate
    bar above."""

    def __init__(self, w, l):
        self.w = w
        self.l = l
        self.device_width = round(l + 0.68, 6)
        self.outer_x = TAP_WIDTH + TAP_TO_DEVICE
        self.inner_x = round(self.outer_x + self.device_width + DEVICE_GAP, 6)
        self.right = round(self.inner_x + self.device_width, 6)
        self.supply_x = round(self.outer_x + 0.07 + STRIP / 2, 6)
        self.output_x = round(self.inner_x + l + 0.45 + STRIP / 2, 6)
        self.series = (round(self.outer_x + l + 0.45, 6), round(self.inner_x + 0.07 + STRIP, 6))
        self.bar = (round(self.outer_x + 0.34, 6), round(w + BAR_LEVEL, 6),
                    round(self.inner_x + 0.34 + l, 6), round(w + BAR_LEVEL + BAR_HEIGHT, 6))
        self.bar_metal = (round(self.bar[1] + BAR_METAL, 6), round(self.bar[3] - BAR_METAL, 6))
        self.bar_middle = round((self.bar[1] + self.bar[3]) / 2, 6)
        self.gate_x = draw.snap((self.bar[0] + self.bar[2]) / 2)
        self.tap_x = TAP_WIDTH / 2
        self.tap_v = draw.snap(w / 2)
        self.output_v = round(w - 0.145, 6)
        self.supply_v = round(PAD_FOOT + 0.145, 6)


class Geometry:
    """Rows and tub of one stage, in cell coordinates before the shift dx, dy to the lower-left corner."""

    def __init__(self, params):
        self.params = params
        self.nmos = Row(params.nmos_w, params.length)
        self.pmos = Row(params.pmos_w, params.length)
        n, p = self.nmos, self.pmos

        # Place tub around the NMOS row
        if params.tub:
            self.inner = (-tub.CLEAR_ACTIV,
                          min(-tub.CLEAR_ACTIV, PAD_FOOT - tub.CLEAR_METAL),
                          n.right + tub.CLEAR_ACTIV,
                          max(n.w + tub.CLEAR_ACTIV, n.bar[3] + tub.CLEAR_POLY, n.bar_metal[1] + tub.CLEAR_METAL))
            self.well = tub.grow(self.inner, tub.RING_WIDTH)
            self.buried = tub.grow(self.well, -tub.BURIED_INSET)
            self.guard = tub.grow(self.well, tub.GUARD_GAP + tub.GUARD_WIDTH)
            lower = tub.grow(self.guard, kit.RULES["pSD.c1"])[:2]
            well_edge = self.guard[3] + TUB_TO_WELL
        else:
            self.inner = self.well = self.buried = self.guard = None
            lower = (-kit.RULES["pSD.c1"], RAIL[0])
            well_edge = n.bar[3] + TIED_GAP

        # Place PMOS row mirrored above, its supply side on top
        self.pmos_y = round(well_edge + p.bar[3] + WELL_BAR_MARGIN, 6)
        self.pmos_well = (-WELL_MARGIN, well_edge, p.right + WELL_MARGIN, self.pmos_y + WELL_MARGIN)

        # Shift so the lower-left corner is the origin
        self.dx = -min(lower[0], self.pmos_well[0])
        self.dy = -lower[1]

    def tub_point(self):
        x1, y1, x2, y2 = self.inner
        return (draw.snap((x1 + x2) / 2 + self.dx), draw.snap((y1 + y2) / 2 + self.dy))

    def well_point(self):
        x1, y1, x2, y2 = self.pmos_well
        return (draw.snap((x1 + x2) / 2 + self.dx), draw.snap((y1 + y2) / 2 + self.dy))


class RowCanvas:
    """Draws in row coordinates onto a cell canvas, mirrored across the row when sign is -1."""

    def __init__(self, canvas, origin, sign):
        self.canvas = canvas
        self.origin = origin
        self.sign = sign

    def y(self, v):
        return round(self.origin + self.sign * v, 6)

    def box(self, layer, x1, v1, x2, v2):
        return self.canvas.box(layer, x1, self.y(v1), x2, self.y(v2))

    def contacts(self, x1, v1, x2, v2):
        low, high = sorted((self.y(v1), self.y(v2)))
        return self.canvas.contacts((x1, low, x2, high))

    def via(self, x, v, endcap="y"):
        return self.canvas.via(1, x, self.y(v), endcap)

    def place(self, cell, x):
        """Place a device PCell with its Activ from v = 0, mirrored when sign is -1."""
        canvas = self.canvas
        vector = db.Vector(kit.dbu(x + canvas.dx), kit.dbu(self.origin + canvas.dy))
        rotation = db.Trans.R0 if self.sign > 0 else db.Trans.M0
        canvas.cell.insert(db.CellInstArray(cell.cell_index(), db.Trans(rotation, vector)))


def draw_row(rows, row, model, tap, rail):
    """Draw one row: two devices, the series node, the gate bar and the body tap.

    tap is "rail" to join the tap to the supply rail, "gate" to join it to the
    gate bar, or "pin" to leave it for a body pin. rail draws the supply rail;
    without it the outer source ends in a Via1 pad."""
    layout = rows.canvas.layout
    w, l = row.w, row.l
    pmos = model == kit.PMOS_MODEL

    # Place devices
    for x in (row.outer_x, row.inner_x):
        rows.place(draw.mos_cell(layout, model, w, l, 1), x)

    # Join the series node
    rows.box("Metal1", row.series[0], 0.0, row.series[1], w)

    # Join gates with a poly bar
    x1, v1, x2, v2 = row.bar
    rows.box("GatPoly", x1, v1, x2, v2)
    rows.contacts(x1, v1, x2, v2)
    metal_left = 0.0 if tap == "gate" else x1
    rows.box("Metal1", metal_left, row.bar_metal[0], x2, row.bar_metal[1])
    rows.via(row.gate_x, row.bar_middle, endcap="x")

    # Pad the output drain for its Via1
    half = PAD / 2
    rows.box("Metal1", row.output_x - half, PAD_FOOT, row.output_x + half, w)
    rows.via(row.output_x, row.output_v)

    # Draw body tap
    rows.box("Activ", 0.0, 0.0, TAP_WIDTH, w)
    rows.contacts(0.0, 0.0, TAP_WIDTH, w)
    if pmos:
        rows.box("pSD", row.outer_x - IMPLANT_MARGIN, -IMPLANT_MARGIN, row.right + IMPLANT_MARGIN, v2 + IMPLANT_MARGIN)
    else:
        enclosure = kit.RULES["pSD.c1"]
        rows.box("pSD", -enclosure, -enclosure, TAP_IMPLANT, w + enclosure)
        rows.box("Substrate", 0.0, 0.0, TAP_WIDTH, w)
    tap_low = RAIL[0] if tap == "rail" else 0.0
    tap_high = row.bar_metal[1] if tap == "gate" else w
    rows.box("Metal1", 0.0, tap_low, TAP_WIDTH, tap_high)
    if tap == "pin":
        rows.via(row.tap_x, row.tap_v)

    # Draw supply rail or the outer source pad
    if rail:
        left = 0.0 if tap == "rail" else row.supply_x - RAIL_HALF
        rows.box("Metal1", left, RAIL[0], row.supply_x + RAIL_HALF, RAIL[1])
        rows.box("Metal1", row.supply_x - STRIP / 2, RAIL[1], row.supply_x + STRIP / 2, 0.0)
        rows.via(row.supply_x, (RAIL[0] + RAIL[1]) / 2, endcap="x")
    else:
        rows.box("Metal1", row.supply_x - half, PAD_FOOT, row.supply_x + half, w)
        rows.via(row.supply_x, row.supply_v)


def build(layout, name, params):
    """Create the stage cell with its origin at the lower-left corner."""
    geometry = Geometry(params)
    n, p = geometry.nmos, geometry.pmos
    cell = layout.create_cell(name)
    canvas = draw.Canvas(layout, cell, geometry.dx, geometry.dy)
    nrow = RowCanvas(canvas, 0.0, 1)
    prow = RowCanvas(canvas, geometry.pmos_y, -1)
    taps = {"tied": "rail", "dynamic": "gate", "static": "pin"}[params.body]

    # Draw the two rows
    draw_row(nrow, n, kit.NMOS_MODEL, taps, rail=not params.tub)
    draw_row(prow, p, kit.PMOS_MODEL, taps, rail=True)
    canvas.box("NWell", *geometry.pmos_well)

    # Draw the tub with its ring and guard ring
    if params.tub:
        canvas.ring("NWell", geometry.well, tub.RING_WIDTH)
        canvas.tap_ring(tub.grow(geometry.well, -tub.RING_TAP), tub.RING_WIDTH - 2 * tub.RING_TAP, plus=False)
        canvas.box("nBuLay", *geometry.buried)
        canvas.tap_ring(geometry.guard, tub.GUARD_WIDTH, plus=True)
        canvas.ring("Substrate", geometry.guard, tub.GUARD_WIDTH)

    # Run A and Y between the rows on Metal2
    half = PAD / 2
    low, high = nrow.y(n.bar_middle), prow.y(p.bar_middle)
    canvas.box("Metal2", n.output_x - half, nrow.y(n.output_v), n.output_x + half, prow.y(p.output_v))
    canvas.pin("A", "Metal2", (n.gate_x - half, low, n.gate_x + half, high))
    canvas.pin("Y", "Metal2", (n.output_x - half, low, n.output_x + half, high))

    # Label VIN on the PMOS rail
    rail = (RAIL[0] + RAIL[1]) / 2
    vin = (p.supply_x - RAIL_HALF, prow.y(RAIL[1]), p.supply_x + RAIL_HALF, prow.y(RAIL[0]))
    canvas.pin("VIN", "Metal2", vin)

    if params.tub:
        # Tie the NWell ring to VIN and the guard ring to VSS
        ring_y = draw.snap(geometry.well[3] - tub.RING_TAP - (tub.RING_WIDTH - 2 * tub.RING_TAP) / 2)
        canvas.via(1, p.supply_x, ring_y, endcap="x")
        canvas.box("Metal2", p.supply_x - half, ring_y, p.supply_x + half, prow.y(rail))
        guard_y = draw.snap(geometry.guard[1] + tub.GUARD_WIDTH / 2)
        canvas.via(1, n.supply_x, guard_y, endcap="x")
        canvas.box("Metal2", n.supply_x - half, guard_y, n.supply_x + half, nrow.y(n.supply_v))
        vss = (n.supply_x - RAIL_HALF, geometry.guard[1], n.supply_x + RAIL_HALF, geometry.guard[1] + tub.GUARD_WIDTH)
    else:
        vss = (n.supply_x - RAIL_HALF, nrow.y(RAIL[0]), n.supply_x + RAIL_HALF, nrow.y(RAIL[1]))
    canvas.pin("VSS", "Metal2", vss)

    # Label the body pins of the static option
    if params.body == "static":
        for port, rows, row in (("BN", nrow, n), ("BP", prow, p)):
            y = rows.y(row.tap_v)
            canvas.pin(port, "Metal2", (row.tap_x - PIN_HALF, y - 0.25, row.tap_x + PIN_HALF, y + 0.25))

    # Check the origin, since claims() derives the same corner without drawing
    box = cell.dbbox()
    if abs(box.left) > 1e-6 or abs(box.bottom) > 1e-6:
        raise RuntimeError(f"{name}: lower-left corner at ({box.left:.3f}, {box.bottom:.3f}) um, not at the origin")
    return cell


def netlist(params, name):
    """SPICE subcircuit of the stage, written from its parameters alone."""
    n, p = params.nmos_body, params.pmos_body
    nmos = f"{kit.NMOS_MODEL} w={params.nmos_w:g}u l={params.length:g}u ng=1"
    pmos = f"{kit.PMOS_MODEL} w={params.pmos_w:g}u l={params.length:g}u ng=1"
    lines = [
        f".subckt {name} {' '.join(params.ports)}",
        f"XN1 Y A NSERIES {n} {nmos}",
        f"XN2 NSERIES A VSS {n} {nmos}",
        f"XP1 Y A PSERIES {p} {pmos}",
        f"XP2 PSERIES A VIN {p} {pmos}",
        f".ends {name}",
    ]
    return "\n".join(lines) + "\n"


def claims(params):
    """A point inside the tub and the PMOS n-well of the built cell, with their nets."""
    geometry = Geometry(params)
    result = []
    if params.tub:
        result.append(("isolbox", geometry.tub_point(), {"isosub": params.nmos_body, "NWell": "VIN", "bn": "VSS"}))
    result.append(("nwell", geometry.well_point(), {"NWell": params.pmos_body, "bn": "VSS"}))
    return result


def library_cell(name, params, picture=False):
    """The library record of one stage cell."""
    return LibraryCell(lambda layout: build(layout, name, params),
                       lambda: netlist(params, name),
                       lambda: claims(params),
                       params.ports, tubs=1 if params.tub else 0, ring_net="VIN" if params.tub else "",
                       picture=picture)


# Sizes that the library keeps drawn for every body option, as (NMOS width,
# PMOS width, length) in um: the ends of the accepted range, then three uneven sizes
SIZE_LIST = {
    "min": (MIN_WIDTH, MIN_WIDTH, MIN_LENGTH),
    "max": (MAX_WIDTH, MAX_WIDTH, MAX_LENGTH),
    "size1": (0.715, 1.385, 0.245),
    "size2": (2.345, 0.455, 0.505),
    "size3": (4.105, 3.065, 0.135),
}


def library_cells():
    """Each body option at the pump's sizes and at every size of the size list."""
    cells = {}
    for body in BODIES:
        name = f"stacked_inverter_{body}"
        cells[name] = library_cell(name, default_inverter(body), picture=True)
    for body in BODIES:
        for suffix, (nmos_w, pmos_w, length) in SIZE_LIST.items():
            name = f"stacked_inverter_{body}_{suffix}"
            cells[name] = library_cell(name, StackedInverter(nmos_w, pmos_w, length, body))
    return cells

"""Charge-transfer switch pair of one latched stage."""

from irolatch import draw, sizes
from irolatch.cell import LibraryCell
from irolatch.primitives import switch as sw
from irolatch.primitives import tub

PORTS = ("IN", "OUT", "P", "Q", "VOUT", "VSS")

# Placement and routing, um
WELL_MARGIN = 0.40      # NWell beyond the PMOS core Activ
TUB_GAP = 1.00          # guard ring to guard ring
TUB_TO_WELL = 1.40      # guard ring to PMOS NWell, for NBL.d and NW.b1
WELL_GAP = 2.00         # PMOS NWell to PMOS NWell, for NW.b1
BUS_WIDTH = 0.30        # Metal3 bus
BUS_PITCH = 0.70
BUS_OFFSET = 0.60       # cell edge to the first bus centre
LINK_OFFSET = 1.00      # cell row to the Metal2 links that join bus pairs

# Nets of each switch as (drain, gate, source and tie, bulk)
SWITCHES = {
    "N1": ("n", "IN", "Q", "P", "BN1"),
    "N2": ("n", "IN", "P", "Q", "BN2"),
    "P1": ("p", "OUT", "Q", "P", "WP1"),
    "P2": ("p", "OUT", "P", "Q", "WP2"),
}
TOP_BUSES = ("IN", "OUT", "P", "Q")
BOTTOM_BUSES = ("P", "Q")


def default_switches():
    """The NMOS and PMOS switches at the pump's sizes."""
    nmos = tub.default_switch()
    pmos = sw.Switch("p", sizes.CTS_PMOS_W, sizes.CTS_PMOS_L, sizes.CTS_PMOS_NG, sizes.AUX_PMOS_W, sizes.CTS_PMOS_L)
    return nmos, pmos


class WellGeometry:
    """NWell and cell box of a PMOS switch core, in core coordinates."""

    def __init__(self, switch):
        core = sw.Core(switch)
        self.core = core
        x1, y1, x2, y2 = core.activ_box()
        self.well = (x1 - WELL_MARGIN, y1 - WELL_MARGIN, x2 + WELL_MARGIN, y2 + WELL_MARGIN)
        left, bottom, right, top = core.metal_box()
        self.bbox = (min(self.well[0], left), min(self.well[1], bottom - 0.2),
                     max(self.well[2], right), max(self.well[3], top + 0.2))


def draw_well(canvas, switch):
    """Draw a PMOS switch core in its own n-well; return geometry and risers."""
    geometry = WellGeometry(switch)
    sw.draw_core(canvas, switch, lambda model, w, l, ng: draw.mos_cell(canvas.layout, model, w, l, ng))
    canvas.box("NWell", *geometry.well)
    risers = sw.draw_risers(canvas, geometry.core, geometry.bbox[1], geometry.bbox[3])
    return geometry, risers


class Placement:
    """Origins of the four switch cells in the pair, um."""

    def __init__(self, nmos, pmos):
        self.tub = tub.Geometry(nmos)
        self.well = WellGeometry(pmos)
        tub_box, well_box = self.tub.bbox, self.well.bbox
        self.tub_width = tub_box[2] - tub_box[0]
        self.tub_height = tub_box[3] - tub_box[1]
        self.well_width = well_box[2] - well_box[0]
        self.well_height = well_box[3] - well_box[1]
        well_margin = self.well.well[0] - well_box[0]
        self.origins = {"N1": 0.0, "N2": draw.snap(self.tub_width + TUB_GAP)}
        self.origins["P1"] = draw.snap(self.origins["N2"] + self.tub_width + TUB_TO_WELL - well_margin)
        self.origins["P2"] = draw.snap(self.origins["P1"] + self.well_width + WELL_GAP - 2 * well_margin)
        self.well_y = draw.snap((self.tub_height - self.well_height) / 2)

    def shift(self, key):
        """Offset from the child's own coordinates to the pair's."""
        if key.startswith("N"):
            return self.origins[key] - self.tub.bbox[0], -self.tub.bbox[1]
        return self.origins[key] - self.well.bbox[0], self.well_y - self.well.bbox[1]


def build(layout, name="cts_pair", switches=None, labels=True):
    """Create the switch pair cell with its origin at the lower-left corner."""
    nmos, pmos = switches or default_switches()
    cell = layout.create_cell(name)
    placement = Placement(nmos, pmos)
    tub_geometry, well_geometry = placement.tub, placement.well
    origins, well_y = placement.origins, placement.well_y
    tub_height, well_width = placement.tub_height, placement.well_width

    # Draw the two child cells
    tub_cell = layout.create_cell(f"{name}_tub")
    tub.draw_tub(draw.Canvas(layout, tub_cell, -tub_geometry.bbox[0], -tub_geometry.bbox[1]), nmos, labels=False)
    well_cell = layout.create_cell(f"{name}_well")
    well_canvas = draw.Canvas(layout, well_cell, -well_geometry.bbox[0], -well_geometry.bbox[1])
    _, well_risers = draw_well(well_canvas, pmos)
    tub_risers = sw.riser_positions(tub_geometry.core, tub_geometry.bbox[1], tub_geometry.bbox[3])

    canvas = draw.Canvas(layout, cell)
    for key, x in origins.items():
        if key.startswith("N"):
            canvas.place(tub_cell, x, 0.0)
        else:
            canvas.place(well_cell, x, well_y)

    # Collect riser ends by net
    top = tub_height
    bottom = 0.0
    ends = {"top": {}, "bottom": {}}
    for key, (kind, drain, gate, source, bulk) in SWITCHES.items():
        risers = tub_risers if kind == "n" else well_risers
        dx, dy = placement.shift(key)
        nets = {"D": drain, "G": gate, "S": source, "TIE": source}
        for port, (x, low, high) in risers.items():
            side = "top" if port in ("D", "G") else "bottom"
            edge = high + dy if side == "top" else low + dy
            ends[side].setdefault(nets[port], []).append((draw.snap(x + dx), edge))

    # Route buses on Metal3 with Metal2 risers
    half = sw.RISER / 2
    left_link = -LINK_OFFSET
    right_link = draw.snap(origins["P2"] + well_width + LINK_OFFSET)
    links = {"P": left_link, "Q": right_link}
    bus_y = {}
    for side, buses, sign, start in (("top", TOP_BUSES, 1, top), ("bottom", BOTTOM_BUSES, -1, bottom)):
        for index, net in enumerate(buses):
            y = draw.snap(start + sign * (BUS_OFFSET + index * BUS_PITCH))
            bus_y[(side, net)] = y
            xs = [x for x, _ in ends[side][net]]
            if net in links:
                xs.append(links[net])
            canvas.box("Metal3", min(xs) - 0.15, y - BUS_WIDTH / 2, max(xs) + 0.15, y + BUS_WIDTH / 2)
            for x, edge in ends[side][net]:
                canvas.box("Metal2", x - half, min(edge, y), x + half, max(edge, y))
                canvas.via(2, x, y, endcap="y")

    # Join the top and bottom buses of P and Q
    for net, x in links.items():
        low, high = bus_y[("bottom", net)], bus_y[("top", net)]
        canvas.box("Metal2", x - half, low, x + half, high)
        canvas.via(2, x, low)
        canvas.via(2, x, high)

    # Join tub rings on Metal3
    rails = {}
    for net, (x_local, y_local) in (("VOUT", (tub_geometry.iso_x, tub_geometry.iso_y)),
                                    ("VSS", (tub_geometry.vss_x, tub_geometry.vss_y))):
        y = y_local - tub_geometry.bbox[1]
        xs = [origins[key] + x_local - tub_geometry.bbox[0] for key in ("N1", "N2")]
        rails[net] = (xs[0] - 0.15, y, xs[1] + 0.15, y + 0.5)
        canvas.box("Metal3", *rails[net])

    # Label the ports
    if labels:
        for net in TOP_BUSES:
            y = bus_y[("top", net)]
            x = ends["top"][net][0][0]
            canvas.pin(net, "Metal3", (x - 0.15, y - BUS_WIDTH / 2, x + 0.15, y + BUS_WIDTH / 2))
        for net, box in rails.items():
            canvas.pin(net, "Metal3", (box[0], box[1], box[0] + 0.5, box[3]))
    return cell


def claims(switches=None):
    """A point inside each tub and n-well of the built cell, with the nets it carries."""
    nmos, pmos = switches or default_switches()
    placement = Placement(nmos, pmos)
    result = []
    for key, (kind, drain, gate, source, bulk) in SWITCHES.items():
        dx, dy = placement.shift(key)
        if kind == "n":
            x1, y1, x2, y2 = placement.tub.inner
            nodes = {"isosub": bulk, "NWell": "VOUT", "bn": "VSS"}
            result.append(("isolbox", (draw.snap((x1 + x2) / 2 + dx), draw.snap((y1 + y2) / 2 + dy)), nodes))
        else:
            x1, y1, x2, y2 = placement.well.well
            nodes = {"NWell": bulk, "bn": "VSS"}
            result.append(("nwell", (draw.snap((x1 + x2) / 2 + dx), draw.snap((y1 + y2) / 2 + dy)), nodes))
    return result


def netlist(switches=None, name="cts_pair", tub_name="tub"):
    """SPICE subcircuit of the switch pair, written from its parameters alone."""
    nmos, pmos = switches or default_switches()
    lines = [f".subckt {name} {' '.join(PORTS)}"]
    for key, (kind, drain, gate, source, bulk) in SWITCHES.items():
        if kind == "n":
            lines.append(f"X{key} {drain} {gate} {source} {source} {bulk} VOUT VSS {tub_name}")
        else:
            lines += sw.netlist_lines(pmos, drain, gate, source, source, bulk, key)
    lines.append(f".ends {name}")
    return "\n".join(lines) + "\n"


def library_cell(name, switches, tub_name, picture=False):
    """The library record of a switch pair cell whose tubs are the cell tub_name."""
    return LibraryCell(lambda layout: build(layout, name, switches),
                       lambda: netlist(switches, name, tub_name),
                       lambda: claims(switches),
                       PORTS, tubs=2, ring_net="VOUT", picture=picture)


def library_cells():
    """The pair at the pump's sizes and at every size of the switch size list."""
    cells = {"cts_pair": library_cell("cts_pair", default_switches(), "tub", picture=True)}
    for suffix, size in sw.SIZE_LIST.items():
        switches = (sw.Switch.listed("n", size), sw.Switch.listed("p", size))
        cells[f"cts_pair_{suffix}"] = library_cell(f"cts_pair_{suffix}", switches, f"tub_{suffix}")
    return cells

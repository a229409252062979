"""Ring oscillator block."""

# Five stacked stages in a ring on the nodes R1 to R5, as build_ring in
# irolatch/clock_study.py places them with the tied body option. Stages 1 to 4
# are stacked_inverter_tied cells, stage k taking A from R(k-1) and stage 1
# from R5. Stage 5 is the stacked NOR stop_nor, drawn here, which takes A
# from R4 and drives R5:
#   N1 Y-A-NSERIES, N2 NSERIES-A-VSS, NS Y-STOP-VSS
#   P1 Y-A-PSERIES, P2 PSERIES-A-PSTOP, PS PSTOP-STOP-VIN
# NMOS bodies are on VSS and PMOS wells on VIN, so no body is on STOP. With
# STOP at VIN the ring parks with R5 low and R1 and R3 high.
#
# The block is one row of the five cells side by side, their n-wells abutted
# into one n-well on VIN:
#   Metal2 links  Y of each stage to A of the next, at the inverter's pin height
#   Metal3 return R5 from the NOR's Y bridge back over the stages to stage 1's A
#   Metal2 rails  VSS below the row, VIN above the NOR with a stub down to each inverter
#   Metal3 ports  R1, R3 and STOP run down to the bottom edge
# Metal5 and TopMetal1 stay free for the MIM that sits over the clock generator.

from dataclasses import dataclass

from irolatch import draw, kit, sizes
from irolatch.cell import LibraryCell
from irolatch.primitives import stacked_inverter as si

PORTS = ("STOP", "R1", "R3", "VIN", "VSS")
NOR_PORTS = ("A", "STOP", "Y", "VIN", "VSS")
STAGE_CELL = "stacked_inverter_tied"
NOR_CELL = "stop_nor"
STAGES = 4              # inverter stages before the NOR

# NOR devices as (name, drain, gate, source), in the order of clock_study.stop_nor
NOR_DEVICES = (
    ("N1", "Y", "A", "NSERIES"),
    ("N2", "NSERIES", "A", "VSS"),
    ("NS", "Y", "STOP", "VSS"),
    ("P1", "Y", "A", "PSERIES"),
    ("P2", "PSERIES", "A", "PSTOP"),
    ("PS", "PSTOP", "STOP", "VIN"),
)

GATES = {name: gate for name, _, gate, _ in NOR_DEVICES}

# NOR rows from the tap outwards, as (device, net of the left strip, net of the
# right strip). This order keeps the A bars and the STOP gates of both rows in
# line, so that A and STOP each rise straight on Metal2, and only Y crosses A.
NMOS_ROW = (("N2", "VSS", "NSERIES"), ("N1", "NSERIES", "Y"), ("NS", "Y", "VSS"))
PMOS_ROW = (("P1", "Y", "PSERIES"), ("P2", "PSERIES", "PSTOP"), ("PS", "PSTOP", "VIN"))

# Block wiring, um
WIRE = 0.30             # Metal2 link, Metal3 bridge, return and port width
RAIL_WIDTH = 0.70       # Metal2 VSS and VIN rails of the block
RAIL_OVERLAP = 0.10     # rail reach into a cell's supply pin
PORT_LENGTH = 0.50      # Metal3 port pin at the bottom edge
GATE_PAD = 0.30         # narrowest poly pad of a single gate, for one contact
OUTPUT_INSET = 0.145    # Via1 centre inside the Activ edge on an output strip, as si.Row.output_v
VIA_ACROSS = kit.RULES["V1.a"] / 2 + 0.01   # Via1 pad half width across its endcap, as draw.Canvas.via
VIA_ALONG = kit.RULES["V1.a"] / 2 + 0.05    # and along it


@dataclass(frozen=True)
class StopNor:
    """Sizes of the NOR stage, um. The block accepts none, so they come from sizes.py."""

    nmos_w: float = sizes.RING_NMOS_W
    pmos_w: float = sizes.RING_PMOS_W
    stop_nmos_w: float = sizes.STOP_NMOS_W
    stop_pmos_w: float = sizes.STOP_PMOS_W
    length: float = sizes.RING_LENGTH

    def width(self, device):
        return {"N1": self.nmos_w, "N2": self.nmos_w, "NS": self.stop_nmos_w,
                "P1": self.pmos_w, "P2": self.pmos_w, "PS": self.stop_pmos_w}[device]


def ring_stage():
    """The inverter stage at the ring's sizes."""
    if sizes.RING_BODY != "tied":
        raise RuntimeError(f"the ring oscillator block draws the tied body option only,"
                           f" sizes.py asks for {sizes.RING_BODY}")
    return si.StackedInverter(sizes.RING_NMOS_W, sizes.RING_PMOS_W, sizes.RING_LENGTH, "tied")


# ---------------------------------------------------------------- NOR cell

class NorRow:
    """Devices, strips, joins and gate bars of one NOR row, in row coordinates as si.Row."""

    def __init__(self, nor, row):
        l = nor.length
        self.row = row
        self.l = l
        self.device_width = round(l + 0.68, 6)
        self.widths = {name: nor.width(name) for name, _, _ in row}
        self.x = {}
        x = si.TAP_WIDTH + si.TAP_TO_DEVICE
        for name, _, _ in row:
            self.x[name] = x
            x = round(x + self.device_width + si.DEVICE_GAP, 6)
        last = row[-1][0]
        self.right = round(self.x[last] + self.device_width, 6)
        self.tap_height = self.widths[row[0][0]]

        # Join neighbouring strips of one net on Metal1
        self.joins = []
        for (first, _, net), (second, left, _) in zip(row, row[1:]):
            if net != left:
                raise RuntimeError(f"NOR row: {first} ends on {net} but {second} starts on {left}")
            low, high = self.strip(first, "right")[0], self.strip(second, "left")[1]
            self.joins.append((net, low, high, min(self.widths[first], self.widths[second])))

        # Join neighbouring gates of one net with a poly bar
        self.bars = {}
        previous = None
        for name, _, _ in row:
            net, w = GATES[name], self.widths[name]
            left, right = round(self.x[name] + 0.34, 6), round(self.x[name] + 0.34 + l, 6)
            level = round(w + si.BAR_LEVEL, 6)
            if net in self.bars and net != previous:
                raise RuntimeError(f"NOR row: the {net} gates are not neighbours")
            if net in self.bars:
                x1, v1, _, v2 = self.bars[net]
                if abs(v1 - level) > 1e-9:
                    raise RuntimeError(f"NOR row: the {net} gates differ in width")
                self.bars[net] = (x1, v1, right, v2)
            else:
                self.bars[net] = (left, level, right, round(level + si.BAR_HEIGHT, 6))
            previous = net

        # Widen a single short gate's bar for its contact
        for net, (x1, v1, x2, v2) in self.bars.items():
            if x2 - x1 < GATE_PAD:
                middle = (x1 + x2) / 2
                self.bars[net] = (draw.snap(middle - GATE_PAD / 2), v1, draw.snap(middle + GATE_PAD / 2), v2)
        self.depth = max(bar[3] for bar in self.bars.values())

    def strip(self, name, side):
        """Metal1 strip of a device's left or right terminal, as (x1, x2)."""
        x = self.x[name]
        start = x + 0.07 if side == "left" else x + self.l + 0.45
        return (round(start, 6), round(start + si.STRIP, 6))

    def strip_x(self, name, side):
        x1, x2 = self.strip(name, side)
        return round((x1 + x2) / 2, 6)

    def gate_x(self, net):
        x1, _, x2, _ = self.bars[net]
        return draw.snap((x1 + x2) / 2)

    def bar_middle(self, net):
        _, v1, _, v2 = self.bars[net]
        return round((v1 + v2) / 2, 6)

    def join(self, net):
        for name, x1, x2, w in self.joins:
            if name == net:
                return (x1, x2, w)
        raise KeyError(net)

    def ends(self):
        """The outer strips of the row as (device, side, net)."""
        first, last = self.row[0], self.row[-1]
        return [(first[0], "left", first[1]), (last[0], "right", last[2])]


class NorGeometry:
    """Rows, wells and Y bridge of the NOR, in cell coordinates before the shift dx, dy."""

    def __init__(self, nor):
        self.nor = nor
        self.nmos = NorRow(nor, NMOS_ROW)
        self.pmos = NorRow(nor, PMOS_ROW)
        n, p = self.nmos, self.pmos

        # Place PMOS row mirrored above, as the tied stacked inverter does
        self.well_edge = round(n.depth + si.TIED_GAP, 6)
        self.pmos_y = round(self.well_edge + p.depth + si.WELL_BAR_MARGIN, 6)
        self.pmos_well = (-si.WELL_MARGIN, self.well_edge, round(p.right + si.WELL_MARGIN, 6),
                          round(self.pmos_y + si.WELL_MARGIN, 6))
        self.dx = -min(-kit.RULES["pSD.c1"], self.pmos_well[0])
        self.dy = -si.RAIL[0]
        self.width = round(max(self.pmos_well[2], n.right + si.WELL_MARGIN) + self.dx, 6)
        self.height = round(self.pmos_y - si.RAIL[0] + self.dy, 6)

        # Check that A and STOP rise straight from row to row
        for net in ("A", "STOP"):
            if n.gate_x(net) != p.gate_x(net):
                raise RuntimeError(f"NOR: the {net} gates of the two rows are not in line")

        # Place Y bridge halfway between the NMOS bars and the PMOS A bar
        self.n_output = (draw.snap(sum(n.join("Y")[:2]) / 2), round(n.join("Y")[2] / 2, 6))
        name, side, _ = next(end for end in p.ends() if end[2] == "Y")
        self.p_output = (p.strip_x(name, side), round(p.widths[name] - OUTPUT_INSET, 6))
        low = n.depth
        high = self.pmos_y - p.bars["A"][3]
        self.bridge_y = draw.snap((low + high) / 2)

    def well_point(self):
        x1, y1, x2, y2 = self.pmos_well
        return (draw.snap((x1 + x2) / 2 + self.dx), draw.snap((y1 + y2) / 2 + self.dy))


def draw_nor_row(rows, row, model, supply):
    """Draw one NOR row: devices, joins, gate bars, tap, supply rail and output pad."""
    layout = rows.canvas.layout
    pmos = model == kit.PMOS_MODEL
    half = si.PAD / 2

    # Place devices
    for name, _, _ in row.row:
        rows.place(draw.mos_cell(layout, model, row.widths[name], row.l, 1), row.x[name])

    # Join shared strips
    for _, x1, x2, w in row.joins:
        rows.box("Metal1", x1, 0.0, x2, w)

    # Draw gate bars with contacts and Via1
    for net, (x1, v1, x2, v2) in row.bars.items():
        rows.box("GatPoly", x1, v1, x2, v2)
        rows.contacts(x1, v1, x2, v2)
        rows.box("Metal1", x1, v1 + si.BAR_METAL, x2, v2 - si.BAR_METAL)
        rows.via(row.gate_x(net), row.bar_middle(net), endcap="x")

    # Run outer strips to the rail, or pad a signal strip for its Via1
    supply_x = []
    for name, side, net in row.ends():
        x = row.strip_x(name, side)
        w = row.widths[name]
        if net == supply:
            rows.box("Metal1", x - si.STRIP / 2, si.RAIL[1], x + si.STRIP / 2, 0.0)
            supply_x.append(x)
        else:
            # Keep the pad off the rail, which runs under the whole row
            rows.box("Metal1", x - half, 0.0, x + half, w)
            rows.via(x, round(w - OUTPUT_INSET, 6))

    # Draw the rail from the tap to the outer supply strip
    rows.box("Metal1", 0.0, si.RAIL[0], max(supply_x) + si.RAIL_HALF, si.RAIL[1])
    pin_x = row.strip_x(row.row[0][0], "left")
    rows.via(pin_x, (si.RAIL[0] + si.RAIL[1]) / 2, endcap="x")

    # Draw body tap on the rail
    h = row.tap_height
    rows.box("Activ", 0.0, 0.0, si.TAP_WIDTH, h)
    rows.contacts(0.0, 0.0, si.TAP_WIDTH, h)
    rows.box("Metal1", 0.0, si.RAIL[0], si.TAP_WIDTH, h)
    if pmos:
        margin = si.IMPLANT_MARGIN
        first = row.x[row.row[0][0]]
        rows.box("pSD", first - margin, -margin, row.right + margin, row.depth + margin)
    else:
        enclosure = kit.RULES["pSD.c1"]
        rows.box("pSD", -enclosure, -enclosure, si.TAP_IMPLANT, h + enclosure)
        rows.box("Substrate", 0.0, 0.0, si.TAP_WIDTH, h)
    return pin_x


def build_nor(layout, name, nor):
    """Create the NOR cell with its origin at the lower-left corner."""
    geometry = NorGeometry(nor)
    n, p = geometry.nmos, geometry.pmos
    cell = layout.create_cell(name)
    canvas = draw.Canvas(layout, cell, geometry.dx, geometry.dy)
    nrow = si.RowCanvas(canvas, 0.0, 1)
    prow = si.RowCanvas(canvas, geometry.pmos_y, -1)
    half = si.PAD / 2

    # Draw the two rows and the n-well
    vss_x = draw_nor_row(nrow, n, kit.NMOS_MODEL, "VSS")
    vin_x = draw_nor_row(prow, p, kit.PMOS_MODEL, "VIN")
    canvas.box("NWell", *geometry.pmos_well)

    # Run A and STOP straight between the rows on Metal2
    for net in ("A", "STOP"):
        x = n.gate_x(net)
        canvas.pin(net, "Metal2", (x - half, nrow.y(n.bar_middle(net)), x + half, prow.y(p.bar_middle(net))))

    # Cross A with the Y bridge on Metal3
    xn, vn = geometry.n_output
    xp, vp = geometry.p_output
    y = geometry.bridge_y
    nrow.via(xn, vn, endcap="x")
    canvas.box("Metal2", xn - half, nrow.y(vn), xn + half, y)
    canvas.via(2, xn, y, endcap="x")
    canvas.box("Metal2", xp - half, y, xp + half, prow.y(vp))
    canvas.via(2, xp, y, endcap="x")
    canvas.pin("Y", "Metal3", (xp - WIRE / 2, y - WIRE / 2, xn + WIRE / 2, y + WIRE / 2))

    # Label the supplies on their rails
    for port, rows, x in (("VSS", nrow, vss_x), ("VIN", prow, vin_x)):
        canvas.pin(port, "Metal2", (x - si.RAIL_HALF, rows.y(si.RAIL[0]), x + si.RAIL_HALF, rows.y(si.RAIL[1])))

    check_corner(cell, name, geometry.width, geometry.height)
    return cell


def nor_netlist(nor, name=NOR_CELL):
    """SPICE subcircuit of the NOR, written from its sizes alone."""
    lines = [f".subckt {name} {' '.join(NOR_PORTS)}"]
    for device, drain, gate, source in NOR_DEVICES:
        model, body = (kit.NMOS_MODEL, "VSS") if device.startswith("N") else (kit.PMOS_MODEL, "VIN")
        lines.append(f"X{device} {drain} {gate} {source} {body} {model}"
                     f" w={nor.width(device):g}u l={nor.length:g}u ng=1")
    lines.append(f".ends {name}")
    return "\n".join(lines) + "\n"


def nor_claims(nor):
    """A point inside the NOR's n-well, with its nets."""
    return [("nwell", NorGeometry(nor).well_point(), {"NWell": "VIN", "bn": "VSS"})]


def check_corner(cell, name, width, height):
    """Compare the drawn box with the planned one, since claims() plans without drawing."""
    box = cell.dbbox()
    drawn = (box.left, box.bottom, box.right, box.top)
    planned = (0.0, 0.0, width, height)
    if any(abs(a - b) > 1e-6 for a, b in zip(drawn, planned)):
        raise RuntimeError(f"{name}: drawn box ({drawn[0]:.3f}, {drawn[1]:.3f}; {drawn[2]:.3f}, {drawn[3]:.3f}) um"
                           f" is not the planned (0, 0; {width:.3f}, {height:.3f}) um")


# ---------------------------------------------------------------- block

class Plan:
    """Places of the five cells and the block's wires, in block coordinates."""

    def __init__(self):
        self.stage = ring_stage()
        self.nor = StopNor()
        stage = si.Geometry(self.stage)
        nor = NorGeometry(self.nor)
        self.stage_geometry, self.nor_geometry = stage, nor
        n, p = stage.nmos, stage.pmos

        # Size one inverter cell from its geometry
        self.stage_width = round(stage.pmos_well[2] + stage.dx, 6)
        self.stage_height = round(stage.pmos_y - si.RAIL[0] + stage.dy, 6)

        # Stack the rails below and above the tallest cell
        self.bottom = -RAIL_WIDTH + RAIL_OVERLAP
        top = max(self.stage_height, nor.height)
        self.vss_rail = (self.bottom, RAIL_OVERLAP)
        self.vin_rail = (round(top - RAIL_OVERLAP, 6), round(top - RAIL_OVERLAP + RAIL_WIDTH, 6))
        self.shift = -self.bottom

        # Place cells side by side from the left
        self.origins = [round(index * self.stage_width, 6) for index in range(STAGES)]
        self.nor_x = round(STAGES * self.stage_width, 6)
        self.width = round(self.nor_x + nor.width, 6)
        self.height = round(self.vin_rail[1] - self.bottom, 6)

        # Find stage pins in cell coordinates
        self.stage_a = round(n.gate_x + stage.dx, 6)
        self.stage_y = round(n.output_x + stage.dx, 6)
        self.stage_a_span = (round(n.bar_middle + stage.dy, 6), round(stage.pmos_y - p.bar_middle + stage.dy, 6))
        self.link_y = draw.snap(sum(self.stage_a_span) / 2)
        self.stage_vin = (round(p.supply_x - si.RAIL_HALF + stage.dx, 6),
                          round(p.supply_x + si.RAIL_HALF + stage.dx, 6),
                          round(stage.pmos_y - si.RAIL[1] + stage.dy, 6))

        # Find NOR pins in cell coordinates
        self.nor_a = round(nor.nmos.gate_x("A") + nor.dx, 6)
        self.nor_stop = round(nor.nmos.gate_x("STOP") + nor.dx, 6)
        self.nor_a_span = (round(nor.nmos.bar_middle("A") + nor.dy, 6),
                           round(nor.pmos_y - nor.pmos.bar_middle("A") + nor.dy, 6))
        self.nor_stop_span = (round(nor.nmos.bar_middle("STOP") + nor.dy, 6),
                              round(nor.pmos_y - nor.pmos.bar_middle("STOP") + nor.dy, 6))
        self.bridge = (round(nor.p_output[0] + nor.dx, 6), round(nor.bridge_y + nor.dy, 6))
        for name, (low, high) in (("A", self.nor_a_span), ("STOP", self.nor_stop_span)):
            if not low + WIRE / 2 <= self.link_y <= high - WIRE / 2:
                raise RuntimeError(f"the NOR's {name} strip misses the link height {self.link_y} um")

    def link(self, index):
        """Metal2 link from Y of stage index (from 0) to A of the next cell, as (x1, x2)."""
        start = self.origins[index] + self.stage_y - si.PAD / 2
        return (round(start, 6), round(self.target(index)[0] + VIA_ALONG, 6))

    def target(self, index):
        """A strip that the link after stage index reaches, as (x, low via, high via)."""
        if index + 1 < STAGES:
            return (round(self.origins[index + 1] + self.stage_a, 6), *self.stage_a_span)
        return (round(self.nor_x + self.nor_a, 6), *self.nor_a_span)

    def filler(self, index):
        """Metal2 that fills the notches between a link and the Via1 pads at the ends of its A strip.

        The pads stand out of the strip, so a link that ends on the strip
        leaves a notch under M2.b where it passes close to a pad."""
        x, low, high = self.target(index)
        half = WIRE / 2
        space = kit.RULES["M2.b"]
        bottom, top = self.link_y - half, self.link_y + half
        if bottom - (low + VIA_ACROSS) < space:
            bottom = low - VIA_ACROSS
        if (high - VIA_ACROSS) - top < space:
            top = high + VIA_ACROSS
        return (round(x - VIA_ALONG, 6), round(bottom, 6), round(x + VIA_ALONG, 6), round(top, 6))

    def port_x(self, index):
        """Drop point of a ring node's port on the link after stage index."""
        x1, x2 = self.link(index)
        return draw.snap((x1 + x2) / 2)

    def well_point(self):
        """A point inside the merged n-well, at stage 1's own well."""
        x, y = self.stage_geometry.well_point()
        return (draw.snap(x + self.origins[0]), draw.snap(y + self.shift))


def build(layout, name="ring_oscillator"):
    """Create the block with its origin at the lower-left corner."""
    plan = Plan()
    cell = layout.create_cell(name)
    canvas = draw.Canvas(layout, cell, 0.0, plan.shift)
    half = WIRE / 2

    # Place the four inverters and the NOR as subcells
    # Reuse a cell of the same name already in the layout, since a larger
    # block may place the stage elsewhere too and GDS keeps one cell per name.
    stage = layout.cell(STAGE_CELL) or si.build(layout, STAGE_CELL, plan.stage)
    nor = layout.cell(NOR_CELL) or build_nor(layout, NOR_CELL, plan.nor)
    for x in plan.origins:
        canvas.place(stage, x, 0.0)
    canvas.place(nor, plan.nor_x, 0.0)

    # Link each Y to the next A on Metal2
    y = plan.link_y
    for index in range(STAGES):
        x1, x2 = plan.link(index)
        canvas.box("Metal2", x1, y - half, x2, y + half)
        canvas.box("Metal2", *plan.filler(index))

    # Return R5 from the NOR's bridge to stage 1's A on Metal3
    xa = plan.origins[0] + plan.stage_a
    xb, yb = plan.nor_x + plan.bridge[0], plan.bridge[1]
    canvas.via(2, xa, y)
    canvas.box("Metal3", xa - half, y - half, xa + half, yb + half)
    canvas.box("Metal3", xa - half, yb - half, xb, yb + half)

    # Draw VSS rail under the row
    bottom, top = plan.vss_rail
    canvas.pin("VSS", "Metal2", (0.0, bottom, plan.width, top))

    # Draw VIN rail over the NOR and run a stub down to each inverter
    low, high = plan.vin_rail
    canvas.pin("VIN", "Metal2", (0.0, low, plan.width, high))
    x1, x2, pin_y = plan.stage_vin
    for x in plan.origins:
        canvas.box("Metal2", x + x1, pin_y, x + x2, low)

    # Drop R1, R3 and STOP to the bottom edge on Metal3
    drops = [("R1", plan.port_x(0)), ("R3", plan.port_x(2)), ("STOP", plan.nor_x + plan.nor_stop)]
    for port, x in drops:
        canvas.via(2, x, y)
        canvas.box("Metal3", x - half, bottom, x + half, y + half)
        canvas.pin(port, "Metal3", (x - half, bottom, x + half, bottom + PORT_LENGTH))

    check_corner(cell, name, plan.width, plan.height)
    return cell


def netlist(name="ring_oscillator"):
    """SPICE subcircuit of the block, with the stages as subcircuit calls."""
    ring_stage()
    nodes = [f"R{index}" for index in range(1, STAGES + 2)]
    lines = [f".subckt {name} {' '.join(PORTS)}"]
    for index in range(STAGES):
        lines.append(f"Xstage{index + 1} {nodes[index - 1]} {nodes[index]} VIN VSS {STAGE_CELL}")
    lines.append(f"Xstage{STAGES + 1} {nodes[STAGES - 1]} STOP {nodes[STAGES]} VIN VSS {NOR_CELL}")
    lines.append(f".ends {name}")
    return "\n".join(lines) + "\n"


def claims():
    """A point inside the block's one n-well, with its nets.

    The five cells abut, so their n-wells merge into one on VIN, and a claim
    bound to each instance would name the same region five times."""
    return [("nwell", Plan().well_point(), {"NWell": "VIN", "bn": "VSS"})]


def library_cells():
    """The NOR and the block at the pump's sizes."""
    nor = StopNor()
    return {
        NOR_CELL: LibraryCell(lambda layout: build_nor(layout, NOR_CELL, nor),
                              lambda: nor_netlist(nor, NOR_CELL),
                              lambda: nor_claims(nor),
                              NOR_PORTS, picture=True),
        "ring_oscillator": LibraryCell(lambda layout: build(layout, "ring_oscillator"),
                                       lambda: netlist("ring_oscillator"),
                                       claims, PORTS, picture=True),
    }

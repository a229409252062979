"""Phase generator block."""

# Eight single devices turn the bootstrap driver's boosted pair into the two
# phases A and B with equal delay. GN swings from 0 to about 2 VIN and GP from
# about -VIN to VIN, both in phase with the driver's IN.
#   path A   NA1 and PA1 invert GN and GP onto A1, NA2 and PA2 invert A1 onto A.
#   path B   NB1 and PB1 invert GN and GP onto B1, and the always-on
#            transmission gate NB2 and PB2 passes B1 to B, matching the
#            delay of the second inverter of path A.
# No primitive holds a single device, so the block draws all eight itself.
#
# The layout is two rows of one-finger devices in four columns, each column a
# NMOS under its PMOS, with Metal3 buses on three levels:
#
#   top buses      VIN, A1, A, B1, B        (PMOS sources, drains and tap)
#   PMOS row       tap, PA1, PA2, PB1, PB2  (one n-well on VIN, mirrored)
#   middle buses   GN, VIN, A1, VSS, GP     (every gate)
#   NMOS row       tap, NA1, NA2, NB1, NB2  (substrate on VSS)
#   bottom buses   VSS, A1, A, B1, B        (NMOS sources, drains and tap)
#
# Sources and drains leave away from the middle and gates leave towards it,
# as in the bootstrap cell, so the three risers of a short device never meet.
# Metal2 links right of the rows join the levels of a net.

from irolatch import draw, kit, sizes
from irolatch.cell import LibraryCell
from irolatch.primitives.bootstrap import (BUS_OFFSET, BUS_PITCH, BUS_WIDTH, DEVICE_GAP, FOOT, FOOT_VIA,
                                           GATE_CONTACT, GATE_METAL, GATE_POLY, GATE_VIA, LINK_OFFSET,
                                           LINK_PITCH, PAD, PIN_LENGTH, RISER, STRIP, TAP, TAP_HEIGHT,
                                           TAP_TO_DEVICE, WELL_MARGIN, activ_width, pitch)
from irolatch.primitives.stacked_inverter import RowCanvas

CELL = "phase_generator"
PORTS = ("GN", "GP", "A", "B", "VIN", "VSS")

# Device terminals as (kind, drain, gate, source, body), in netlist order.
# NA1, PA1, NB1 and PB1 take boosted gates, so their bodies sit on their sources (finding O5).
DEVICES = {
    "NA1": ("n", "A1", "GN", "VSS", "VSS"),
    "PA1": ("p", "A1", "GP", "VIN", "VIN"),
    "NA2": ("n", "A", "A1", "VSS", "VSS"),
    "PA2": ("p", "A", "A1", "VIN", "VIN"),
    "NB1": ("n", "B1", "GN", "VSS", "VSS"),
    "PB1": ("p", "B1", "GP", "VIN", "VIN"),
    "NB2": ("n", "B1", "VIN", "B", "VSS"),
    "PB2": ("p", "B1", "VSS", "B", "VIN"),
}

# Columns from left to right as (NMOS, PMOS, boosted gates)
COLUMNS = (("NA1", "PA1", True), ("NA2", "PA2", False), ("NB1", "PB1", True), ("NB2", "PB2", False))

# Bus order on each level, from the row outwards, and upwards in the middle
BOTTOM_BUSES = ("VSS", "A1", "A", "B1", "B")
MIDDLE_BUSES = ("GN", "VIN", "A1", "VSS", "GP")
TOP_BUSES = ("VIN", "A1", "A", "B1", "B")
LEVELS = {"bottom": BOTTOM_BUSES, "middle": MIDDLE_BUSES, "top": TOP_BUSES}

# Port pins by level
PIN_LEVELS = {"GN": "middle", "GP": "middle", "A": "bottom", "B": "bottom", "VIN": "top", "VSS": "bottom"}

# Keep NMOS gate risers on the lower middle buses and PMOS gate risers on the
# upper ones, so that the two risers of a column never share a span. Column
# NA2 and PA2 is the exception, since both gates are on A1.
NMOS_GATE_BUSES = ("GN", "VIN", "A1")
PMOS_GATE_BUSES = ("A1", "VSS", "GP")


def length(boosted):
    """Channel length of a device, um."""
    return kit.MOS_MIN_L if boosted else sizes.LOGIC_LENGTH


# Device widths by name, um
WIDTHS = {
    "NA1": sizes.PHASE_FIRST_NMOS_W, "PA1": sizes.PHASE_FIRST_PMOS_W,
    "NA2": sizes.PHASE_SECOND_NMOS_W, "PA2": sizes.PHASE_SECOND_PMOS_W,
    "NB1": sizes.PHASE_FIRST_NMOS_W, "PB1": sizes.PHASE_FIRST_PMOS_W,
    "NB2": sizes.PHASE_PASS_NMOS_W, "PB2": sizes.PHASE_PASS_PMOS_W,
}


def widest(kind):
    """Widest device of one kind, um, which sets the row's height."""
    return max(w for name, w in WIDTHS.items() if DEVICES[name][0] == kind)


def gate_x(x0, l):
    """Centre of the gate of a device whose Activ starts at x0, on the grid."""
    return draw.snap(x0 + 0.34 + l / 2)


class Plan:
    """Every position of the block, in plan coordinates before the origin shift.

    x runs along the rows with the tap Activ from x = 0. The NMOS Activ runs
    from y = 0 to the NMOS width. The PMOS row is mirrored with its Activ top
    at pmos_origin, so its row coordinate v runs downwards from there."""

    def __init__(self):
        nmos_width, pmos_width = widest("n"), widest("p")
        self.n_tap = max(nmos_width, TAP_HEIGHT)
        self.p_tap = max(pmos_width, TAP_HEIGHT)

        # Place columns
        self.devices = {}       # name: (kind, x of the Activ, w, l)
        x = TAP + TAP_TO_DEVICE
        for nmos, pmos, boosted in COLUMNS:
            l = length(boosted)
            self.devices[nmos] = ("n", x, WIDTHS[nmos], l)
            self.devices[pmos] = ("p", x, WIDTHS[pmos], l)
            self.right = draw.snap(x + activ_width(l))
            x = draw.snap(self.right + DEVICE_GAP)

        # Stack middle buses above the NMOS gate pads, then the PMOS row
        nmos_top = nmos_width + GATE_VIA + 0.145
        self.bus_y = {}
        for index, net in enumerate(MIDDLE_BUSES):
            self.bus_y[("middle", net)] = draw.snap(nmos_top + BUS_OFFSET + index * BUS_PITCH)
        pmos_bottom = draw.snap(self.bus_y[("middle", MIDDLE_BUSES[-1])] + BUS_OFFSET + GATE_VIA + 0.145)
        self.pmos_origin = draw.snap(pmos_bottom + pmos_width)

        # Stack outer buses beyond the strip feet
        top_foot = draw.snap(self.pmos_origin - FOOT)
        for index, net in enumerate(BOTTOM_BUSES):
            self.bus_y[("bottom", net)] = draw.snap(FOOT - BUS_OFFSET - index * BUS_PITCH)
        for index, net in enumerate(TOP_BUSES):
            self.bus_y[("top", net)] = draw.snap(top_foot + BUS_OFFSET + index * BUS_PITCH)

        # Wrap PMOS row and its tap in one n-well
        self.well = (-WELL_MARGIN, draw.snap(self.pmos_origin - self.p_tap - WELL_MARGIN),
                     draw.snap(self.right + WELL_MARGIN), draw.snap(self.pmos_origin + WELL_MARGIN))

        # Collect terminals by level as (x, net, y of the Via1)
        self.terminals = {"bottom": [], "middle": [], "top": []}
        for name, (kind, x0, w, l) in self.devices.items():
            _, drain, gate, source, _ = DEVICES[name]
            level = "bottom" if kind == "n" else "top"
            self.terminals[level].append((draw.snap(x0 + 0.07 + STRIP / 2), source, self.row_y(kind, FOOT_VIA)))
            self.terminals[level].append((draw.snap(x0 + pitch(l) + 0.07 + STRIP / 2), drain,
                                          self.row_y(kind, FOOT_VIA)))
            self.terminals["middle"].append((gate_x(x0, l), gate, self.row_y(kind, w + GATE_VIA)))
        tap_x = draw.snap(TAP / 2)
        self.terminals["bottom"].append((tap_x, "VSS", FOOT_VIA))
        self.terminals["top"].append((tap_x, "VIN", self.row_y("p", FOOT_VIA)))
        self.check_gate_buses()

        # Link the levels of every net on more than one level
        levels = {}
        for level, nets in LEVELS.items():
            for net in nets:
                levels.setdefault(net, []).append(level)
        linked = [net for net in dict.fromkeys(BOTTOM_BUSES + MIDDLE_BUSES + TOP_BUSES) if len(levels[net]) > 1]
        first = draw.snap(self.well[2] + LINK_OFFSET)
        self.links = {net: draw.snap(first + index * LINK_PITCH) for index, net in enumerate(linked)}
        self.link_levels = {net: levels[net] for net in linked}

        # Span buses over their ends
        ends = {}
        for level, terminals in self.terminals.items():
            for x, net, _ in terminals:
                ends.setdefault((level, net), []).append(x)
        for net, x in self.links.items():
            for level in self.link_levels[net]:
                ends[(level, net)].append(x)
        self.spans = {}
        for key, xs in ends.items():
            low, high = min(xs) - 0.15, max(xs) + 0.15
            if high - low < PIN_LENGTH + 0.3:
                high = low + PIN_LENGTH + 0.3
            self.spans[key] = (draw.snap(low), draw.snap(high))
        missing = [key for key in self.bus_y if key not in self.spans]
        if missing:
            raise RuntimeError(f"{CELL}: buses with no terminal {missing}")

        # Find the cell box and the origin shift
        left = min([self.well[0], -kit.RULES["pSD.c1"]] + [low for low, _ in self.spans.values()])
        right = max([self.well[2]] + [high for _, high in self.spans.values()])
        bottom = self.bus_y[("bottom", BOTTOM_BUSES[-1])] - BUS_WIDTH / 2
        top = self.bus_y[("top", TOP_BUSES[-1])] + BUS_WIDTH / 2
        self.box = (left, bottom, right, top)
        self.shift = (draw.snap(-left), draw.snap(-bottom))

    def row_y(self, kind, v):
        """The plan y of row coordinate v in the NMOS or PMOS row."""
        return draw.snap(v if kind == "n" else self.pmos_origin - v)

    def check_gate_buses(self):
        """Refuse a gate riser that would cross the other row's riser in its column."""
        for name, (kind, _, _, _) in self.devices.items():
            gate = DEVICES[name][2]
            allowed = NMOS_GATE_BUSES if kind == "n" else PMOS_GATE_BUSES
            if gate not in allowed:
                raise RuntimeError(f"{CELL}: gate of {name} on {gate}, which no {kind}MOS gate riser may reach")

    def to_cell(self, x, y):
        """A plan point in the cell's coordinates."""
        return (draw.snap(x + self.shift[0]), draw.snap(y + self.shift[1]))


def draw_device(rows, kind, x0, w, l):
    """Place one device with its gate pad towards the middle and its strip feet outwards."""
    model = kit.NMOS_MODEL if kind == "n" else kit.PMOS_MODEL
    rows.place(draw.mos_cell(rows.canvas.layout, model, w, l, 1), x0)

    # Draw gate pad beyond the Activ
    gate_left = draw.snap(x0 + 0.34)
    gate_right = draw.snap(gate_left + l)
    xg = gate_x(x0, l)
    rows.box("GatPoly", gate_left, w, gate_right, w + GATE_POLY + 0.30)
    rows.box("GatPoly", min(xg - 0.15, gate_left), w + GATE_POLY, max(xg + 0.15, gate_right), w + GATE_POLY + 0.30)
    rows.box("Cont", xg - 0.08, w + GATE_CONTACT, xg + 0.08, w + GATE_CONTACT + 0.16)
    rows.box("Metal1", xg - PAD / 2, w + GATE_METAL, xg + PAD / 2, w + GATE_VIA + 0.145)
    rows.via(xg, w + GATE_VIA)

    # Draw strip feet with their Via1
    for strip in (0.07, pitch(l) + 0.07):
        x = draw.snap(x0 + strip)
        rows.box("Metal1", x, FOOT_VIA, x + STRIP, 0.0)
        rows.via(x + STRIP / 2, FOOT_VIA)


def draw_tap(rows, kind, height):
    """Draw the body tap of one row at x = 0, with its Metal1 foot and Via1."""
    rows.box("Activ", 0.0, 0.0, TAP, height)
    rows.contacts(0.0, 0.0, TAP, height)
    rows.box("Metal1", 0.0, FOOT, TAP, height)
    rows.via(draw.snap(TAP / 2), FOOT_VIA)
    if kind == "n":
        enclosure = kit.RULES["pSD.c1"]
        rows.box("pSD", -enclosure, -enclosure, TAP + enclosure, height + enclosure)
        rows.box("Substrate", 0.0, 0.0, TAP, height)


def draw_rows(canvas, plan):
    """Draw both rows, their taps, the PMOS implant and the n-well."""
    rows = {"n": RowCanvas(canvas, 0.0, 1), "p": RowCanvas(canvas, plan.pmos_origin, -1)}
    for name, (kind, x0, w, l) in plan.devices.items():
        draw_device(rows[kind], kind, x0, w, l)
    draw_tap(rows["n"], "n", plan.n_tap)
    draw_tap(rows["p"], "p", plan.p_tap)

    # Cover the PMOS row with one pSD, since the PCells' own implants leave 0.14 um slots between columns
    enclosure = kit.RULES["pSD.c"]
    first = min(x0 for kind, x0, _, _ in plan.devices.values() if kind == "p")
    rows["p"].box("pSD", first - enclosure, -0.30, plan.right + enclosure, widest("p") + 0.30)
    canvas.box("NWell", *plan.well)


def draw_routing(canvas, plan):
    """Draw risers, buses and links, and label the ports."""
    half = RISER / 2

    # Draw buses
    for (level, net), (low, high) in plan.spans.items():
        y = plan.bus_y[(level, net)]
        canvas.box("Metal3", low, y - BUS_WIDTH / 2, high, y + BUS_WIDTH / 2)

    # Run risers from the terminals to their buses
    for level, terminals in plan.terminals.items():
        for x, net, y in terminals:
            bus = plan.bus_y[(level, net)]
            canvas.box("Metal2", x - half, min(y, bus), x + half, max(y, bus))
            canvas.via(2, x, bus)

    # Join the levels of each linked net
    for net, x in plan.links.items():
        ys = [plan.bus_y[(level, net)] for level in plan.link_levels[net]]
        canvas.box("Metal2", x - half, min(ys), x + half, max(ys))
        for y in ys:
            canvas.via(2, x, y)

    # Label ports at the left ends of their buses
    for net in PORTS:
        level = PIN_LEVELS[net]
        low, _ = plan.spans[(level, net)]
        y = plan.bus_y[(level, net)]
        canvas.pin(net, "Metal3", (low, y - BUS_WIDTH / 2, low + PIN_LENGTH, y + BUS_WIDTH / 2))


def build(layout, name=CELL):
    """Create the block cell with its origin at the lower-left corner."""
    plan = Plan()
    cell = layout.create_cell(name)
    canvas = draw.Canvas(layout, cell, *plan.shift)
    draw_rows(canvas, plan)
    draw_routing(canvas, plan)

    # Check the origin, since claims() derives the same corner without drawing
    box = cell.dbbox()
    if abs(box.left) > 1e-6 or abs(box.bottom) > 1e-6:
        raise RuntimeError(f"{name}: lower-left corner at ({box.left:.3f}, {box.bottom:.3f}) um, not at the origin")
    return cell


def netlist(name=CELL):
    """SPICE subcircuit of the block, one kit device line for each transistor."""
    lines = [f".subckt {name} {' '.join(PORTS)}"]
    boosted = {device: flag for nmos, pmos, flag in COLUMNS for device in (nmos, pmos)}
    for device, (kind, drain, gate, source, body) in DEVICES.items():
        model = kit.NMOS_MODEL if kind == "n" else kit.PMOS_MODEL
        l = length(boosted[device])
        lines.append(f"X{device} {drain} {gate} {source} {body} {model} w={WIDTHS[device]:g}u l={l:g}u ng=1")
    lines.append(f".ends {name}")
    return "\n".join(lines) + "\n"


def claims():
    """A point inside the block's one n-well, with its nets. The block has no tub."""
    plan = Plan()
    x1, y1, x2, y2 = plan.well
    return [("nwell", plan.to_cell((x1 + x2) / 2, (y1 + y2) / 2), {"NWell": "VIN", "bn": "VSS"})]


def library_cells():
    """The block at the pump's sizes."""
    return {CELL: LibraryCell(lambda layout: build(layout, CELL), lambda: netlist(CELL), claims, PORTS,
                              picture=True)}

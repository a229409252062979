"""Buffers block."""

# Two chains turn the phase generator's outputs A and B into the clocks CLK
# and CLKB, and a small buffer hangs CLKOUT on the ring node R1:
#   chain a    A -> CELLB_A -> NA_B -> CELL_A -> NA_IN, bootstrap_final with
#              IN = NA_IN, INB = NA_B, OUT = GN_A, OUTB = GP_A, and the final
#              pair NMOS CLK-GN_A-VSS and PMOS CLK-GP_A-VIN
#   chain b    the same from B to CLKB, with nets NB_B, NB_IN, GN_B, GP_B
#   CLKOUT     R1 -> CLKOUT1 -> CLKOUTB -> CLKOUT2 -> CLKOUT
# GN rises above VIN and GP falls below VSS, so both final devices have their
# bodies on their sources (design review, finding O5).
#
# Each chain is the bootstrap cell with a row above it, and chain b is a copy
# of chain a moved right, so both phases see the same wiring:
#
#   row        VIN rail (Metal3)
#              CELLB, CELL, ptap, NMOS, PMOS and ntap in their n-well
#              VSS rail (Metal3)
#   bootstrap  top buses INB, OUT, OUTB (Metal3), reached by Metal4 drops
#              and Metal2 risers from the row
#
# The CLKOUT buffer sits on the same rails to the right of chain b.

from irolatch import draw, junctions, kit, sizes
from irolatch.cell import LibraryCell
from irolatch.primitives import bootstrap
from irolatch.primitives import stacked_inverter as si

NAME = "buffers"
PORTS = ("A", "B", "R1", "CLK", "CLKB", "CLKOUT", "VIN", "VSS")
BOOTSTRAP_CELL = "bootstrap_final"

# Nets of each chain as input, INB, IN, OUT, OUTB, clock
CHAINS = {
    "A": ("A", "NA_B", "NA_IN", "GN_A", "GP_A", "CLK"),
    "B": ("B", "NB_B", "NB_IN", "GN_B", "GP_B", "CLKB"),
}

# CLKOUT buffer sizes from the clock study's build_ring, um
CLKOUT_NMOS_W = 0.3
CLKOUT_PMOS_W = 0.6

# Final pair
FINAL_LENGTH = kit.MOS_MIN_L

# Row above the bootstrap cell, um
ROW_GAP = 1.06          # bootstrap cell top to the row's origin
INVERTER_GAP = 0.80     # inverter cell to inverter cell, n-well to n-well
CHAIN_GAP = 2.00        # bootstrap cell to the next chain's bootstrap cell
RAIL_WIDTH = 0.40       # Metal3 VSS and VIN rails
RAIL_LOW = -0.10        # VSS rail bottom below the row's origin
WIRE = 0.30             # Metal3 signal wire
DROP = 0.30             # Metal4 drop to a bootstrap bus
SIGNAL_PITCH = 0.55     # NA_B wire to NA_IN wire
STACK_PAD = 0.40        # middle pad of a via stack, square, for the metal area rules
VIA_CLEAR = 0.45        # new via on a bus to the bus's own vias, centre to centre
BUS_END = 0.30          # new via centre to a bus end
PIN_WIDTH = 0.30        # Metal3 pin stubs
STRIP_VIA = 0.145       # Via2 centre to the end of its Metal2 pad along a strip

# Final pair in the row, um, every Activ from DEVICE_LEVEL above the row's origin
DEVICE_LEVEL = 1.00
TAP = 0.30              # tap Activ width
TAP_TO_DEVICE = 0.42    # tap Activ to device Activ
DEVICE_TO_WELL = 0.60   # NMOS Activ to the PMOS n-well (NW.d)
WELL_MARGIN = 0.40      # n-well beyond the PMOS Activ and the ntap
WELL_TO_TAP = 0.30      # inverter n-well to the ptap's pSD (NW.f)
OUT_CLEAR = 0.75        # left end of the OUT top bus to the NMOS Activ
STRIP = 0.16            # source and drain Metal1 strip of the PCell
JOIN = 0.30             # Metal1 bar that joins a strip to its tap or the drains
JOIN_LEVEL = 0.30       # join bar top above the taller device's Activ
OVERLAP = 0.20          # join bars reach this far down into the Activ
PIN_LENGTH = 1.00       # CLK pin stub

# Gate pad below the Activ, mirrored from the bootstrap cell's pad above it
GATE_POLY = bootstrap.GATE_POLY
GATE_CONTACT = bootstrap.GATE_CONTACT
GATE_VIA = bootstrap.GATE_VIA
GATE_METAL = bootstrap.GATE_METAL
PAD = bootstrap.PAD


# ---------------------------------------------------------------- subcells

def cellb_inverter():
    """Inverter that gives the bootstrap cell's INB."""
    return si.StackedInverter(sizes.CELL_INB_NMOS_W, sizes.CELL_INB_PMOS_W, sizes.LOGIC_LENGTH, "tied")


def cell_inverter():
    """Inverter that gives the bootstrap cell's IN."""
    return si.StackedInverter(sizes.CELL_IN_NMOS_W, sizes.CELL_IN_PMOS_W, sizes.LOGIC_LENGTH, "tied")


def clkout_inverter():
    """Each stage of the CLKOUT buffer."""
    return si.StackedInverter(CLKOUT_NMOS_W, CLKOUT_PMOS_W, sizes.RING_LENGTH, "tied")


def final_bootstrap():
    """The last-stage bootstrap cell, as the library's bootstrap_final."""
    return bootstrap.Bootstrap(sizes.FINAL_CAP_W, sizes.FINAL_CAP_L, sizes.FINAL_BOOT_W, sizes.FINAL_BOOT_W,
                               sizes.FINAL_BOOT_LENGTH)


def library_inverters():
    """The stacked inverter library's cells by name, with their parameters."""
    cells = {}
    for body in si.BODIES:
        cells[f"stacked_inverter_{body}"] = si.default_inverter(body)
    for body in si.BODIES:
        for suffix, (nmos_w, pmos_w, length) in si.SIZE_LIST.items():
            cells[f"stacked_inverter_{body}_{suffix}"] = si.StackedInverter(nmos_w, pmos_w, length, body)
    return cells


def size_word(value):
    return f"{value:g}".replace(".", "p")


def inverter_name(params):
    """The library's name of a stage of these sizes, or a name that says them."""
    for name, known in library_inverters().items():
        if known == params:
            return name
    return (f"stacked_inverter_{params.body}_n{size_word(params.nmos_w)}_p{size_word(params.pmos_w)}"
            f"_l{size_word(params.length)}")


def own_inverters():
    """Stages of this block that the stacked inverter library has no cell for, by name."""
    library = library_inverters()
    own = {}
    for params in (cellb_inverter(), cell_inverter(), clkout_inverter()):
        name = inverter_name(params)
        if name not in library:
            own[name] = params
    return own


def inverter_size(params):
    """Width and height of a built stage cell, um."""
    geometry = si.Geometry(params)
    return (round(geometry.pmos_well[2] + geometry.dx, 6), round(geometry.pmos_y - si.RAIL[0] + geometry.dy, 6))


class InverterPins:
    """Metal2 strips and supply pins of a built stage cell, in cell coordinates."""

    def __init__(self, params):
        geometry = si.Geometry(params)
        n, p = geometry.nmos, geometry.pmos
        dx, dy = geometry.dx, geometry.dy
        self.width, self.height = inverter_size(params)
        self.a_x = round(n.gate_x + dx, 6)
        self.y_x = round(n.output_x + dx, 6)
        self.supply_x = round(n.supply_x + dx, 6)
        # A runs between the gate bars, Y between the output pads
        self.a_range = (round(n.bar_middle + dy, 6), round(geometry.pmos_y - p.bar_middle + dy, 6))
        self.y_range = (round(n.output_v + dy, 6), round(geometry.pmos_y - p.output_v + dy, 6))
        self.vin_y = round(self.height + (si.RAIL[0] - si.RAIL[1]) / 2, 6)
        self.vss_y = round(dy + (si.RAIL[0] + si.RAIL[1]) / 2, 6)


# ---------------------------------------------------------------- plan

class Plan:
    """Positions of the block, in cell coordinates with chain a's bootstrap cell at the origin."""

    def __init__(self):
        self.cellb = cellb_inverter()
        self.cell = cell_inverter()
        self.clkout = clkout_inverter()
        self.final = final_bootstrap()
        self.boot = bootstrap.Plan(self.final)
        boot = self.boot
        box = boot.box
        self.boot_size = (round(box[2] - box[0], 6), round(box[3] - box[1], 6))
        self.pitch = draw.snap(self.boot_size[0] + CHAIN_GAP)
        self.chains = {"A": 0.0, "B": self.pitch}

        # Place the row above the bootstrap cell
        self.row = draw.snap(self.boot_size[1] + ROW_GAP)
        self.pins = {name: InverterPins(params) for name, params in
                     (("cellb", self.cellb), ("cell", self.cell), ("clkout", self.clkout))}
        cellb, cell, clkout = self.pins["cellb"], self.pins["cell"], self.pins["clkout"]
        self.cellb_x = 0.0
        self.cell_x = draw.snap(cellb.width + INVERTER_GAP)
        top = max(pins.height for pins in self.pins.values())
        self.vin_y = draw.snap(self.row + top + (si.RAIL[0] - si.RAIL[1]) / 2)
        self.vss_y = draw.snap(self.row + RAIL_LOW + RAIL_WIDTH / 2)

        # Run NA_B at the middle of CELLB's Y and CELL's A, and NA_IN above it
        low = max(cellb.y_range[0], cell.a_range[0])
        high = min(cellb.y_range[1], cell.a_range[1])
        self.inb_y = draw.snap(self.row + (low + high) / 2)
        self.in_y = draw.snap(self.inb_y + SIGNAL_PITCH)
        for name, span, y in (("CELLB output", cellb.y_range, self.inb_y), ("CELL input", cell.a_range, self.inb_y),
                              ("CELL output", cell.y_range, self.in_y)):
            if not self.row + span[0] + STRIP_VIA <= y <= self.row + span[1] - STRIP_VIA:
                raise RuntimeError(f"{NAME}: the {name} strip misses its Via2 at y = {y:.3f} um")

        # Find bus positions in the bootstrap cell
        self.bus = {}
        self.bus_vias = {}
        for key, y in boot.bus_y.items():
            low, high = boot.spans[key]
            self.bus[key] = (round(y + boot.shift[1], 6), round(low + boot.shift[0], 6),
                             round(high + boot.shift[0], 6))
        for side, terminals in (("bottom", boot.bottom), ("top", boot.top)):
            for x, net, _, _ in terminals:
                self.bus_vias.setdefault((side, net), []).append(round(x + boot.shift[0], 6))
        for net, x in boot.links.items():
            for side in ("top", "bottom"):
                self.bus_vias[(side, net)].append(round(x + boot.shift[0], 6))
        for net, x in boot.stack_x.items():
            self.bus_vias.setdefault(("bottom", net), []).append(round(x + boot.shift[0], 6))
        self.in_stack_x = round(boot.stack_x["IN"] + boot.shift[0], 6)

        # Place final pair right of CELL, its NMOS gate on the OUT top bus. Keep
        # each device to one finger, as the clock study's netlist writes it
        for label, width in (("FINAL_NMOS_W", sizes.FINAL_NMOS_W), ("FINAL_PMOS_W", sizes.FINAL_PMOS_W)):
            if width > si.MAX_WIDTH:
                raise RuntimeError(f"{NAME}: {label} = {width} um needs more than one finger, which is not drawn")
        activ = bootstrap.activ_width(FINAL_LENGTH)
        self.activ = activ
        self.nmos_x = draw.snap(self.bus[("top", "OUT")][1] + OUT_CLEAR)
        self.ptap_x = draw.snap(self.nmos_x - TAP_TO_DEVICE - TAP)
        self.pmos_x = draw.snap(self.nmos_x + activ + DEVICE_TO_WELL + WELL_MARGIN)
        self.ntap_x = draw.snap(self.pmos_x + activ + TAP_TO_DEVICE)
        level = self.row + DEVICE_LEVEL
        self.device_y = draw.snap(level)
        self.well = (draw.snap(self.pmos_x - WELL_MARGIN), draw.snap(level - WELL_MARGIN),
                     draw.snap(self.ntap_x + TAP + WELL_MARGIN),
                     draw.snap(level + sizes.FINAL_PMOS_W + WELL_MARGIN))
        if self.ptap_x - kit.RULES["pSD.c1"] < self.cell_x + cell.width + WELL_TO_TAP:
            raise RuntimeError(f"{NAME}: the NMOS tap at x = {self.ptap_x:.3f} um runs into CELL's n-well")
        self.gate_n = draw.snap(self.nmos_x + 0.34 + FINAL_LENGTH / 2)
        self.gate_p = draw.snap(self.pmos_x + 0.34 + FINAL_LENGTH / 2)
        self.join_y = draw.snap(level + max(sizes.FINAL_NMOS_W, sizes.FINAL_PMOS_W) + JOIN_LEVEL - JOIN / 2)

        # Choose the drops and risers to the bootstrap buses
        vss_vias = sorted(self.bus_vias[("bottom", "VSS")])
        vin_vias = sorted(self.bus_vias[("bottom", "VIN")])
        self.vss_drop = draw.snap((vss_vias[0] + vss_vias[1]) / 2)
        self.vin_drop = draw.snap((vin_vias[-2] + vin_vias[-1]) / 2)
        cellb = self.pins["cellb"]
        span = (self.cellb_x + cellb.y_x, self.cell_x + cell.a_x)
        self.inb_drop = self.free_drop(draw.snap((self.in_stack_x + self.cell_x + cell.a_x) / 2), ("top", "INB"),
                                       (self.in_stack_x, self.vss_drop, self.vin_drop), span)
        for x, key in ((self.vss_drop, ("bottom", "VSS")), (self.vin_drop, ("bottom", "VIN")),
                       (self.inb_drop, ("top", "INB")), (self.gate_n, ("top", "OUT")),
                       (self.gate_p, ("top", "OUTB"))):
            self.check_bus(x, key)

        # Place the CLKOUT buffer right of chain b
        self.clkout1_x = draw.snap(self.pitch + self.boot_size[0] + CHAIN_GAP)
        self.clkout2_x = draw.snap(self.clkout1_x + clkout.width + INVERTER_GAP)
        self.clkout_y = draw.snap(self.row + (clkout.a_range[0] + clkout.a_range[1]) / 2)
        for name, span in (("CLKOUT input", clkout.a_range), ("CLKOUT output", clkout.y_range)):
            if not self.row + span[0] + STRIP_VIA <= self.clkout_y <= self.row + span[1] - STRIP_VIA:
                raise RuntimeError(f"{NAME}: the {name} strip misses its Via2 at y = {self.clkout_y:.3f} um")
        self.right = round(self.clkout2_x + clkout.width, 6)

    def free_drop(self, wanted, key, others, span):
        """The via place on a bus nearest wanted, clear of the bus's own vias and of other Metal4 drops,
        inside span where it can, since the wire that the drop lands on runs over span."""
        _, low, high = self.bus[key]
        vias = self.bus_vias.get(key, [])
        gap = draw.snap(WIRE + 2 * 0.01 + kit.RULES["M4.e"] + kit.GRID)
        candidates = [wanted, low + BUS_END, high - BUS_END] + [via + sign * VIA_CLEAR for via in vias for sign in (-1, 1)] \
            + [other + sign * gap for other in others for sign in (-1, 1)]
        fits = [draw.snap(x) for x in candidates
                if low + BUS_END - 1e-9 <= x <= high - BUS_END + 1e-9
                and all(abs(draw.snap(x) - via) >= VIA_CLEAR - 1e-9 for via in vias)
                and all(abs(draw.snap(x) - other) >= gap - 1e-9 for other in others)]
        if not fits:
            raise RuntimeError(f"{NAME}: no free place on the {key[0]} {key[1]} bus for a drop")
        return min(fits, key=lambda x: (not span[0] <= x <= span[1], abs(x - wanted), x))

    def check_bus(self, x, key):
        """Refuse a new via off a bus or too near one of its own vias."""
        _, low, high = self.bus[key]
        if not low + BUS_END <= x <= high - BUS_END:
            raise RuntimeError(f"{NAME}: x = {x:.3f} um lies off the {key[0]} {key[1]} bus ({low:.3f} to {high:.3f} um)")
        near = [via for via in self.bus_vias.get(key, []) if abs(via - x) < VIA_CLEAR]
        if near:
            raise RuntimeError(f"{NAME}: x = {x:.3f} um lies within {VIA_CLEAR} um of a via of the {key[1]} bus")

    def well_point(self, chain):
        x1, y1, x2, y2 = self.well
        return (draw.snap((x1 + x2) / 2 + self.chains[chain]), draw.snap((y1 + y2) / 2))


# ---------------------------------------------------------------- drawing

def via_stack(canvas, x, y, low, high, endcap="x"):
    """Draw vias from Metal low to Metal high at one point, with square middle pads."""
    half = STACK_PAD / 2
    for number in range(low, high):
        canvas.via(number, x, y, endcap)
        if number > low:
            canvas.box(f"Metal{number}", x - half, y - half, x + half, y + half)


def draw_gate(canvas, x0, y0, l):
    """Draw the gate pad below a device whose Activ starts at x0, y0, with its Via1."""
    gate_left = draw.snap(x0 + 0.34)
    gate_right = draw.snap(gate_left + l)
    xg = draw.snap(x0 + 0.34 + l / 2)
    canvas.box("GatPoly", gate_left, y0, gate_right, y0 - GATE_POLY - 0.30)
    canvas.box("GatPoly", min(xg - 0.15, gate_left), y0 - GATE_POLY, max(xg + 0.15, gate_right),
               y0 - GATE_POLY - 0.30)
    canvas.box("Cont", xg - 0.08, y0 - GATE_CONTACT, xg + 0.08, y0 - GATE_CONTACT - 0.16)
    canvas.box("Metal1", xg - PAD / 2, y0 - GATE_METAL, xg + PAD / 2, y0 - GATE_VIA - 0.145)
    canvas.via(1, xg, y0 - GATE_VIA)
    return xg


def draw_tap(canvas, x0, y0, height, plus):
    """Draw one body tap Activ with its contacts."""
    box = (x0, y0, x0 + TAP, y0 + height)
    canvas.box("Activ", *box)
    canvas.contacts(box)
    if plus:
        canvas.box("pSD", *bootstrap.grow(box, kit.RULES["pSD.c1"]))
        canvas.box("Substrate", *box)


def draw_final_pair(canvas, plan, chain):
    """Draw the final NMOS and PMOS of one chain with their taps, gates and joins."""
    layout = canvas.layout
    clock = CHAINS[chain][5]
    y0 = plan.device_y
    l = FINAL_LENGTH
    pitch = bootstrap.pitch(l)
    nmos_w, pmos_w = sizes.FINAL_NMOS_W, sizes.FINAL_PMOS_W

    # Place devices and taps
    canvas.place(draw.mos_cell(layout, kit.NMOS_MODEL, nmos_w, l, 1), plan.nmos_x, y0)
    canvas.place(draw.mos_cell(layout, kit.PMOS_MODEL, pmos_w, l, 1), plan.pmos_x, y0)
    draw_tap(canvas, plan.ptap_x, y0, nmos_w, plus=True)
    draw_tap(canvas, plan.ntap_x, y0, pmos_w, plus=False)
    canvas.box("NWell", *plan.well)

    # Draw gate pads below the Activ
    draw_gate(canvas, plan.nmos_x, y0, l)
    draw_gate(canvas, plan.pmos_x, y0, l)

    # Join NMOS source (left strip) to the ptap and run the tap down to VSS
    top = draw.snap(y0 + nmos_w + JOIN_LEVEL)
    source = draw.snap(plan.nmos_x + 0.07)
    canvas.box("Metal1", plan.ptap_x, top - JOIN, source + STRIP, top)
    canvas.box("Metal1", source, y0 + nmos_w - OVERLAP, source + STRIP, top)
    tap_x = draw.snap(plan.ptap_x + TAP / 2)
    canvas.box("Metal1", plan.ptap_x, plan.vss_y - 0.15, plan.ptap_x + TAP, top)
    via_stack(canvas, tap_x, plan.vss_y, 1, 3)

    # Join NMOS drain (right strip) and PMOS drain (left strip) into the clock
    join = plan.join_y
    nmos_drain = draw.snap(plan.nmos_x + pitch + 0.07)
    pmos_drain = draw.snap(plan.pmos_x + 0.07)
    canvas.box("Metal1", nmos_drain, y0 + nmos_w - OVERLAP, nmos_drain + STRIP, join + JOIN / 2)
    canvas.box("Metal1", pmos_drain, y0 + pmos_w - OVERLAP, pmos_drain + STRIP, join + JOIN / 2)
    canvas.box("Metal1", nmos_drain, join - JOIN / 2, pmos_drain + STRIP, join + JOIN / 2)
    clock_x = draw.snap((nmos_drain + pmos_drain + STRIP) / 2)
    via_stack(canvas, clock_x, join, 1, 3)
    half = PIN_WIDTH / 2
    canvas.pin(clock, "Metal3", (draw.snap(clock_x - PIN_LENGTH / 2), join - half,
                                 draw.snap(clock_x + PIN_LENGTH / 2), join + half))

    # Join PMOS source (right strip) to the ntap and run the tap up to VIN
    pmos_source = draw.snap(plan.pmos_x + pitch + 0.07)
    canvas.box("Metal1", pmos_source, y0 + pmos_w - OVERLAP, pmos_source + STRIP, join + JOIN / 2)
    canvas.box("Metal1", pmos_source, join - JOIN / 2, plan.ntap_x + TAP, join + JOIN / 2)
    canvas.box("Metal1", plan.ntap_x, y0, plan.ntap_x + TAP, plan.vin_y + 0.15)
    via_stack(canvas, draw.snap(plan.ntap_x + TAP / 2), plan.vin_y, 1, 3)

    # Run gate risers down to the OUT and OUTB top buses
    half = PAD / 2
    for x, net in ((plan.gate_n, "OUT"), (plan.gate_p, "OUTB")):
        bus_y = plan.bus[("top", net)][0]
        canvas.box("Metal2", x - half, bus_y, x + half, y0 - GATE_VIA)
        canvas.via(2, x, bus_y, endcap="x")


def draw_inverter_supplies(canvas, plan, pins, x):
    """Join one stage cell at x to the VSS and VIN rails."""
    supply = round(x + pins.supply_x, 6)
    row = plan.row
    canvas.via(2, supply, round(row + pins.vss_y, 6), endcap="x")
    half = si.RAIL_HALF
    canvas.box("Metal2", supply - half, round(row + pins.vin_y, 6), supply + half, plan.vin_y + 0.15)
    canvas.via(2, supply, plan.vin_y, endcap="x")


def wire(canvas, x1, x2, y, layer="Metal3", width=WIRE):
    """Draw a horizontal wire between two via centres."""
    reach = 0.145
    canvas.box(layer, min(x1, x2) - reach, y - width / 2, max(x1, x2) + reach, y + width / 2)


def draw_chain(canvas, plan, chain, subcells):
    """Draw one chain with its own canvas offset, so chain b is a copy of chain a."""
    source = CHAINS[chain][0]
    row = plan.row
    cellb, cell = plan.pins["cellb"], plan.pins["cell"]

    # Place bootstrap cell and the two inverters
    canvas.place(subcells["boot"], 0.0, 0.0)
    canvas.place(subcells["cellb"], plan.cellb_x, row)
    canvas.place(subcells["cell"], plan.cell_x, row)
    for pins, x in ((cellb, plan.cellb_x), (cell, plan.cell_x)):
        draw_inverter_supplies(canvas, plan, pins, x)

    # Run input to CELLB's A and label it. Every Via2 on a stage's strip runs
    # along the strip, since a pad across it leaves notches under M2.b beside
    # the strip's own Via1 pads.
    a_x = round(plan.cellb_x + cellb.a_x, 6)
    canvas.via(2, a_x, plan.inb_y, endcap="y")
    half = PIN_WIDTH / 2
    canvas.pin(source, "Metal3", (plan.cellb_x, plan.inb_y - half, a_x + 0.145, plan.inb_y + half))

    # Run INB from CELLB's Y to CELL's A and down to the INB top bus
    y_x = round(plan.cellb_x + cellb.y_x, 6)
    cell_a = round(plan.cell_x + cell.a_x, 6)
    canvas.via(2, y_x, plan.inb_y, endcap="y")
    canvas.via(2, cell_a, plan.inb_y, endcap="y")
    wire(canvas, min(y_x, plan.inb_drop), max(cell_a, plan.inb_drop), plan.inb_y)
    drop(canvas, plan.inb_drop, plan.bus[("top", "INB")][0], plan.inb_y)

    # Run IN from CELL's Y down to the IN bus, over the bootstrap cell's own IN stack
    cell_y = round(plan.cell_x + cell.y_x, 6)
    canvas.via(2, cell_y, plan.in_y, endcap="y")
    wire(canvas, plan.in_stack_x, cell_y, plan.in_y)
    drop(canvas, plan.in_stack_x, plan.bus[("bottom", "IN")][0], plan.in_y, bottom_via=False)

    # Join the bootstrap cell's VSS and VIN buses to the rails
    drop(canvas, plan.vss_drop, plan.bus[("bottom", "VSS")][0], plan.vss_y)
    drop(canvas, plan.vin_drop, plan.bus[("bottom", "VIN")][0], plan.vin_y)

    draw_final_pair(canvas, plan, chain)


def drop(canvas, x, low, high, bottom_via=True):
    """Draw a Metal4 drop from a Metal3 bus at low to a Metal3 wire at high, with their Via3."""
    half = DROP / 2
    canvas.box("Metal4", x - half, low, x + half, high)
    if bottom_via:
        canvas.via(3, x, low, endcap="x")
    canvas.via(3, x, high, endcap="x")


def draw_clkout(canvas, plan, cell):
    """Place the CLKOUT buffer, wire R1 to CLKOUTB to CLKOUT and label R1 and CLKOUT."""
    pins = plan.pins["clkout"]
    y = plan.clkout_y
    first, second = plan.clkout1_x, plan.clkout2_x
    half = PIN_WIDTH / 2
    for x in (first, second):
        canvas.place(cell, x, plan.row)
        draw_inverter_supplies(canvas, plan, pins, x)
        canvas.via(2, round(x + pins.a_x, 6), y, endcap="y")
        canvas.via(2, round(x + pins.y_x, 6), y, endcap="y")
    canvas.pin("R1", "Metal3", (first, y - half, round(first + pins.a_x + 0.145, 6), y + half))
    wire(canvas, round(first + pins.y_x, 6), round(second + pins.a_x, 6), y)
    canvas.pin("CLKOUT", "Metal3", (round(second + pins.y_x - 0.145, 6), y - half, plan.right, y + half))


def build(layout, name=NAME):
    """Create the block with its origin at the lower-left corner."""
    plan = Plan()
    cell = layout.create_cell(name)

    # Build subcells once, under their library names
    subcells = {"boot": bootstrap.build(layout, BOOTSTRAP_CELL, plan.final)}
    built = {}
    for key, params in (("cellb", plan.cellb), ("cell", plan.cell), ("clkout", plan.clkout)):
        inverter = inverter_name(params)
        if inverter not in built:
            built[inverter] = si.build(layout, inverter, params)
        subcells[key] = built[inverter]

    # Draw both chains as copies
    for chain, x in plan.chains.items():
        draw_chain(draw.Canvas(layout, cell, x, 0.0), plan, chain, subcells)
    canvas = draw.Canvas(layout, cell)
    draw_clkout(canvas, plan, subcells["clkout"])

    # Draw rails across the block and label them
    for net, y in (("VSS", plan.vss_y), ("VIN", plan.vin_y)):
        half = RAIL_WIDTH / 2
        canvas.box("Metal3", 0.0, y - half, plan.right, y + half)
        canvas.pin(net, "Metal3", (0.0, y - half, 1.0, y + half))

    # Check the origin, since claims() derives the same corner without drawing
    box = cell.dbbox()
    if abs(box.left) > 1e-6 or abs(box.bottom) > 1e-6:
        raise RuntimeError(f"{name}: lower-left corner at ({box.left:.3f}, {box.bottom:.3f}) um, not at the origin")
    return cell


# ---------------------------------------------------------------- netlist and claims

def instances():
    """Every subcell instance as (instance, cell, parameters, origin, ports in the cell's order)."""
    plan = Plan()
    result = []
    for chain, x in plan.chains.items():
        source, inb, net_in, out, outb, _ = CHAINS[chain]
        result += [
            (f"XCELLB_{chain}", inverter_name(plan.cellb), plan.cellb, (x + plan.cellb_x, plan.row),
             (source, inb, "VIN", "VSS")),
            (f"XCELL_{chain}", inverter_name(plan.cell), plan.cell, (x + plan.cell_x, plan.row),
             (inb, net_in, "VIN", "VSS")),
            (f"XBOOTSTRAP_{chain}", BOOTSTRAP_CELL, plan.final, (x, 0.0),
             (net_in, inb, out, outb, "VIN", "VSS")),
        ]
    clkout = inverter_name(plan.clkout)
    result += [
        ("XCLKOUT1", clkout, plan.clkout, (plan.clkout1_x, plan.row), ("R1", "CLKOUTB", "VIN", "VSS")),
        ("XCLKOUT2", clkout, plan.clkout, (plan.clkout2_x, plan.row), ("CLKOUTB", "CLKOUT", "VIN", "VSS")),
    ]
    return result


def device(name, drain, gate, source, body, model, width):
    return f"{name} {drain} {gate} {source} {body} {model} w={width:g}u l={FINAL_LENGTH:g}u ng=1"


def netlist(name=NAME):
    """SPICE subcircuit of the block, written from the sizes alone."""
    lines = [f".subckt {name} {' '.join(PORTS)}"]
    for instance, cell, _, _, ports in instances():
        lines.append(f"{instance} {' '.join(ports)} {cell}")
    for chain, (_, _, _, out, outb, clock) in CHAINS.items():
        lines.append(device(f"XDRIVER_N_{chain}", clock, out, "VSS", "VSS", kit.NMOS_MODEL, sizes.FINAL_NMOS_W))
        lines.append(device(f"XDRIVER_P_{chain}", clock, outb, "VIN", "VIN", kit.PMOS_MODEL, sizes.FINAL_PMOS_W))
    lines.append(f".ends {name}")
    return "\n".join(lines) + "\n"


def claims():
    """A point inside every tub and n-well of the block, the subcells' own included, with their nets."""
    plan = Plan()
    result = []
    for instance, cell, params, (x, y), ports in instances():
        if cell == BOOTSTRAP_CELL:
            own, names = bootstrap.claims(params), bootstrap.PORTS
        else:
            own, names = si.claims(params), params.ports
        moved = [(kind, (draw.snap(point[0] + x), draw.snap(point[1] + y)), nodes) for kind, point, nodes in own]
        result += [(claim.kind, claim.point, claim.nodes)
                   for claim in junctions.bind(moved, instance, dict(zip(names, ports)))]
    for chain in CHAINS:
        result.append(("nwell", plan.well_point(chain), {"NWell": "VIN", "bn": "VSS"}))
    return result


def library_cells():
    """The block at the pump's sizes, and the stages that the stacked inverter library lacks."""
    cells = {NAME: LibraryCell(lambda layout: build(layout, NAME), lambda: netlist(NAME), claims, PORTS,
                               tubs=2, ring_net="VIN", picture=True)}
    for name, params in own_inverters().items():
        cells[name] = si.library_cell(name, params)
    return cells

"""Clock generator block."""

# The ring, the bootstrap driver with its input pair, the phase generator and
# the buffers, wired as in the clock-path study (doc/clock_study.rst).
#   ring_oscillator   R1 feeds the CLKOUT buffer, R3 the driver's input pair
#   input pair        two stacked inverters from R3 give the driver's INB and IN
#   bootstrap         the driver cell, OUT and OUTB onto the phase generator
#   phase_generator   GN and GP in, phases A and B out
#   buffers           A to CLK, B to CLKB, R1 to CLKOUT
#
# The floor plan is two rows, with the buffers block at the bottom because
# its inputs and rails lie along its top edge:
#
#   upper row   phase generator, driver bootstrap, ring with the input pair above it
#   channel     VSS trunk (Metal3), then the A, B and R1 track (Metal3)
#   lower row   buffers, their VIN rail along the top edge
#
# The phase generator and the driver bootstrap are mirrored, so that the
# driver's OUT and OUTB buses end next to the GN and GP buses. The phase
# generator sits between the buffers' A and B inputs where the A wire and the
# B wire come out equally long, one running left and one right. Vertical
# wires are on Metal4 and horizontal ones on Metal3. The top cell draws
# nothing above Metal4, so Metal5 and TopMetal1 stay free for the MIM array
# over the block. Only the bootstrap cells' own capacitors use them.

import klayout.db as db

from irolatch import draw, junctions, kit, sizes
from irolatch.blocks import buffers, phase_generator, ring_oscillator
from irolatch.cell import LibraryCell, block_netlist
from irolatch.primitives import bootstrap
from irolatch.primitives import stacked_inverter as si

NAME = "clockgen"
PORTS = ("VIN", "STOP", "CLK", "CLKB", "CLKOUT", "VSS")
DRIVER_CELL = "bootstrap"
RING_CELL = "ring_oscillator"
PHASE_CELL = phase_generator.CELL
BUFFERS_CELL = buffers.NAME

# Block wiring, um
WIRE = 0.30             # Metal3 signal wire and Metal4 drop
TRUNK = 0.40            # Metal3 VSS trunk
SPACE = 0.25            # Metal3 wire to a via pad, above M3.b
TRACK_SPACE = 1.00      # signal track to the VSS trunk, wide so that A and B see little of the trunk
CHANNEL_CLEAR = 0.60    # buffers' VIN rail to the signal track
ROW_CLEAR = 0.30        # VSS trunk to the upper row's lowest bus
PHASE_GAP = 2.00        # phase generator to driver bootstrap, room for two straps and a jog
STRAP_INSET = 0.50      # strap in the phase gap to the cell beside it
RING_GAP = 2.50         # driver bootstrap (its tub side) to the ring, for NBL.d
INPUT_GAP = 1.00        # ring's VIN rail to the input pair's row
INVERTER_GAP = buffers.INVERTER_GAP
SIGNAL_PITCH = buffers.SIGNAL_PITCH
STACK_PAD = buffers.STACK_PAD
STRIP_VIA = buffers.STRIP_VIA
VIA_CLEAR = buffers.VIA_CLEAR
BUS_END = buffers.BUS_END
REACH = 0.145           # via pad half length along its endcap
STRAP_PITCH = 2.00      # column VIN strap to column VSS strap
EXTENSION = 0.60        # bus extension beyond the end of a subcell's bus
METAL4_SPACE = kit.RULES["M4.e"]      # every Metal4 wire here is 0.3 um wide, so M4.e holds, not M4.b


def input_stage(index):
    """Stage index of the driver's input pair as stacked inverter parameters."""
    scale = sizes.INPUT_TAPER ** index
    return si.StackedInverter(round(sizes.INPUT_NMOS_W * scale, 3), round(sizes.INPUT_PMOS_W * scale, 3),
                              sizes.LOGIC_LENGTH, "tied")


def stage_name(params):
    """Library name of a tied stacked inverter of these sizes."""
    text = f"stacked_inverter_tied_n{params.nmos_w:g}_p{params.pmos_w:g}_l{params.length:g}"
    return text.replace(".", "p")


def driver_bootstrap():
    """The driver cell at the pump's sizes, as the library's bootstrap."""
    return bootstrap.Bootstrap()


def instances():
    """Subcircuit calls of the block as (instance, cell, ports)."""
    first, second = input_stage(0), input_stage(1)
    return [
        ("XRING", "ring_oscillator", ("STOP", "R1", "R3", "VIN", "VSS")),
        ("XINPUT1", stage_name(first), ("R3", "DRIVE_INB", "VIN", "VSS")),
        ("XINPUT2", stage_name(second), ("DRIVE_INB", "DRIVE_IN", "VIN", "VSS")),
        ("XDRIVER", DRIVER_CELL, ("DRIVE_IN", "DRIVE_INB", "GN", "GP", "VIN", "VSS")),
        ("XPHASE", "phase_generator", ("GN", "GP", "A", "B", "VIN", "VSS")),
        ("XBUFFERS", "buffers", ("A", "B", "R1", "CLK", "CLKB", "CLKOUT", "VIN", "VSS")),
    ]


def netlist(name=NAME):
    """SPICE subcircuit of the block, with every part as a call of its library cell."""
    return block_netlist(name, PORTS, instances())


# ---------------------------------------------------------------- parts

class Part:
    """One placed subcell: its size, lower-left corner in the block and mirror across x."""

    def __init__(self, width, height, x, y, mirror=False):
        self.width, self.height = width, height
        self.x, self.y = draw.snap(x), draw.snap(y)
        self.mirror = mirror

    def point(self, x, y):
        """A point of the subcell in block coordinates."""
        if self.mirror:
            return (round(self.x + self.width - x, 6), round(self.y + y, 6))
        return (round(self.x + x, 6), round(self.y + y, 6))

    def box(self, box):
        (x1, y1), (x2, y2) = self.point(box[0], box[1]), self.point(box[2], box[3])
        return (min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2))

    def origin(self):
        """Placement vector of the subcell's origin, as Canvas.place takes it."""
        return (round(self.x + self.width, 6) if self.mirror else self.x, self.y)

    @property
    def right(self):
        return round(self.x + self.width, 6)

    @property
    def top(self):
        return round(self.y + self.height, 6)


def free_point(low, high, vias, side, avoid=(), gap=0.0):
    """The via centre on a bus from low to high nearest one end, clear of the bus's own vias
    and at least gap from every x in avoid."""
    candidates = [low + BUS_END] + [via + VIA_CLEAR for via in vias] + [via - VIA_CLEAR for via in vias] \
        + [x + gap for x in avoid] + [x - gap for x in avoid] + [high - BUS_END]
    fits = [draw.snap(x) for x in candidates
            if low + BUS_END - 1e-9 <= x <= high - BUS_END + 1e-9
            and all(abs(x - via) >= VIA_CLEAR - 1e-9 for via in vias)
            and all(abs(draw.snap(x) - other) >= gap - 1e-9 for other in avoid)]
    if not fits:
        raise RuntimeError(f"{NAME}: no free via place on the bus from {low:.3f} to {high:.3f} um")
    return min(fits) if side == "low" else max(fits)


# ---------------------------------------------------------------- plan

class Plan:
    """Places of the subcells and every wire of the block, in block coordinates.

    Every pin and bus position comes from the generators' own plans, and
    build() compares the ports with the labels of the built subcells."""

    def __init__(self):
        self.buffers = buffers.Plan()
        self.driver = driver_bootstrap()
        self.boot = bootstrap.Plan(self.driver)
        self.phase = phase_generator.Plan()
        self.ring = ring_oscillator.Plan()
        self.stages = (input_stage(0), input_stage(1))
        self.stage_pins = tuple(buffers.InverterPins(params) for params in self.stages)
        self.metal4 = []        # vertical Metal4 wires as (net, x, y1, y2)
        self.place_lower_row()
        self.place_upper_row()
        self.route_phases()
        self.route_driver()
        self.route_column()
        self.route_supplies()
        self.check_metal4()

    # -------------------------------------------------------- rows

    def place_lower_row(self):
        """Place the buffers at the origin and the channel above them."""
        plan = self.buffers
        top = round(plan.vin_y + buffers.RAIL_WIDTH / 2, 6)
        self.buffer_part = Part(plan.right, top, 0.0, 0.0)
        self.buffer_vin_y = plan.vin_y
        self.buffer_vss_y = plan.vss_y
        self.track_y = draw.snap(top + CHANNEL_CLEAR + WIRE / 2)
        self.trunk_y = draw.snap(self.track_y + WIRE / 2 + TRACK_SPACE + TRUNK / 2)
        self.row_y = draw.snap(self.trunk_y + TRUNK / 2 + ROW_CLEAR)

        # Find A, B and R1 inputs on their pins, halfway to the stage's own Via2
        cellb = plan.pins["cellb"]
        self.input_x = {chain: draw.snap(offset + plan.cellb_x + cellb.a_x / 2)
                        for chain, offset in plan.chains.items()}
        self.buffer_input_y = plan.inb_y
        clkout = plan.pins["clkout"]
        self.r1_x = draw.snap(plan.clkout1_x + clkout.a_x / 2)
        self.r1_y = plan.clkout_y

    def phase_bus(self, level, net):
        """Bus of the phase generator as (y, low, high, vias) in cell coordinates."""
        plan = self.phase
        y = plan.to_cell(0.0, plan.bus_y[(level, net)])[1]
        low, high = (plan.to_cell(x, 0.0)[0] for x in plan.spans[(level, net)])
        vias = [plan.to_cell(x, 0.0)[0] for x, name, _ in plan.terminals[level] if name == net]
        vias += [plan.to_cell(x, 0.0)[0] for name, x in plan.links.items()
                 if name == net and level in plan.link_levels[name]]
        return y, low, high, vias

    def boot_bus(self, side, net):
        """Bus of the driver bootstrap as (y, low, high, vias) in cell coordinates."""
        plan = self.boot
        sx, sy = plan.shift
        y = round(plan.bus_y[(side, net)] + sy, 6)
        low, high = (round(x + sx, 6) for x in plan.spans[(side, net)])
        terminals = plan.bottom if side == "bottom" else plan.top
        vias = [round(x + sx, 6) for x, name, _, _ in terminals if name == net]
        vias += [round(x + sx, 6) for name, x in plan.links.items() if name == net]
        if side == "bottom":
            vias += [round(x + sx, 6) for name, x in plan.stack_x.items() if name == net]
        return y, low, high, vias

    def place_upper_row(self):
        """Place phase generator, driver bootstrap, ring and input pair."""
        phase, boot = self.phase, self.boot
        phase_size = (round(phase.box[2] - phase.box[0], 6), round(phase.box[3] - phase.box[1], 6))
        boot_size = (round(boot.box[2] - boot.box[0], 6), round(boot.box[3] - boot.box[1], 6))

        # Take A's tap at the right end of its bus and B's at the left end of
        # its own, since the mirror then puts A's drop left of B's and the two
        # wires run apart without crossing.
        self.a_bus = self.phase_bus("bottom", "A")
        self.b_bus = self.phase_bus("bottom", "B")
        ya, la, ha, va = self.a_bus
        yb, lb, hb, vb = self.b_bus
        tap_a = free_point(la, ha, va, "high")
        tap_b = free_point(lb, hb, vb, "low")

        # Raise phase generator where the driver, level with it, would reach below the row
        gp_y = self.phase_bus("middle", "GP")[0]
        outb_y = self.boot_bus("bottom", "OUTB")[0]
        phase_y = draw.snap(max(self.row_y, self.row_y + outb_y - gp_y))

        # Place phase generator where the A and B wires come out equally long.
        # Mirrored, a tap at cell x lies at left + width - x.
        width = phase_size[0]
        xa, xb = self.input_x["A"], self.input_x["B"]
        left = draw.snap((xa + xb + yb - ya - 2 * width + tap_a + tap_b) / 2)
        self.phase_part = Part(phase_size[0], phase_size[1], left, phase_y, mirror=True)
        self.tap_a = self.phase_part.point(tap_a, ya)
        self.tap_b = self.phase_part.point(tap_b, yb)
        if not (xa < self.tap_a[0] and self.tap_a[0] + WIRE + METAL4_SPACE <= self.tap_b[0] and self.tap_b[0] < xb):
            raise RuntimeError(f"{NAME}: the phase taps at x = {self.tap_a[0]:.3f} and {self.tap_b[0]:.3f} um"
                               f" do not lie between the buffers' inputs in order")

        # Place driver mirrored right of it, its OUTB bus level with GP
        x = self.phase_part.right + PHASE_GAP
        self.boot_part = Part(boot_size[0], boot_size[1], x, phase_y + gp_y - outb_y, mirror=True)
        if self.boot_part.y < self.row_y - 1e-6:
            raise RuntimeError(f"{NAME}: the driver bootstrap reaches into the channel")

        # Place ring right of the driver, and the input pair above the ring
        # with input 1's A strip straight above the ring's R3 port
        ring = self.ring
        self.ring_part = Part(ring.width, ring.height, self.boot_part.right + RING_GAP, self.row_y)
        # Raise the input pair where its wires into the driver would cross the driver's bottom buses
        first, second = self.stage_pins
        middle = (max(first.y_range[0], second.a_range[0]) + min(first.y_range[1], second.a_range[1])) / 2
        buses = max(self.boot_part.y + self.boot_bus("bottom", net)[0] for net in bootstrap.BOTTOM_BUSES)
        floor = buses + bootstrap.BUS_WIDTH / 2 + SPACE + WIRE / 2
        self.column_y = draw.snap(max(self.ring_part.top + INPUT_GAP, floor - middle + kit.GRID))
        r3 = self.ring_part.point(ring.port_x(2), 0.0)[0]
        x1 = draw.snap(r3 - first.a_x)
        x2 = draw.snap(x1 - second.width - INVERTER_GAP)
        self.input_parts = (Part(first.width, first.height, x1, self.column_y),
                            Part(second.width, second.height, x2, self.column_y))
        if x2 < self.ring_part.x:
            raise RuntimeError(f"{NAME}: input 2 at x = {x2:.3f} um overhangs the ring")

    # -------------------------------------------------------- wires

    def add_metal4(self, net, x, y1, y2):
        self.metal4.append((net, x, min(y1, y2), max(y1, y2)))

    def route_phases(self):
        """Run A and B from the phase taps to the buffers' inputs, and R1 from the ring."""
        self.phase_wires = {}
        for net, tap in (("A", self.tap_a), ("B", self.tap_b)):
            target = self.input_x[net]
            self.phase_wires[net] = (tap, target)
            self.add_metal4(net, tap[0], tap[1], self.track_y)
            self.add_metal4(net, target, self.track_y, self.buffer_input_y)
        ring = self.ring
        self.r1_port = self.ring_part.point(ring.port_x(0), ring_oscillator.PORT_LENGTH / 2)
        self.add_metal4("R1", self.r1_port[0], self.r1_port[1], self.track_y)
        self.add_metal4("R1", self.r1_x, self.track_y, self.r1_y)

    def wire_length(self, net):
        """Length of the A or B wire along its centre line, um."""
        (x, y), target = self.phase_wires[net]
        return round((y - self.track_y) + abs(x - target) + (self.track_y - self.buffer_input_y), 6)

    def route_driver(self):
        """Join OUT to GN, OUTB to GP, and plan the input pair's wires into the driver."""
        boot, phase = self.boot_part, self.phase_part

        # Find the strap places in the phase gap
        self.phase_vss_x = draw.snap(phase.right + STRAP_INSET)
        self.gap_vin_x = draw.snap(boot.x - STRAP_INSET)
        self.jog_x = draw.snap((self.phase_vss_x + self.gap_vin_x) / 2)

        # Join OUTB to GP straight, and OUT to GN through a Metal2 jog
        gn_y, gn_low, _, _ = self.phase_bus("middle", "GN")
        gp_y, gp_low, _, _ = self.phase_bus("middle", "GP")
        out_y, _, out_high, _ = self.boot_bus("bottom", "OUT")
        outb_y, _, outb_high, _ = self.boot_bus("bottom", "OUTB")
        self.gn = (phase.point(gn_low, gn_y), boot.point(out_high, out_y))
        self.gp = (phase.point(gp_low, gp_y), boot.point(outb_high, outb_y))
        if abs(self.gp[0][1] - self.gp[1][1]) > 1e-6:
            raise RuntimeError(f"{NAME}: OUTB and GP are not level")

        # Find the driver's IN stack and a free place on its INB top bus
        sx = self.boot.shift[0]
        in_y = self.boot_bus("bottom", "IN")[0]
        self.in_drop = boot.point(round(self.boot.stack_x["IN"] + sx, 6), in_y)
        # Take the INB drop nearest the bus's low end and clear of the IN drop,
        # which a larger capacitor moves along the cell
        inb_y, low, high, vias = self.boot_bus("top", "INB")
        in_x = round(self.boot.stack_x["IN"] + sx, 6)
        clear = draw.snap(WIRE + 2 * 0.01 + METAL4_SPACE + kit.GRID)
        self.inb_drop = boot.point(free_point(low, high, vias, "low", avoid=(in_x,), gap=clear), inb_y)

        # Run the input pair's wires at the height where both strips take a Via2
        first, second = self.stage_pins
        y0 = self.column_y
        low = max(first.y_range[0], second.a_range[0]) + STRIP_VIA
        high = min(first.y_range[1], second.a_range[1]) - STRIP_VIA
        self.inb_wire_y = draw.snap(y0 + (low + high) / 2)
        self.in_wire_y = draw.snap(self.inb_wire_y + SIGNAL_PITCH)
        self.r3_stack_y = draw.snap(min(y0 + first.a_range[1] - STRIP_VIA,
                                        self.inb_wire_y - WIRE / 2 - SPACE - STACK_PAD / 2))
        top_buses = min(boot.y + self.boot_bus("top", net)[0] for net in bootstrap.TOP_BUSES)
        if self.in_wire_y + WIRE / 2 + SPACE > top_buses - bootstrap.BUS_WIDTH / 2:
            raise RuntimeError(f"{NAME}: the IN wire at y = {self.in_wire_y:.3f} um runs into the driver's top buses")
        for name, span, y in (("input 1 output", first.y_range, self.inb_wire_y),
                              ("input 2 input", second.a_range, self.inb_wire_y),
                              ("input 2 output", second.y_range, self.in_wire_y),
                              ("input 1 input", first.a_range, self.r3_stack_y)):
            if not y0 + span[0] + STRIP_VIA - 1e-9 <= y <= y0 + span[1] - STRIP_VIA + 1e-9:
                raise RuntimeError(f"{NAME}: the {name} strip misses its Via2 at y = {y:.3f} um")
        self.add_metal4("DRIVE_INB", self.inb_drop[0], self.inb_drop[1], self.inb_wire_y)
        self.add_metal4("DRIVE_IN", self.in_drop[0], self.in_drop[1], self.in_wire_y)

    def route_column(self):
        """Plan R3, the input pair's rails and the column straps."""
        first, second = self.stage_pins
        one, two = self.input_parts
        ring = self.ring
        self.r3_port = self.ring_part.point(ring.port_x(2), ring_oscillator.PORT_LENGTH / 2)
        self.add_metal4("R3", self.r3_port[0], self.r3_port[1], self.r3_stack_y)

        # Run the input pair's VSS and VIN rails on Metal3, as the buffers' row does
        self.column_vss_y = round(self.column_y + first.vss_y, 6)
        self.column_vin_y = draw.snap(self.column_y + max(first.height, second.height)
                                      + (si.RAIL[0] - si.RAIL[1]) / 2)
        self.column_span = (two.x, one.right)

        # Choose the column straps inside the rails and over the buffers' VIN rail
        self.column_vin_x = draw.snap(min(self.buffer_part.right - EXTENSION, one.right - EXTENSION))
        self.column_vss_x = draw.snap(self.column_vin_x - STRAP_PITCH)
        if self.column_vss_x < two.x + EXTENSION:
            raise RuntimeError(f"{NAME}: the column VSS strap misses the input pair's VSS rail")
        shift = self.ring.shift
        self.ring_vss_y = round(self.ring_part.y + (self.ring.vss_rail[0] + self.ring.vss_rail[1]) / 2 + shift, 6)
        self.ring_vin_y = round(self.ring_part.y + (self.ring.vin_rail[0] + self.ring.vin_rail[1]) / 2 + shift, 6)
        self.add_metal4("VSS", self.column_vss_x, self.column_vss_y, self.trunk_y)
        self.add_metal4("VIN", self.column_vin_x, self.column_vin_y, self.buffer_vin_y)

    def route_supplies(self):
        """Plan the VSS trunk, the supply straps and the drops into the buffers."""
        boot, phase = self.boot_part, self.phase_part

        # Extend the phase generator's VSS and VIN buses into the phase gap
        vss_y, vss_low, _, _ = self.phase_bus("bottom", "VSS")
        vin_y, vin_low, _, _ = self.phase_bus("top", "VIN")
        self.phase_vss = phase.point(vss_low, vss_y)
        self.phase_vin = phase.point(vin_low, vin_y)
        self.add_metal4("VSS", self.phase_vss_x, self.phase_vss[1], self.trunk_y)

        # Extend the driver's VIN bus into the phase gap, and its VSS bus left past its end
        y, _, high, _ = self.boot_bus("bottom", "VIN")
        self.boot_vin = boot.point(high, y)
        self.add_metal4("VIN", self.gap_vin_x, self.phase_vin[1], self.buffer_vin_y)
        y, _, high, _ = self.boot_bus("bottom", "VSS")
        self.boot_vss = boot.point(high, y)
        self.boot_vss_x = draw.snap(self.boot_vss[0] - EXTENSION)

        # Drop VSS into the buffers' VSS rail between the INB drop and the final pair's tap
        plan = self.buffers
        low = max(plan.inb_drop, plan.in_stack_x) + VIA_CLEAR + WIRE
        high = plan.ptap_x - EXTENSION
        self.buffer_vss_x = []
        for offset in plan.chains.values():
            x = draw.snap(offset + low)
            # Share the driver's strap where it lands on the same stretch, since two Via3 that close break V3.b
            if offset + low <= self.boot_vss_x <= offset + high:
                x = self.boot_vss_x
            self.buffer_vss_x.append(x)
            self.add_metal4("VSS", x, self.trunk_y, self.buffer_vss_y)
        self.add_metal4("VSS", self.boot_vss_x, self.boot_vss[1], self.trunk_y)
        taps = [self.phase_vss_x, self.boot_vss_x, self.column_vss_x] + self.buffer_vss_x
        self.trunk_span = (draw.snap(min(taps) - REACH), draw.snap(max(taps) + REACH))

    def check_metal4(self):
        """Refuse two Metal4 wires of different nets that come closer than M4.e."""
        reach = WIRE / 2 + 0.01
        for index, (net, x, y1, y2) in enumerate(self.metal4):
            for other, u, v1, v2 in self.metal4[index + 1:]:
                if net == other:
                    continue
                if v1 - REACH < y2 + REACH and y1 - REACH < v2 + REACH and abs(x - u) < 2 * reach + METAL4_SPACE:
                    raise RuntimeError(f"{NAME}: Metal4 of {net} at x = {x:.3f} um runs into {other} at {u:.3f} um")

    def claims(self):
        """Every subcell's claims in block coordinates, bound to its instance."""
        parts = {
            "XRING": (self.ring_part, ring_oscillator.claims(), ring_oscillator.PORTS),
            "XINPUT1": (self.input_parts[0], si.claims(self.stages[0]), self.stages[0].ports),
            "XINPUT2": (self.input_parts[1], si.claims(self.stages[1]), self.stages[1].ports),
            "XDRIVER": (self.boot_part, bootstrap.claims(self.driver), bootstrap.PORTS),
            "XPHASE": (self.phase_part, phase_generator.claims(), phase_generator.PORTS),
            "XBUFFERS": (self.buffer_part, buffers.claims(), buffers.PORTS),
        }
        result = []
        for instance, _, ports in instances():
            part, own, names = parts[instance]
            moved = [(kind, part.point(*point), nodes) for kind, point, nodes in own]
            result += [(claim.kind, claim.point, claim.nodes)
                       for claim in junctions.bind(moved, instance, dict(zip(names, ports)))]
        return result


# ---------------------------------------------------------------- drawing

def hline(canvas, x1, x2, y, layer="Metal3", width=WIRE):
    """Draw a horizontal wire between two via centres."""
    canvas.box(layer, min(x1, x2) - REACH, y - width / 2, max(x1, x2) + REACH, y + width / 2)


def vline(canvas, x, y1, y2, layer="Metal4", width=WIRE):
    """Draw a vertical wire between two via centres."""
    canvas.box(layer, x - width / 2, min(y1, y2) - REACH, x + width / 2, max(y1, y2) + REACH)


def read_pins(cell):
    """Port boxes of a built cell from its own pin shapes and labels, as {port: (layer, box)}."""
    layout = cell.layout()
    pins = {}
    for name, (number, datatype) in kit.LAYERS.items():
        if not name.endswith(".text"):
            continue
        metal = name[:-len(".text")]
        text_layer = layout.find_layer(number, datatype)
        pin_layer = layout.find_layer(*kit.LAYERS[metal + ".pin"])
        if text_layer is None or pin_layer is None:
            continue
        boxes = [shape.dbbox() for shape in cell.shapes(pin_layer).each()]
        for shape in cell.shapes(text_layer).each():
            if not shape.is_text():
                continue
            point = db.DPoint(shape.dtext.x, shape.dtext.y)
            inside = [box for box in boxes if box.contains(point)]
            if inside:
                box = inside[0]
                pins[shape.text.string] = (metal, (box.left, box.bottom, box.right, box.top))
    return pins


def check_pin(pins, cell, port, part, point, strip=False):
    """Refuse a planned landing point that lies outside the built subcell's own pin of that port.

    A stage's A and Y pins label only the middle of their Metal2 strips, so
    for a strip compare x alone and leave y to the strip checks of the plan."""
    if port not in pins:
        raise RuntimeError(f"{NAME}: {cell} has no pin labelled {port}")
    x1, y1, x2, y2 = part.box(pins[port][1])
    x, y = point
    if strip:
        y1, y2 = y, y
    if not (x1 - 1e-6 <= x <= x2 + 1e-6 and y1 - 1e-6 <= y <= y2 + 1e-6):
        raise RuntimeError(f"{NAME}: the wire to {cell} {port} lands at ({x:.3f}, {y:.3f}) um,"
                           f" off its pin ({x1:.3f}, {y1:.3f}; {x2:.3f}, {y2:.3f}) um")


def build_subcells(layout, plan):
    """Build every subcell once, under its library name."""
    # Reuse a cell of the same name already in the layout, since GDS keeps one
    # cell per name and a larger layout may hold the subcell already.
    ring = layout.cell(RING_CELL) or ring_oscillator.build(layout, RING_CELL)
    stages = []
    for params in plan.stages:
        name = stage_name(params)
        stages.append(layout.cell(name) or si.build(layout, name, params))
    driver = layout.cell(DRIVER_CELL) or bootstrap.build(layout, DRIVER_CELL, plan.driver)
    phase = layout.cell(PHASE_CELL) or phase_generator.build(layout, PHASE_CELL)
    block = layout.cell(BUFFERS_CELL) or buffers.build(layout, BUFFERS_CELL)
    return {"ring": ring, "stages": stages, "driver": driver, "phase": phase, "buffers": block}


def check_subcell_pins(plan, cells):
    """Compare the planned landing points with the pins of the built subcells."""
    pins = {key: read_pins(cells[key]) for key in ("ring", "driver", "phase", "buffers")}
    stage_pins = [read_pins(cell) for cell in cells["stages"]]
    check_pin(pins["buffers"], BUFFERS_CELL, "A", plan.buffer_part, (plan.input_x["A"], plan.buffer_input_y))
    check_pin(pins["buffers"], BUFFERS_CELL, "B", plan.buffer_part, (plan.input_x["B"], plan.buffer_input_y))
    check_pin(pins["buffers"], BUFFERS_CELL, "R1", plan.buffer_part, (plan.r1_x, plan.r1_y))
    check_pin(pins["ring"], RING_CELL, "R1", plan.ring_part, plan.r1_port)
    check_pin(pins["ring"], RING_CELL, "R3", plan.ring_part, plan.r3_port)
    check_pin(pins["phase"], PHASE_CELL, "GN", plan.phase_part, plan.gn[0])
    check_pin(pins["phase"], PHASE_CELL, "GP", plan.phase_part, plan.gp[0])
    check_pin(pins["phase"], PHASE_CELL, "VSS", plan.phase_part, plan.phase_vss)
    check_pin(pins["phase"], PHASE_CELL, "VIN", plan.phase_part, plan.phase_vin)
    first, second = plan.input_parts
    pins_one, pins_two = plan.stage_pins
    check_pin(stage_pins[0], "input 1", "A", first, (first.x + pins_one.a_x, plan.r3_stack_y), strip=True)
    check_pin(stage_pins[0], "input 1", "Y", first, (first.x + pins_one.y_x, plan.inb_wire_y), strip=True)
    check_pin(stage_pins[1], "input 2", "A", second, (second.x + pins_two.a_x, plan.inb_wire_y), strip=True)
    check_pin(stage_pins[1], "input 2", "Y", second, (second.x + pins_two.y_x, plan.in_wire_y), strip=True)
    return pins


def draw_phases(canvas, plan):
    """Draw the A and B wires and the R1 wire through the channel."""
    y = plan.track_y
    for net in ("A", "B"):
        (x, top), target = plan.phase_wires[net]
        canvas.via(3, x, top, endcap="y")
        vline(canvas, x, top, y)
        canvas.via(3, x, y, endcap="x")
        hline(canvas, x, target, y)
        canvas.via(3, target, y, endcap="x")
        vline(canvas, target, y, plan.buffer_input_y)
        canvas.via(3, target, plan.buffer_input_y, endcap="x")

    # Run R1 from the ring's port down to the track and into the CLKOUT buffer
    x, top = plan.r1_port
    canvas.via(3, x, top, endcap="y")
    vline(canvas, x, top, y)
    canvas.via(3, x, y, endcap="x")
    hline(canvas, x, plan.r1_x, y)
    canvas.via(3, plan.r1_x, y, endcap="x")
    vline(canvas, plan.r1_x, y, plan.r1_y)
    canvas.via(3, plan.r1_x, plan.r1_y, endcap="x")


def draw_driver(canvas, plan):
    """Draw OUT to GN, OUTB to GP, and the input pair's wires into the driver."""
    # Join OUTB to GP on one Metal3 line
    (x1, y), (x2, _) = plan.gp
    canvas.box("Metal3", x1 - EXTENSION, y - WIRE / 2, x2 + EXTENSION, y + WIRE / 2)

    # Join OUT to GN through the Metal2 jog
    (gn_x, gn_y), (out_x, out_y) = plan.gn
    jog = plan.jog_x
    canvas.box("Metal3", gn_x - EXTENSION, gn_y - WIRE / 2, jog + REACH, gn_y + WIRE / 2)
    canvas.box("Metal3", jog - REACH, out_y - WIRE / 2, out_x + EXTENSION, out_y + WIRE / 2)
    canvas.via(2, jog, gn_y, endcap="y")
    canvas.via(2, jog, out_y, endcap="y")
    canvas.box("Metal2", jog - WIRE / 2, gn_y, jog + WIRE / 2, out_y)

    # Run DRIVE_INB down onto the INB top bus and DRIVE_IN onto the IN stack
    x, y = plan.inb_drop
    canvas.via(3, x, y, endcap="x")
    vline(canvas, x, y, plan.inb_wire_y)
    canvas.via(3, x, plan.inb_wire_y, endcap="x")
    x, y = plan.in_drop
    canvas.box("Metal4", x - WIRE / 2, y, x + WIRE / 2, plan.in_wire_y + REACH)
    canvas.via(3, x, plan.in_wire_y, endcap="x")


def draw_column(canvas, plan, cells):
    """Place the ring and the input pair and wire R3, DRIVE_INB and DRIVE_IN."""
    canvas.place(cells["ring"], *plan.ring_part.origin())
    first, second = plan.input_parts
    pins_one, pins_two = plan.stage_pins
    canvas.place(cells["stages"][0], *first.origin())
    canvas.place(cells["stages"][1], *second.origin())

    # Run R3 up over the ring onto input 1's A. The stack's Via2 runs along
    # the strip, since a pad across it leaves M2.b notches beside the strip's own Via1.
    x, y = plan.r3_port
    canvas.via(3, x, y, endcap="y")
    vline(canvas, x, y, plan.r3_stack_y)
    buffers.via_stack(canvas, x, plan.r3_stack_y, 2, 4, endcap="y")

    # Run DRIVE_INB from input 1's Y over input 2's A to the driver
    y = plan.inb_wire_y
    one_y = round(first.x + pins_one.y_x, 6)
    two_a = round(second.x + pins_two.a_x, 6)
    canvas.via(2, one_y, y, endcap="y")
    canvas.via(2, two_a, y, endcap="y")
    hline(canvas, plan.inb_drop[0], one_y, y)

    # Run DRIVE_IN from input 2's Y to the driver's IN stack
    y = plan.in_wire_y
    two_y = round(second.x + pins_two.y_x, 6)
    canvas.via(2, two_y, y, endcap="y")
    hline(canvas, plan.in_drop[0], two_y, y)

    # Join the input pair to its rails, as buffers.draw_inverter_supplies does
    half = si.RAIL_HALF
    for part, pins in ((first, pins_one), (second, pins_two)):
        supply = round(part.x + pins.supply_x, 6)
        canvas.via(2, supply, round(part.y + pins.vss_y, 6), endcap="x")
        vin_pin = round(part.y + pins.vin_y, 6)
        if vin_pin < plan.column_vin_y:
            canvas.box("Metal2", supply - half, vin_pin, supply + half, plan.column_vin_y + 0.15)
        canvas.via(2, supply, plan.column_vin_y, endcap="x")
    x1, x2 = plan.column_span
    for y in (plan.column_vss_y, plan.column_vin_y):
        canvas.box("Metal3", x1, y - TRUNK / 2, x2, y + TRUNK / 2)

    # Join the column's rails and the ring's rails to the block's supplies
    buffers.via_stack(canvas, plan.column_vss_x, plan.ring_vss_y, 2, 4)
    canvas.via(3, plan.column_vss_x, plan.column_vss_y, endcap="x")
    vline(canvas, plan.column_vss_x, plan.column_vss_y, plan.trunk_y)
    buffers.via_stack(canvas, plan.column_vin_x, plan.ring_vin_y, 2, 4)
    canvas.via(3, plan.column_vin_x, plan.column_vin_y, endcap="x")
    vline(canvas, plan.column_vin_x, plan.column_vin_y, plan.buffer_vin_y)
    canvas.via(3, plan.column_vin_x, plan.buffer_vin_y, endcap="x")


def draw_supplies(canvas, plan):
    """Draw the VSS trunk, the straps in the phase gap and the drops into the buffers."""
    trunk = plan.trunk_y
    canvas.box("Metal3", plan.trunk_span[0], trunk - TRUNK / 2, plan.trunk_span[1], trunk + TRUNK / 2)
    canvas.via(3, plan.column_vss_x, trunk, endcap="x")

    # Extend the phase generator's VSS bus and strap it down to the trunk
    x, y = plan.phase_vss
    canvas.box("Metal3", x - EXTENSION, y - WIRE / 2, plan.phase_vss_x + REACH, y + WIRE / 2)
    canvas.via(3, plan.phase_vss_x, y, endcap="x")
    vline(canvas, plan.phase_vss_x, y, trunk)
    canvas.via(3, plan.phase_vss_x, trunk, endcap="x")

    # Extend both VIN buses into the gap and strap them to the buffers' VIN rail
    x = plan.gap_vin_x
    for (bus_x, y), inward in ((plan.phase_vin, -EXTENSION), (plan.boot_vin, EXTENSION)):
        canvas.box("Metal3", min(bus_x + inward, x - REACH), y - WIRE / 2, max(bus_x + inward, x + REACH),
                   y + WIRE / 2)
        canvas.via(3, x, y, endcap="x")
    vline(canvas, x, plan.phase_vin[1], plan.buffer_vin_y)
    canvas.via(3, x, plan.buffer_vin_y, endcap="x")

    # Extend the driver's VSS bus past its end and strap it down to the trunk
    x, y = plan.boot_vss
    canvas.box("Metal3", plan.boot_vss_x - REACH, y - WIRE / 2, x + EXTENSION, y + WIRE / 2)
    canvas.via(3, plan.boot_vss_x, y, endcap="x")
    vline(canvas, plan.boot_vss_x, y, trunk)
    canvas.via(3, plan.boot_vss_x, trunk, endcap="x")

    # Drop the trunk into the buffers' VSS rail
    for x in plan.buffer_vss_x:
        vline(canvas, x, trunk, plan.buffer_vss_y)
        if x != plan.boot_vss_x:
            canvas.via(3, x, trunk, endcap="x")
        canvas.via(3, x, plan.buffer_vss_y, endcap="x")


def draw_ports(canvas, plan, pins):
    """Label the block's ports on metal over the subcells' own pins, VSS on the trunk."""
    for port, key, part in (("CLK", "buffers", plan.buffer_part), ("CLKB", "buffers", plan.buffer_part),
                            ("CLKOUT", "buffers", plan.buffer_part), ("VIN", "buffers", plan.buffer_part),
                            ("STOP", "ring", plan.ring_part)):
        metal, box = pins[key][port]
        canvas.pin(port, metal, part.box(box))
    y = plan.trunk_y
    x = plan.trunk_span[0]
    canvas.pin("VSS", "Metal3", (x, y - TRUNK / 2, x + 1.0, y + TRUNK / 2))


def build(layout, name=NAME):
    """Create the block with its origin at the lower-left corner."""
    plan = Plan()
    cells = build_subcells(layout, plan)
    pins = check_subcell_pins(plan, cells)
    cell = layout.create_cell(name)
    canvas = draw.Canvas(layout, cell)

    # Place the buffers, the phase generator and the driver
    canvas.place(cells["buffers"], *plan.buffer_part.origin())
    canvas.place(cells["phase"], *plan.phase_part.origin(), mirror=True)
    canvas.place(cells["driver"], *plan.boot_part.origin(), mirror=True)

    draw_phases(canvas, plan)
    draw_driver(canvas, plan)
    draw_column(canvas, plan, cells)
    draw_supplies(canvas, plan)
    draw_ports(canvas, plan, pins)

    # Check the origin, since claims() derives the same corner without drawing
    box = cell.dbbox()
    if abs(box.left) > 1e-6 or abs(box.bottom) > 1e-6:
        raise RuntimeError(f"{name}: lower-left corner at ({box.left:.3f}, {box.bottom:.3f}) um, not at the origin")
    return cell


def claims():
    """A point inside every tub and n-well of the block, the subcells' own included, with their nets."""
    return Plan().claims()


def own_stages():
    """The input pair's stages by library name, since the stacked inverter library has no cell of these sizes."""
    return {stage_name(params): params for params in (input_stage(0), input_stage(1))}


def library_cells():
    """The block at the pump's sizes and its input pair's stages."""
    cells = {NAME: LibraryCell(lambda layout: build(layout, NAME), lambda: netlist(NAME), claims, PORTS,
                               tubs=3, ring_net="VIN", picture=True)}
    for name, params in own_stages().items():
        cells[name] = si.library_cell(name, params)
    return cells

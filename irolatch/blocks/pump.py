"""Charge pump block."""

# Three latched stages of cts_pair, the six pumping capacitors of cap_array
# and the clock generator, wired as the clock bench wires them:
#   stage 1   VIN to OUT1, P1 on CLK and Q1 on CLKB
#   stage 2   OUT1 to OUT2, P2 on CLKB and Q2 on CLK
#   stage 3   OUT2 to VOUT, P3 on CLK and Q3 on CLKB
# Consecutive stages take the clocks in swapped order, so each stage's P
# rises while the stage before it has Q high. Every tub ring of the stages
# sits on VOUT, and the clock generator, whose bootstrap tubs sit on VIN,
# runs from VIN.
#
# The floor plan puts the MIM array at the origin and the clock generator to
# its right, with a gap between them for the VOUT and VSS spines:
#
#   array      cap_array, its channel of Metal5 tracks across the middle
#   stack      the three stages under the array's upper half, mirrored and
#              right-aligned, stage 1 lowest and stage 3 at the top edge
#   gap        VOUT spine and VSS spine (Metal4)
#   clockgen   right of the gap, raised so that its VIN rail is level with
#              stage 1's IN bus
#
# Each stage cell has two clear Metal3 lanes across its whole width, level
# with its IN and OUT buses, and its VOUT and VSS rails run clear to its edge.
# The block extends those buses and rails on Metal3 and joins them with
# vertical Metal4. P and Q drop on Metal4 from each stage's top buses to the
# top-plate tracks. CLK and CLKB leave the clock generator downwards on
# Metal4, run left below it on Metal3 and rise on Metal4 into the bottom-plate
# tracks at the array's right end. The wire that starts nearer the array runs
# lower, so that both wires come out equally long. Under the array the block
# draws Metal3, Metal4 and Via4 onto the array's own tracks, and no Metal5,
# TopMetal1 or MIM of its own.

import klayout.db as db

from irolatch import draw, junctions, kit
from irolatch.blocks import buffers, clockgen
from irolatch.blocks.clockgen import read_pins
from irolatch.cell import LibraryCell, block_netlist
from irolatch.primitives import bootstrap, cap_array, cts_pair
from irolatch.primitives import switch as sw

NAME = "pump"
PORTS = ("VIN", "VOUT", "STOP", "CLKOUT", "VSS")
STAGE_CELL = "cts_pair"
CAPACITOR_CELL = "cap_array"
CLOCK_CELL = "clockgen"

# Stages as (instance, input, output, P, Q)
STAGES = (
    ("XSTAGE1", "VIN", "OUT1", "P1", "Q1"),
    ("XSTAGE2", "OUT1", "OUT2", "P2", "Q2"),
    ("XSTAGE3", "OUT2", "VOUT", "P3", "Q3"),
)

# Bottom plate clock of each pumping capacitor
CLOCKS = {"P1": "CLK", "Q1": "CLKB", "P2": "CLKB", "Q2": "CLK", "P3": "CLK", "Q3": "CLKB"}


def instances():
    """Subcircuit calls of the block as (instance, cell, ports)."""
    result = [("XCLOCK", CLOCK_CELL, ("VIN", "STOP", "CLK", "CLKB", "CLKOUT", "VSS"))]
    for instance, low, high, p, q in STAGES:
        result.append((instance, STAGE_CELL, (low, high, p, q, "VOUT", "VSS")))
    plates = []
    for capacitor in ("P1", "Q1", "P2", "Q2", "P3", "Q3"):
        plates += [capacitor, CLOCKS[capacitor]]
    result.append(("XCAPS", CAPACITOR_CELL, tuple(plates)))
    return result


def netlist(name=NAME):
    """SPICE subcircuit of the block, with every part as a call of its library cell."""
    return block_netlist(name, PORTS, instances())


# Block wiring, um
WIRE = 0.30             # Metal3 and Metal4 signal wire
REACH = 0.145           # via pad half length along its endcap
SPACE = kit.RULES["M4.e"]         # every wire here is 0.3 um wide, so M4.e and M3.b hold with margin
ROW_GAP = 1.00          # stage to stage in the stack
STACK_INSET = 0.50      # stack's right edge to the array's right edge
CLOCK_GAP = 2.50        # array to clock generator, holds both spines
VOUT_SPINE = 0.40       # array's right edge to the VOUT spine
VSS_SPINE = 1.40        # array's right edge to the VSS spine
LANE_OVERLAP = 0.50     # VIN lane into the clock generator's VIN rail
CLOCK_CLEAR = 1.00      # clock generator's lower edge to the upper clock wire
CLOCK_PITCH = 1.00      # CLK riser to CLKB riser
MIN_CLOCK_SPLIT = 1.00  # upper clock wire to the lower one, at least
PIN_LENGTH = 0.50       # VOUT pin on its spine
RAIL_HEIGHT = 0.50      # VOUT and VSS rails as cts_pair draws them

# Drops and risers in stage coordinates, along the buses (cts_pair's own x)
P_DROPS = (0.50, 1.50, 2.50)      # on the top P bus, stage 1 to 3
Q_DROPS = (10.00, 11.00, 12.00)   # on the top Q bus, stage 1 to 3
RISERS = (15.50, 17.00)           # OUT of stage 1 and 2 to IN of the next

# Tubs and the net of their rings, as NET:COUNT items, since the stages' rings
# sit on VOUT and the clock generator's bootstrap rings on VIN
TUB_NETS = {"VOUT": 2 * len(STAGES), "VIN": 3}
TUBS = sum(TUB_NETS.values())
RING_NETS = ",".join(f"{net}:{count}" for net, count in TUB_NETS.items())

# Specification's area row and its stretch row, um2
AREA_LIMIT = 15000.0
AREA_STRETCH = 10000.0


# ---------------------------------------------------------------- parts

class Part:
    """One placed subcell: its box in its own coordinates, the block position of the box's
    lower-left corner and a mirror across x."""

    def __init__(self, box, x, y, mirror=False):
        self.own = tuple(round(value, 6) for value in box)
        self.width = round(box[2] - box[0], 6)
        self.height = round(box[3] - box[1], 6)
        self.x, self.y = draw.snap(x), draw.snap(y)
        self.mirror = mirror

    def point(self, x, y):
        """A point of the subcell, in its own coordinates, in block coordinates."""
        left, bottom, right, _ = self.own
        if self.mirror:
            return (round(self.x + right - x, 6), round(self.y + y - bottom, 6))
        return (round(self.x + x - left, 6), round(self.y + y - bottom, 6))

    def box(self, box):
        (x1, y1), (x2, y2) = self.point(box[0], box[1]), self.point(box[2], box[3])
        return (min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2))

    def origin(self):
        """Placement vector of the subcell's origin, as Canvas.place takes it."""
        left, bottom, right, _ = self.own
        return (round(self.x + right, 6) if self.mirror else round(self.x - left, 6), round(self.y - bottom, 6))

    def trans(self):
        """The placement as a klayout transformation in database units."""
        x, y = self.origin()
        return db.Trans(db.Trans.M90 if self.mirror else db.Trans.R0, db.Vector(kit.dbu(x), kit.dbu(y)))

    @property
    def right(self):
        return round(self.x + self.width, 6)

    @property
    def top(self):
        return round(self.y + self.height, 6)


class StagePins:
    """Buses and rails of the switch pair cell in its own coordinates, as cts_pair.build draws them."""

    def __init__(self):
        nmos, pmos = cts_pair.default_switches()
        placement = cts_pair.Placement(nmos, pmos)
        tub, well = placement.tub, placement.well
        risers = {"n": sw.riser_positions(tub.core, tub.bbox[1], tub.bbox[3]),
                  "p": sw.riser_positions(well.core, well.bbox[1], well.bbox[3])}

        # Collect riser ends by bus
        ends = {"top": {}, "bottom": {}}
        for key, (kind, drain, gate, source, bulk) in cts_pair.SWITCHES.items():
            dx, _ = placement.shift(key)
            nets = {"D": drain, "G": gate, "S": source, "TIE": source}
            for port, (x, _, _) in risers[kind].items():
                side = "top" if port in ("D", "G") else "bottom"
                ends[side].setdefault(nets[port], []).append(draw.snap(x + dx))
        links = {"P": -cts_pair.LINK_OFFSET,
                 "Q": draw.snap(placement.origins["P2"] + placement.well_width + cts_pair.LINK_OFFSET)}

        # Find bus levels and spans
        half = cts_pair.BUS_WIDTH / 2
        self.bus_y, self.spans = {}, {}
        for side, names, sign, start in (("top", cts_pair.TOP_BUSES, 1, placement.tub_height),
                                         ("bottom", cts_pair.BOTTOM_BUSES, -1, 0.0)):
            for index, net in enumerate(names):
                self.bus_y[(side, net)] = draw.snap(start + sign * (cts_pair.BUS_OFFSET + index * cts_pair.BUS_PITCH))
                xs = ends[side][net] + ([links[net]] if net in links else [])
                self.spans[(side, net)] = (round(min(xs) - half, 6), round(max(xs) + half, 6))

        # Find the tub rails
        self.rails = {}
        for net, (x_local, y_local) in (("VOUT", (tub.iso_x, tub.iso_y)), ("VSS", (tub.vss_x, tub.vss_y))):
            y = round(y_local - tub.bbox[1], 6)
            xs = [placement.origins[key] + x_local - tub.bbox[0] for key in ("N1", "N2")]
            self.rails[net] = (round(xs[0] - half, 6), y, round(xs[1] + half, 6), round(y + RAIL_HEIGHT, 6))

        # Take the box from Metal3
        lows = [span[0] for span in self.spans.values()] + [box[0] for box in self.rails.values()]
        highs = [span[1] for span in self.spans.values()] + [box[2] for box in self.rails.values()]
        levels = list(self.bus_y.values())
        self.box = (min(lows), round(min(levels) - half, 6), max(highs), round(max(levels) + half, 6))

    def metal3(self):
        """Every bus and rail as (net, box)."""
        half = cts_pair.BUS_WIDTH / 2
        shapes = [(net, (x1, self.bus_y[(side, net)] - half, x2, self.bus_y[(side, net)] + half))
                  for (side, net), (x1, x2) in self.spans.items()]
        return shapes + list(self.rails.items())

    def check_lane(self, net, band):
        """Refuse a lane across the whole cell at band (y1, y2) that comes near Metal3 of another net."""
        for other, (_, y1, _, y2) in self.metal3():
            if other != net and y1 - SPACE < band[1] and band[0] < y2 + SPACE:
                raise RuntimeError(f"{NAME}: the {net} lane of {STAGE_CELL} at y = {band[0]:.3f} to {band[1]:.3f} um"
                                   f" runs into its {other} Metal3")

    def lane(self, net):
        """y band of a bus of the top side, checked clear across the cell."""
        y = self.bus_y[("top", net)]
        band = (round(y - WIRE / 2, 6), round(y + WIRE / 2, 6))
        self.check_lane(net, band)
        return band

    def rail_lane(self, net):
        """y band of a rail, checked clear to the cell's left edge."""
        _, y1, _, y2 = self.rails[net]
        self.check_lane(net, (y1, y2))
        return (y1, y2)


def wire_box(x1, y1, x2, y2, width=WIRE):
    """Box of a level or upright wire between two via centres, reaching REACH past each."""
    if y1 == y2:
        return (round(x1 - REACH, 6), round(y1 - width / 2, 6), round(x2 + REACH, 6), round(y2 + width / 2, 6))
    return (round(x1 - width / 2, 6), round(y1 - REACH, 6), round(x2 + width / 2, 6), round(y2 + REACH, 6))


def clock_size(plan):
    """Width and height of the clock generator from its plan's parts; build() compares the built cell."""
    parts = [plan.buffer_part, plan.phase_part, plan.boot_part, plan.ring_part] + list(plan.input_parts)
    return max(part.right for part in parts), max(part.top for part in parts)


def clock_pins():
    """CLK and CLKB stub centres of the clock generator, from the buffers' plan, in its own coordinates."""
    plan = buffers.Plan()
    pitch = bootstrap.pitch(buffers.FINAL_LENGTH)
    nmos_drain = draw.snap(plan.nmos_x + pitch + 0.07)
    pmos_drain = draw.snap(plan.pmos_x + 0.07)
    x = draw.snap((nmos_drain + pmos_drain + buffers.STRIP) / 2)
    return {buffers.CHAINS[chain][5]: (round(offset + x, 6), plan.join_y) for chain, offset in plan.chains.items()}


# ---------------------------------------------------------------- plan

class Plan:
    """Places of the subcells and every wire of the block, in block coordinates.

    Every pin and bus position comes from the generators' own plans, and
    build() compares them with the built subcells' labels and shapes."""

    def __init__(self):
        self.array = cap_array.Geometry(cap_array.CapArray())
        self.stage = StagePins()
        self.clock = clockgen.Plan()
        self.clock_pins = clock_pins()
        self.wires = []         # (net, layer, x1, y1, x2, y2, width), centre lines
        self.vias = []          # (net, number, x, y, endcap)
        self.place_array()
        self.place_stack()
        self.place_clock()
        self.route_chain()
        self.route_supplies()
        self.route_plates()
        self.route_clocks()
        self.check_array_metal4()
        self.check_spacing()

    # -------------------------------------------------------- places

    def place_array(self):
        """Place the array at the origin and find its tracks and Metal4 risers."""
        g = self.array
        dx, dy = -g.bbox[0], -g.bbox[1]
        self.array_part = Part((0.0, 0.0, g.bbox[2] - g.bbox[0], g.bbox[3] - g.bbox[1]), 0.0, 0.0)
        self.tracks = {net: round(g.track_centre(net) + dy, 6) for net in cap_array.TRACKS}
        half = cap_array.METAL4_RISER / 2
        self.array_metal4 = sorted((round(g.metal4_riser_x(h, c) + dx - half, 6),
                                    round(g.metal4_riser_x(h, c) + dx + half, 6))
                                   for h in (0, 1) for c in range(g.columns))
        # Take the channel with the Via4 pair on each rim, which the risers reach
        self.channel = (round(g.half - cap_array.CHANNEL_RIM + dy, 6),
                        round(g.upper + cap_array.CHANNEL_RIM + dy, 6))

    def place_stack(self):
        """Place the stages mirrored and right-aligned under the array's upper half, stage 1 lowest."""
        box = self.stage.box
        width, height = round(box[2] - box[0], 6), round(box[3] - box[1], 6)
        x = draw.snap(self.array_part.right - STACK_INSET - width)
        top = self.array_part.top
        self.stage_parts = []
        for index in range(len(STAGES)):
            y = draw.snap(top - (len(STAGES) - index) * height - (len(STAGES) - 1 - index) * ROW_GAP)
            self.stage_parts.append(Part(box, x, y, mirror=True))
        if x < 0 or self.stage_parts[0].y < 0:
            raise RuntimeError(f"{NAME}: the stack of stages at ({x:.3f}, {self.stage_parts[0].y:.3f}) um"
                               " does not fit under the array")

    def place_clock(self):
        """Place the clock generator right of the gap, its VIN rail level with stage 1's IN bus."""
        self.in_lane = self.stage.lane("IN")
        self.out_lane = self.stage.lane("OUT")
        first = self.stage_parts[0]
        self.vin_y = first.point(0.0, (self.in_lane[0] + self.in_lane[1]) / 2)[1]
        width, height = clock_size(self.clock)
        y = draw.snap(self.vin_y - self.clock.buffer_vin_y)
        self.clock_part = Part((0.0, 0.0, width, height), self.array_part.right + CLOCK_GAP, y)
        if y < 0 or self.clock_part.top > self.array_part.top + 1e-6:
            raise RuntimeError(f"{NAME}: the clock generator at y = {y:.3f} um does not fit within the array's"
                               f" height of {self.array_part.top:.3f} um")
        self.box = (0.0, 0.0, self.clock_part.right, self.array_part.top)

    # -------------------------------------------------------- wires

    def add_wire(self, net, layer, x1, y1, x2, y2, width=WIRE):
        """Add a wire between two centres, horizontal or vertical."""
        if abs(x1 - x2) > 1e-9 and abs(y1 - y2) > 1e-9:
            raise RuntimeError(f"{NAME}: the {net} wire from ({x1:.3f}, {y1:.3f}) um is neither level nor upright")
        self.wires.append((net, layer, round(min(x1, x2), 6), round(min(y1, y2), 6),
                           round(max(x1, x2), 6), round(max(y1, y2), 6), width))

    def add_via(self, net, number, x, y, endcap):
        self.vias.append((net, number, round(x, 6), round(y, 6), endcap))

    def stage_x(self, index, x):
        """Block x of a stage's own x."""
        return self.stage_parts[index].point(x, 0.0)[0]

    def stage_y(self, index, y):
        """Block y of a stage's own y."""
        return self.stage_parts[index].point(0.0, y)[1]

    def route_chain(self):
        """Plan the VIN lane, the OUT to IN risers and the VOUT lane of stage 3."""
        in_y = (self.in_lane[0] + self.in_lane[1]) / 2
        out_y = (self.out_lane[0] + self.out_lane[1]) / 2
        in_low, in_high = self.stage.spans[("top", "IN")]
        out_low, _ = self.stage.spans[("top", "OUT")]

        # Run VIN into the clock generator
        self.vin_lane = (self.stage_x(0, in_low), self.vin_y, self.clock_part.x + LANE_OVERLAP, self.vin_y)
        self.add_wire("VIN", "Metal3", *self.vin_lane)

        # Join each OUT to the next IN
        self.risers = []
        for index, x_own in enumerate(RISERS):
            net = STAGES[index][2]
            x = self.stage_x(index, x_own)
            y1, y2 = self.stage_y(index, out_y), self.stage_y(index + 1, in_y)
            self.risers.append((net, x, y1, y2))
            self.add_wire(net, "Metal3", self.stage_x(index, out_low), y1, x, y1)
            self.add_wire(net, "Metal3", self.stage_x(index + 1, in_high), y2, x, y2)
            self.add_via(net, 3, x, y1, "x")
            self.add_via(net, 3, x, y2, "x")
            self.add_wire(net, "Metal4", x, y1, x, y2)

        # Run VOUT to its spine
        self.vout_x = draw.snap(self.array_part.right + VOUT_SPINE)
        self.vss_x = draw.snap(self.array_part.right + VSS_SPINE)
        if not self.vss_x + WIRE / 2 + SPACE < self.clock_part.x:
            raise RuntimeError(f"{NAME}: the VSS spine at x = {self.vss_x:.3f} um runs into the clock generator")
        y = self.stage_y(2, out_y)
        self.vout_lane = (self.stage_x(2, out_low), y, self.vout_x, y)
        self.add_wire("VOUT", "Metal3", *self.vout_lane)
        self.add_via("VOUT", 3, self.vout_x, y, "x")

    def route_supplies(self):
        """Plan the rails out to the VOUT and VSS spines and the clock generator's VSS trunk."""
        self.spine_taps = {"VOUT": [self.vout_lane[1]], "VSS": []}
        for net, spine in (("VOUT", self.vout_x), ("VSS", self.vss_x)):
            y1, y2 = self.stage.rail_lane(net)
            x_own = self.stage.rails[net][0]
            for index in range(len(STAGES)):
                y = round(self.stage_y(index, (y1 + y2) / 2), 6)
                self.add_wire(net, "Metal3", self.stage_x(index, x_own), y, spine, y, RAIL_HEIGHT)
                self.spine_taps[net].append(y)
                self.add_via(net, 3, spine, y, "x")

        # Extend the VSS trunk
        part = self.clock_part
        self.trunk_y = part.point(0.0, self.clock.trunk_y)[1]
        self.trunk_x = part.point(self.clock.trunk_span[0], 0.0)[0]
        self.add_wire("VSS", "Metal3", self.vss_x, self.trunk_y, self.trunk_x, self.trunk_y, clockgen.TRUNK)
        self.spine_taps["VSS"].append(self.trunk_y)
        self.add_via("VSS", 3, self.vss_x, self.trunk_y, "x")

        # Run both spines
        self.spines = {}
        for net, x in (("VOUT", self.vout_x), ("VSS", self.vss_x)):
            low, high = min(self.spine_taps[net]), max(self.spine_taps[net])
            if net == "VOUT":
                high = round(self.box[3] - REACH, 6)
            self.spines[net] = (x, low, high)
            self.add_wire(net, "Metal4", x, low, x, high)

    def route_plates(self):
        """Plan the P and Q drops from each stage's top buses to its top-plate tracks."""
        self.drops = []
        for index, (_, _, _, p, q) in enumerate(STAGES):
            for net, bus, x_own in ((p, "P", P_DROPS[index]), (q, "Q", Q_DROPS[index])):
                low, high = self.stage.spans[("top", bus)]
                if not low + REACH <= x_own <= high - REACH:
                    raise RuntimeError(f"{NAME}: the {net} drop at x = {x_own:.3f} um misses the {bus} bus")
                x = self.stage_x(index, x_own)
                y1 = self.stage_y(index, self.stage.bus_y[("top", bus)])
                y2 = self.tracks[net]
                self.drops.append((net, x, y1, y2))
                self.add_via(net, 3, x, y1, "x")
                self.add_via(net, 4, x, y2, "x")
                self.add_wire(net, "Metal4", x, y1, x, y2)

    def route_clocks(self):
        """Plan CLK and CLKB: down out of the clock generator, left below it, up into the bottom-plate tracks."""
        part = self.clock_part
        right = max(high for _, high in self.array_metal4)
        first = draw.snap(right + SPACE + WIRE / 2 + kit.GRID)
        self.clock_routes = {}
        tops, bases = {}, {}
        for index, net in enumerate(("CLK", "CLKB")):
            pin = part.point(*self.clock_pins[net])
            riser = round(first + index * CLOCK_PITCH, 6)
            tracks = [self.tracks[plate + cap_array.BOTTOM] for plate, clock in CLOCKS.items() if clock == net]
            tops[net] = max(tracks)
            bases[net] = pin[1] + (pin[0] - riser) + tops[net]
            self.clock_routes[net] = {"pin": pin, "riser": riser, "tracks": sorted(tracks)}

        # Run the longer wire just below the clock generator and the shorter one lower,
        # so that both come out equally long.
        longer = max(bases, key=bases.get)
        shorter = "CLKB" if longer == "CLK" else "CLK"
        upper = draw.snap(part.y - CLOCK_CLEAR)
        lower = draw.snap((bases[shorter] - bases[longer]) / 2 + upper)
        if upper - lower < MIN_CLOCK_SPLIT or lower < WIRE:
            raise RuntimeError(f"{NAME}: the clock wires at y = {upper:.3f} and {lower:.3f} um do not fit"
                               " below the clock generator")
        self.clock_routes[longer]["level"] = upper
        self.clock_routes[shorter]["level"] = lower
        for net, route in self.clock_routes.items():
            (x, y), riser, level = route["pin"], route["riser"], route["level"]
            self.add_via(net, 3, x, y, "x")
            self.add_wire(net, "Metal4", x, y, x, level)
            self.add_via(net, 3, x, level, "x")
            self.add_wire(net, "Metal3", riser, level, x, level)
            self.add_via(net, 3, riser, level, "x")
            self.add_wire(net, "Metal4", riser, level, riser, tops[net])
            for track in route["tracks"]:
                self.add_via(net, 4, riser, track, "x")

    def wire_length(self, net):
        """Length of the CLK or CLKB wire along its centre line, pin to last track, um."""
        route = self.clock_routes[net]
        (x, y), riser, level = route["pin"], route["riser"], route["level"]
        return round((y - level) + abs(x - riser) + (max(route["tracks"]) - level), 6)

    # -------------------------------------------------------- checks

    def check_array_metal4(self):
        """Refuse Metal4 in the array's channel that comes near the array's own Metal4 risers."""
        low, high = self.channel
        for net, layer, x1, y1, x2, y2, _ in self.wires:
            if layer != "Metal4" or y2 + REACH < low or y1 - REACH > high:
                continue
            for left, right in self.array_metal4:
                if x1 - WIRE / 2 - SPACE < right and left < x2 + WIRE / 2 + SPACE:
                    raise RuntimeError(f"{NAME}: Metal4 of {net} at x = {x1:.3f} um runs into the array's"
                                       f" Metal4 riser at {left:.3f} to {right:.3f} um")

    def shapes(self):
        """Every planned wire and via pad as (net, layer, box)."""
        result = []
        for net, layer, x1, y1, x2, y2, width in self.wires:
            result.append((net, layer, wire_box(x1, y1, x2, y2, width)))
        for net, number, x, y, endcap in self.vias:
            half = kit.RULES[f"V{number}.a"] / 2
            along, across = half + 0.05, half + 0.01
            ex, ey = (across, along) if endcap == "y" else (along, across)
            box = (x - ex, y - ey, x + ex, y + ey)
            lower = {3: "Metal3", 4: "Metal4"}[number]
            result.append((net, lower, box))
            if number == 3:
                result.append((net, "Metal4", box))
        return result

    def check_spacing(self):
        """Refuse two planned shapes of different nets on one layer closer than SPACE."""
        shapes = self.shapes()
        for index, (net, layer, a) in enumerate(shapes):
            for other, layer2, b in shapes[index + 1:]:
                if net == other or layer != layer2:
                    continue
                if a[0] - SPACE < b[2] and b[0] - SPACE < a[2] and a[1] - SPACE < b[3] and b[1] - SPACE < a[3]:
                    raise RuntimeError(f"{NAME}: {layer} of {net} at ({a[0]:.3f}, {a[1]:.3f}) um runs into {other}"
                                       f" at ({b[0]:.3f}, {b[1]:.3f}) um")

    def via4_cuts(self):
        """Every Via4 cut as (net, 4, box)."""
        half = kit.RULES["V4.a"] / 2
        return [(net, 4, (round(x - half, 6), round(y - half, 6), round(x + half, 6), round(y + half, 6)))
                for net, number, x, y, _ in self.vias if number == 4]

    def area(self):
        return round((self.box[2] - self.box[0]) * (self.box[3] - self.box[1]), 4)

    def claims(self):
        """Every subcell's claims in block coordinates, bound to its instance."""
        parts = {"XCLOCK": (self.clock_part, clockgen.claims(), clockgen.PORTS),
                 "XCAPS": (self.array_part, cap_array.claims(), cap_array.PORTS)}
        for index, (instance, *_) in enumerate(STAGES):
            parts[instance] = (self.stage_parts[index], cts_pair.claims(), cts_pair.PORTS)
        result = []
        for instance, _, ports in instances():
            part, own, names = parts[instance]
            moved = [(kind, part.point(*point), nodes) for kind, point, nodes in own]
            result += [(claim.kind, claim.point, claim.nodes)
                       for claim in junctions.bind(moved, instance, dict(zip(names, ports)))]
        return result


# ---------------------------------------------------------------- drawing

def build_subcells(layout):
    """Build every subcell once, under its library name."""
    # Reuse a cell of the same name already in the layout, since GDS keeps one
    # cell per name and a larger layout may hold the subcell already.
    clock = layout.cell(CLOCK_CELL) or clockgen.build(layout, CLOCK_CELL)
    stage = layout.cell(STAGE_CELL) or cts_pair.build(layout, STAGE_CELL)
    array = layout.cell(CAPACITOR_CELL) or cap_array.build(layout, CAPACITOR_CELL)
    return {"clock": clock, "stage": stage, "array": array}


def check_box(cell, part, name):
    """Refuse a built subcell whose box differs from the one the plan assumed."""
    box = cell.dbbox()
    built = (round(box.left, 6), round(box.bottom, 6), round(box.right, 6), round(box.top, 6))
    if any(abs(a - b) > 1e-6 for a, b in zip(built, part.own)):
        raise RuntimeError(f"{NAME}: {name} spans {built} um, the plan assumed {part.own} um")


def check_pin(pins, name, port, x=None, y=None):
    """Refuse a planned landing level or place that lies outside the built subcell's own pin of that port."""
    if port not in pins:
        raise RuntimeError(f"{NAME}: {name} has no pin labelled {port}")
    _, (x1, y1, x2, y2) = pins[port]
    if (x is not None and not x1 - 1e-6 <= x <= x2 + 1e-6) or (y is not None and not y1 - 1e-6 <= y <= y2 + 1e-6):
        raise RuntimeError(f"{NAME}: the plan lands on {name} {port} at x = {x}, y = {y} um (own),"
                           f" off its pin ({x1:.3f}, {y1:.3f}; {x2:.3f}, {y2:.3f}) um")


def check_subcell_pins(plan, cells):
    """Compare the plan's buses, rails, tracks and stubs with the pins of the built subcells."""
    pins = {key: read_pins(cell) for key, cell in cells.items()}
    check_box(cells["clock"], plan.clock_part, CLOCK_CELL)
    check_box(cells["array"], plan.array_part, CAPACITOR_CELL)
    for index in range(len(STAGES)):
        check_box(cells["stage"], plan.stage_parts[index], STAGE_CELL)

    # Check the stage's buses and rails
    stage = plan.stage
    for port in cts_pair.TOP_BUSES:
        check_pin(pins["stage"], STAGE_CELL, port, y=stage.bus_y[("top", port)])
    for port, (x1, y1, x2, y2) in stage.rails.items():
        check_pin(pins["stage"], STAGE_CELL, port, y=(y1 + y2) / 2)

    # Check the clock generator's VIN rail, VSS trunk and clock stubs
    clock = plan.clock
    check_pin(pins["clock"], CLOCK_CELL, "VIN", x=0.0, y=clock.buffer_vin_y)
    check_pin(pins["clock"], CLOCK_CELL, "VSS", x=clock.trunk_span[0], y=clock.trunk_y)
    for net, (x, y) in plan.clock_pins.items():
        check_pin(pins["clock"], CLOCK_CELL, net, x=x, y=y)

    # Check the array's tracks
    for net, y in plan.tracks.items():
        check_pin(pins["array"], CAPACITOR_CELL, net, y=y)
    return pins


def flat_region(layout, cell, part, layer):
    """Shapes of one layer of a subcell and everything below it, merged, in block database units."""
    index = layout.find_layer(*kit.LAYERS[layer])
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index)).merged().transformed(part.trans())


def to_box(box):
    return db.Box(kit.dbu(box[0]), kit.dbu(box[1]), kit.dbu(box[2]), kit.dbu(box[3]))


def check_landings(layout, plan, cells, pins):
    """Refuse any planned shape that comes near a subcell's metal other than a pin of its own net.

    A subcell's merged metal polygon counts as the pin of a net when it holds
    the subcell's label of a port that the block ties to that net."""
    placed = [(plan.clock_part, "clock", dict(zip(clockgen.PORTS, instances()[0][2])))]
    for index, (instance, _, ports) in enumerate(instances()[1:1 + len(STAGES)]):
        placed.append((plan.stage_parts[index], "stage", dict(zip(cts_pair.PORTS, ports))))
    placed.append((plan.array_part, "array", dict(zip(cap_array.PORTS, instances()[-1][2]))))
    grow = kit.dbu(SPACE) - 1
    shapes = plan.shapes()
    for part, key, ports in placed:
        labels = {}
        for port, (metal, box) in pins[key].items():
            x1, y1, x2, y2 = part.box(box)
            labels.setdefault(metal, []).append((ports[port], db.Point(kit.dbu((x1 + x2) / 2),
                                                                       kit.dbu((y1 + y2) / 2))))
        for layer in ("Metal3", "Metal4", "Metal5"):
            region = flat_region(layout, cells[key], part, layer)
            if region.is_empty():
                continue
            mine = [(net, box) for net, kind, box in shapes if kind == layer]
            if layer == "Metal5":
                mine = [(net, cut) for net, number, cut in plan.via4_cuts()]
            for net, box in mine:
                probe = db.Region(to_box(box))
                near = region.interacting(probe if layer == "Metal5" else probe.sized(grow))
                for polygon in near.each():
                    owners = {owner for owner, point in labels.get(layer, []) if polygon.inside(point)}
                    if owners != {net}:
                        found = "/".join(sorted(owners)) or "an unlabelled net"
                        raise RuntimeError(f"{NAME}: {layer} of {net} at ({box[0]:.3f}, {box[1]:.3f}) um comes near"
                                           f" {found} of {key}")
                if layer == "Metal5" and key == "array" and not (probe - near).is_empty():
                    raise RuntimeError(f"{NAME}: Via4 of {net} at ({box[0]:.3f}, {box[1]:.3f}) um is not inside"
                                       " its track")


def draw_via4(canvas, x, y):
    """Draw one Via4 cut with its Metal4 pad, onto Metal5 that the array draws."""
    size = kit.RULES["V4.a"]
    half = size / 2
    along, across = half + 0.05, half + 0.01
    canvas.box("Via4", x - half, y - half, x + half, y + half)
    canvas.box("Metal4", x - along, y - across, x + along, y + across)


def draw_wiring(canvas, plan):
    """Draw every planned wire and via."""
    for net, layer, x1, y1, x2, y2, width in plan.wires:
        canvas.box(layer, *wire_box(x1, y1, x2, y2, width))
    for net, number, x, y, endcap in plan.vias:
        if number == 4:
            draw_via4(canvas, x, y)
        else:
            canvas.via(number, x, y, endcap=endcap)


def draw_ports(canvas, plan, pins):
    """Label the block's ports on metal, VOUT on its spine at the top edge and the rest over the clock
    generator's own pins."""
    for port in ("VIN", "STOP", "CLKOUT", "VSS"):
        metal, box = pins["clock"][port]
        canvas.pin(port, metal, plan.clock_part.box(box))
    x, _, high = plan.spines["VOUT"]
    top = round(high + REACH, 6)
    canvas.pin("VOUT", "Metal4", (x - WIRE / 2, top - PIN_LENGTH, x + WIRE / 2, top))


def build(layout, name=NAME):
    """Create the block with its origin at the lower-left corner."""
    plan = Plan()
    cells = build_subcells(layout)
    pins = check_subcell_pins(plan, cells)
    check_landings(layout, plan, cells, pins)
    cell = layout.create_cell(name)
    canvas = draw.Canvas(layout, cell)

    # Place the array, the stages and the clock generator
    canvas.place(cells["array"], *plan.array_part.origin())
    for part in plan.stage_parts:
        canvas.place(cells["stage"], *part.origin(), mirror=True)
    canvas.place(cells["clock"], *plan.clock_part.origin())

    draw_wiring(canvas, plan)
    draw_ports(canvas, plan, pins)

    # Check the box, since claims() derives the same places without drawing
    box = cell.dbbox()
    built = (box.left, box.bottom, box.right, box.top)
    if any(abs(a - b) > 1e-6 for a, b in zip(built, plan.box)):
        raise RuntimeError(f"{name}: box {built} um, the plan's {plan.box} um")
    return cell


def claims():
    """A point inside every tub and n-well of the block, the subcells' own included, with their nets."""
    return Plan().claims()


def library_cells():
    """The block at the pump's sizes."""
    return {NAME: LibraryCell(lambda layout: build(layout, NAME), lambda: netlist(NAME), claims, PORTS,
                              tubs=TUBS, ring_net=RING_NETS, picture=True)}

"""Bootstrap cell."""

# The cell lifts a pair of complementary inputs IN and INB, which swing from 0
# to VIN, to two outputs beyond the rails, both in phase with IN:
#   OUT   swings from 0 to about 2 VIN. CB1 (top T1, bottom IN) is precharged
#         to VIN by PB1 while OUT is low. PB2 passes the boosted T1 to OUT
#         while IN is high, and NB2 resets OUT while IN is low. PB1 and PB2
#         share one n-well on T1, the higher terminal of both while they conduct.
#   OUTB  swings from about -VIN to VIN. CB2 (top T2, bottom IN) is precharged
#         to 0 by NB1 while IN is high. NB3 passes the lowered T2 to OUTB while
#         IN is low, and PB3 resets OUTB to VIN while IN is high. NB1 and NB3
#         share one isolated tub whose p-well is on T2, the lowest node, with
#         its NWell ring and nBuLay on VIN and a p+ guard ring on VSS.
#
# The layout is one row of devices with Metal3 buses above (gates) and below
# (sources, drains and taps), and the two capacitors below the buses:
#
#   top buses      INB, OUT, OUTB
#   device row     tub (T2 tap, NB1, NB3), NB2, n-well T1 (tap, PB1, PB2),
#                  n-well VIN (PB3, tap), Metal2 links of OUT and OUTB
#   bottom buses   VSS, VIN, T2, OUTB, OUT, T1, IN
#   capacitors     CB2, CB1 on one Metal5 bottom plate (IN), top plates
#                  brought down by TopVia1, Via4 and Via3 beside the MIM
#
# Every device has one finger. Sources sit on the left strip of the PCell and
# drains on the right one, and both leave downwards on Metal2, while the gate
# leaves upwards, so that the three risers of a short device never meet.

from dataclasses import dataclass

from irolatch import draw, kit, sizes
from irolatch.cell import LibraryCell
from irolatch.primitives import tub

PORTS = ("IN", "INB", "OUT", "OUTB", "VIN", "VSS")

# Accepted range, um
# Every MIM in this range lies inside the kit's area range (MIM.f, MIM.g), since
# 2.4 um squared is over 1.30 um2 and 75 um squared is exactly 5,625 um2.
MIN_CAP = 2.40          # two Vmim in each direction, so that the PCell's TopMetal1 meets TM1.a
MAX_CAP = 75.0
MIN_WIDTH = 0.30        # below this the kit's PCell needs 10 nm steps to keep its contacts
MAX_WIDTH = 10.0
MIN_LENGTH = kit.MOS_MIN_L
MAX_LENGTH = 1.0

# Device row, um, with every device's Activ from y = 0 to y = w
TAP = 0.30              # tap Activ width, one contact
TAP_HEIGHT = 0.70       # shortest tap Activ, for the Activ and pSD areas (Act.d, pSD.k)
TAP_TO_DEVICE = 0.42    # tap Activ to device Activ
DEVICE_GAP = 0.50       # device Activ to device Activ, room for two Metal2 risers
STRIP = 0.16            # source and drain Metal1 strip of the PCell
FOOT_VIA = -0.30        # Via1 centre below the Activ on every strip and tap
FOOT = -0.445           # bottom of the Via1 pad on a strip foot
GATE_POLY = 0.19        # poly pad starts this far above the Activ (Gat.d)
GATE_CONTACT = 0.26     # contact on the poly pad starts this far above the Activ
GATE_VIA = 0.60         # Via1 centre above the Activ on the gate pad
GATE_METAL = 0.21       # gate Metal1 pad starts this far above the Activ (M1.b to the strips)
PAD = 0.21              # Metal1 and Metal2 pad width at a Via1
RISER = 0.21            # Metal2 riser width

# Wells and the tub, um
WELL_MARGIN = 0.40      # NWell beyond the Activ and the tap
IMPLANT_BOTTOM = -0.30  # PMOS pSD below the Activ, as the PCell draws it
GUARD_TO_NMOS = 0.40    # guard ring Activ to NB2 Activ
NMOS_TO_WELL = 0.60     # NB2 Activ to the T1 n-well (NW.d)
WELL_GAP = 2.00         # n-well to n-well of different nets (NW.b1)

# Buses and links, um
BUS_WIDTH = 0.30        # Metal3 bus
BUS_PITCH = 0.70
BUS_OFFSET = 0.60       # row edge to the first bus centre
LINK_OFFSET = 0.60      # last n-well to the first Metal2 link
LINK_PITCH = 0.70
PIN_LENGTH = 0.50
TOP_BUSES = ("INB", "OUT", "OUTB")
BOTTOM_BUSES = ("VSS", "VIN", "T2", "OUTB", "OUT", "T1", "IN")
LINKS = ("OUT", "OUTB")

# Capacitors, um
CAP_GAP = 2.00          # MIM to MIM, keeps the top plates apart (TM1.b)
PLATE_RIM = 0.60        # Metal5 beyond the MIM, as the PCell draws it (MIM.c)
ISLAND = 1.64           # TopMetal1 and Metal5 pad of a top-plate stack (TM1.a)
ISLAND_GAP = 0.60       # Metal5 island to the bottom plate (M5.f)
TAB = 0.82              # Metal5 tab of the bottom plate, width
STACK_WIRE = 0.50       # Metal4 wire from a stack to its bus
CAPS_TO_BUS = 0.60      # top of the stacks to the IN bus centre

# Device terminals as (drain, gate, source, body)
DEVICES = {
    "NB1": ("n", "VSS", "OUTB", "T2", "T2"),
    "NB3": ("n", "OUTB", "INB", "T2", "T2"),
    "NB2": ("n", "OUT", "INB", "VSS", "VSS"),
    "PB1": ("p", "VIN", "OUT", "T1", "T1"),
    "PB2": ("p", "OUT", "INB", "T1", "T1"),
    "PB3": ("p", "OUTB", "INB", "VIN", "VIN"),
}
CAPACITORS = {"CB1": ("T1", "IN"), "CB2": ("T2", "IN")}


@dataclass(frozen=True)
class Bootstrap:
    """Sizes of one bootstrap cell, um."""

    cap_w: float = sizes.BOOT_CAP_W      # CB1 and CB2 width
    cap_l: float = sizes.BOOT_CAP_L      # CB1 and CB2 length
    nmos_w: float = sizes.BOOT_NMOS_W    # NB1 to NB3 width
    pmos_w: float = sizes.BOOT_PMOS_W    # PB1 to PB3 width
    length: float = sizes.BOOT_LENGTH    # channel length of all six devices

    def __post_init__(self):
        kit.check_length("cap_w", self.cap_w, MIN_CAP, MAX_CAP)
        kit.check_length("cap_l", self.cap_l, MIN_CAP, MAX_CAP)
        kit.check_length("nmos_w", self.nmos_w, MIN_WIDTH, MAX_WIDTH)
        kit.check_length("pmos_w", self.pmos_w, MIN_WIDTH, MAX_WIDTH)
        kit.check_length("length", self.length, MIN_LENGTH, MAX_LENGTH)

    def width(self, kind):
        return self.nmos_w if kind == "n" else self.pmos_w


def pitch(l):
    """Strip pitch of the kit's one-finger PCell at channel length l."""
    return round(l + 0.38, 6)


def activ_width(l):
    return round(0.30 + pitch(l), 6)


def grow(box, amount):
    return (box[0] - amount, box[1] - amount, box[2] + amount, box[3] + amount)


class Plan:
    """Every position of the cell, in plan coordinates before the origin shift."""

    def __init__(self, params):
        self.params = p = params
        l = p.length
        width = activ_width(l)
        self.devices = {}       # name: (kind, x of the Activ, w)
        self.taps = {}          # net: (kind, x of the Activ, height)

        # Place tub content
        n_tap = max(p.nmos_w, TAP_HEIGHT)
        p_tap = max(p.pmos_w, TAP_HEIGHT)
        self.taps["T2"] = ("p", 0.0, n_tap)
        x = TAP + TAP_TO_DEVICE
        self.devices["NB1"] = ("n", x, p.nmos_w)
        x = draw.snap(x + width + DEVICE_GAP)
        self.devices["NB3"] = ("n", x, p.nmos_w)
        right = x + width
        self.inner = (
            draw.snap(-tub.CLEAR_ACTIV),
            draw.snap(min(-tub.CLEAR_ACTIV, FOOT - tub.CLEAR_METAL)),
            draw.snap(right + tub.CLEAR_ACTIV),
            draw.snap(max(n_tap + tub.CLEAR_ACTIV, p.nmos_w + GATE_VIA + 0.145 + tub.CLEAR_METAL,
                          p.nmos_w + GATE_POLY + 0.30 + tub.CLEAR_POLY)),
        )
        self.ring = grow(self.inner, tub.RING_WIDTH)
        self.buried = grow(self.ring, -tub.BURIED_INSET)
        self.guard = grow(self.ring, tub.GUARD_GAP + tub.GUARD_WIDTH)
        self.tub_box = grow(self.guard, kit.RULES["pSD.c1"])

        # Place NB2 beside the guard ring
        x = draw.snap(self.guard[2] + GUARD_TO_NMOS)
        self.devices["NB2"] = ("n", x, p.nmos_w)

        # Place n-well T1 with its tap, PB1 and PB2
        left = draw.snap(x + width + NMOS_TO_WELL)
        x = draw.snap(left + WELL_MARGIN)
        self.taps["T1"] = ("n", x, p_tap)
        x = draw.snap(x + TAP + TAP_TO_DEVICE)
        self.devices["PB1"] = ("p", x, p.pmos_w)
        x = draw.snap(x + width + DEVICE_GAP)
        self.devices["PB2"] = ("p", x, p.pmos_w)
        self.well_t1 = (left, -WELL_MARGIN, draw.snap(x + width + WELL_MARGIN), p_tap + WELL_MARGIN)

        # Place n-well VIN with PB3 and its tap
        left = draw.snap(self.well_t1[2] + WELL_GAP)
        x = draw.snap(left + WELL_MARGIN)
        self.devices["PB3"] = ("p", x, p.pmos_w)
        x = draw.snap(x + width + TAP_TO_DEVICE)
        self.taps["VIN"] = ("n", x, p_tap)
        self.well_vin = (left, -WELL_MARGIN, draw.snap(x + TAP + WELL_MARGIN), p_tap + WELL_MARGIN)

        # Collect terminals by side as (x, net, y of the Via1, Via1 drawn here)
        self.bottom = []
        self.top = []
        for name, (kind, x0, w) in self.devices.items():
            _, drain, gate, source, _ = DEVICES[name]
            self.bottom.append((draw.snap(x0 + 0.07 + STRIP / 2), source, FOOT_VIA, False))
            self.bottom.append((draw.snap(x0 + pitch(l) + 0.07 + STRIP / 2), drain, FOOT_VIA, False))
            self.top.append((self.gate_x(x0), gate, w + GATE_VIA, False))
        for net, (kind, x0, height) in self.taps.items():
            self.bottom.append((draw.snap(x0 + TAP / 2), net, FOOT_VIA, False))
        ring = (self.ring[0] + tub.RING_WIDTH / 2, self.ring[1] + tub.RING_WIDTH / 2)
        self.bottom.append((draw.snap(ring[0]), "VIN", draw.snap(ring[1]), True))
        guard = (self.guard[0] + tub.GUARD_WIDTH / 2, self.guard[1] + tub.GUARD_WIDTH / 2)
        self.bottom.append((draw.snap(guard[0]), "VSS", draw.snap(guard[1]), True))

        # Stack buses above and below the row
        row_top = max(self.tub_box[3], p.pmos_w + GATE_VIA + 0.145, p.nmos_w + GATE_VIA + 0.145)
        row_bottom = self.tub_box[1]
        self.bus_y = {}
        for index, net in enumerate(TOP_BUSES):
            self.bus_y[("top", net)] = draw.snap(row_top + BUS_OFFSET + index * BUS_PITCH)
        for index, net in enumerate(BOTTOM_BUSES):
            self.bus_y[("bottom", net)] = draw.snap(row_bottom - BUS_OFFSET - index * BUS_PITCH)
        self.links = {net: draw.snap(self.well_vin[2] + LINK_OFFSET + index * LINK_PITCH)
                      for index, net in enumerate(LINKS)}

        # Place capacitors below the buses
        stacks_top = draw.snap(self.bus_y[("bottom", "IN")] - CAPS_TO_BUS)
        self.island_y = draw.snap(stacks_top - ISLAND / 2)
        self.plate_top = draw.snap(stacks_top - ISLAND - ISLAND_GAP)
        cap_y = draw.snap(self.plate_top - PLATE_RIM - p.cap_l)
        cap_x = draw.snap(self.tub_box[0] + PLATE_RIM)
        right = draw.snap(cap_x + p.cap_w + CAP_GAP)
        self.caps = {"CB2": (cap_x, cap_y), "CB1": (right, cap_y)}
        self.plate = (cap_x - PLATE_RIM, cap_y - PLATE_RIM, right + p.cap_w + PLATE_RIM, self.plate_top)
        self.stack_x = {
            "T2": draw.snap(cap_x + p.cap_w / 2),
            "T1": draw.snap(right + p.cap_w / 2),
            "IN": draw.snap(cap_x + p.cap_w + CAP_GAP / 2),
        }

        # Span buses over their ends
        ends = {}
        for x, net, _, _ in self.bottom:
            ends.setdefault(("bottom", net), []).append(x)
        for x, net, _, _ in self.top:
            ends.setdefault(("top", net), []).append(x)
        for net, x in self.links.items():
            ends[("top", net)].append(x)
            ends[("bottom", net)].append(x)
        for net, x in self.stack_x.items():
            ends.setdefault(("bottom", net), []).append(x)
        self.spans = {}
        for key, xs in ends.items():
            low, high = min(xs) - 0.15, max(xs) + 0.15
            if high - low < PIN_LENGTH + 0.3:
                high = low + PIN_LENGTH + 0.3
            self.spans[key] = (draw.snap(low), draw.snap(high))

        # Find the cell box and the origin shift
        right = max([self.plate[2]] + [high for _, high in self.spans.values()])
        top = self.bus_y[("top", TOP_BUSES[-1])] + BUS_WIDTH / 2
        left = min([self.tub_box[0], self.plate[0]] + [low for low, _ in self.spans.values()])
        bottom = self.plate[1]
        self.box = (left, bottom, right, top)
        self.shift = (draw.snap(-left), draw.snap(-bottom))

    def gate_x(self, x0):
        """Centre of the gate of a device whose Activ starts at x0, on the grid."""
        return draw.snap(x0 + 0.34 + self.params.length / 2)

    def to_cell(self, x, y):
        """A plan point in the cell's coordinates."""
        return (draw.snap(x + self.shift[0]), draw.snap(y + self.shift[1]))


def draw_device(canvas, plan, name):
    """Place one device and draw its gate pad and strip feet."""
    kind, x0, w = plan.devices[name]
    l = plan.params.length
    model = kit.NMOS_MODEL if kind == "n" else kit.PMOS_MODEL
    canvas.place(draw.mos_cell(canvas.layout, model, w, l, 1), x0, 0.0)

    # Draw gate pad above the Activ
    gate_left = draw.snap(x0 + 0.34)
    gate_right = draw.snap(gate_left + l)
    xg = plan.gate_x(x0)
    canvas.box("GatPoly", gate_left, w, gate_right, w + GATE_POLY + 0.30)
    canvas.box("GatPoly", min(xg - 0.15, gate_left), w + GATE_POLY, max(xg + 0.15, gate_right), w + GATE_POLY + 0.30)
    canvas.box("Cont", xg - 0.08, w + GATE_CONTACT, xg + 0.08, w + GATE_CONTACT + 0.16)
    canvas.box("Metal1", xg - PAD / 2, w + GATE_METAL, xg + PAD / 2, w + GATE_VIA + 0.145)
    canvas.via(1, xg, w + GATE_VIA)

    # Draw strip feet with their Via1
    for strip in (0.07, pitch(l) + 0.07):
        x = draw.snap(x0 + strip)
        canvas.box("Metal1", x, FOOT_VIA, x + STRIP, 0.0)
        canvas.via(1, x + STRIP / 2, FOOT_VIA)


def draw_tap(canvas, net, kind, x0, height):
    """Draw one body tap with its Metal1 foot and Via1."""
    box = (x0, 0.0, x0 + TAP, height)
    canvas.box("Activ", *box)
    canvas.contacts(box)
    canvas.box("Metal1", x0, FOOT, x0 + TAP, height)
    canvas.via(1, draw.snap(x0 + TAP / 2), FOOT_VIA)
    if kind == "p":
        enclosure = kit.RULES["pSD.c1"]
        canvas.box("pSD", *grow(box, enclosure))
        canvas.box("Substrate", *box)


def draw_wells(canvas, plan):
    """Draw the tub around NB1 and NB3 and the two PMOS n-wells."""
    # Draw NWell ring, its tap and the buried layer
    canvas.ring("NWell", plan.ring, tub.RING_WIDTH)
    canvas.tap_ring(grow(plan.ring, -tub.RING_TAP), tub.RING_WIDTH - 2 * tub.RING_TAP, plus=False)
    canvas.box("nBuLay", *plan.buried)

    # Draw p+ guard ring on VSS
    canvas.tap_ring(plan.guard, tub.GUARD_WIDTH, plus=True)
    canvas.ring("Substrate", plan.guard, tub.GUARD_WIDTH)

    # Draw n-wells and join the PMOS implants
    width = activ_width(plan.params.length)
    enclosure = kit.RULES["pSD.c"]
    for well, names in ((plan.well_t1, ("PB1", "PB2")), (plan.well_vin, ("PB3",))):
        canvas.box("NWell", *well)
        first, last = plan.devices[names[0]][1], plan.devices[names[-1]][1] + width
        canvas.box("pSD", first - enclosure, IMPLANT_BOTTOM, last + enclosure, plan.params.pmos_w - IMPLANT_BOTTOM)


def draw_capacitors(canvas, plan):
    """Place CB1 and CB2 on one bottom plate and bring both plates down to Metal4."""
    p = plan.params
    mim = draw.mim_cell(canvas.layout, p.cap_w, p.cap_l)
    for name, (x, y) in plan.caps.items():
        canvas.place(mim, x, y)
    canvas.box("Metal5", *plan.plate)

    # Run each top plate over the MIM edge to a TopVia1 beside the plate
    half = ISLAND / 2
    y = plan.island_y
    for net, name in (("T1", "CB1"), ("T2", "CB2")):
        x = plan.stack_x[net]
        middle = draw.snap(plan.caps[name][1] + p.cap_l / 2)
        canvas.box("TopMetal1", x - half, middle, x + half, y + half)
        canvas.box("TopVia1", x - 0.21, y - 0.21, x + 0.21, y + 0.21)
        canvas.box("Metal5", x - half, y - half, x + half, y + half)
        draw_via4_stack(canvas, x, y)

    # Run the bottom plate up in a tab
    x = plan.stack_x["IN"]
    canvas.box("Metal5", x - TAB / 2, plan.plate_top - 0.1, x + TAB / 2, y + half)
    draw_via4_stack(canvas, x, y)


def draw_via4_stack(canvas, x, y):
    """Draw four Via4 under a Metal5 pad with their Metal4 pad."""
    size = kit.RULES["V4.a"]
    offset = draw.snap((size + kit.RULES["V4.b"]) / 2)
    for dx in (-offset, offset):
        for dy in (-offset, offset):
            cx, cy = draw.snap(x + dx), draw.snap(y + dy)
            canvas.box("Via4", cx - size / 2, cy - size / 2, cx + size / 2, cy + size / 2)
    reach = draw.snap(offset + size / 2 + 0.05)
    canvas.box("Metal4", x - reach, y - reach, x + reach, y + reach)
    canvas.box("Metal5", x - reach, y - reach, x + reach, y + reach)


def draw_routing(canvas, plan, labels):
    """Draw risers, buses, links and stacks, and label the ports."""
    half = RISER / 2

    # Draw buses
    for (side, net), (low, high) in plan.spans.items():
        y = plan.bus_y[(side, net)]
        canvas.box("Metal3", low, y - BUS_WIDTH / 2, high, y + BUS_WIDTH / 2)

    # Run risers from the terminals to their buses
    for side, terminals in (("bottom", plan.bottom), ("top", plan.top)):
        for x, net, y, own_via in terminals:
            bus = plan.bus_y[(side, net)]
            if own_via:
                canvas.via(1, x, y)
            canvas.box("Metal2", x - half, min(y, bus), x + half, max(y, bus))
            canvas.via(2, x, bus)

    # Join the top and bottom buses of OUT and OUTB
    for net, x in plan.links.items():
        low, high = plan.bus_y[("bottom", net)], plan.bus_y[("top", net)]
        canvas.box("Metal2", x - half, low, x + half, high)
        canvas.via(2, x, low)
        canvas.via(2, x, high)

    # Run the capacitor stacks up to their buses on Metal4
    wire = STACK_WIRE / 2
    for net, x in plan.stack_x.items():
        bus = plan.bus_y[("bottom", net)]
        canvas.box("Metal4", x - wire, plan.island_y, x + wire, bus + 0.145)
        canvas.via(3, x, bus)

    # Label the ports at the left ends of their buses
    if labels:
        for net in PORTS:
            side = "top" if net == "INB" else "bottom"
            low, _ = plan.spans[(side, net)]
            y = plan.bus_y[(side, net)]
            canvas.pin(net, "Metal3", (low, y - BUS_WIDTH / 2, low + PIN_LENGTH, y + BUS_WIDTH / 2))


def build(layout, name="bootstrap", params=None, labels=True):
    """Create the bootstrap cell with its origin at the lower-left corner."""
    params = params or Bootstrap()
    plan = Plan(params)
    cell = layout.create_cell(name)
    canvas = draw.Canvas(layout, cell, *plan.shift)
    for device in plan.devices:
        draw_device(canvas, plan, device)
    for net, (kind, x0, height) in plan.taps.items():
        draw_tap(canvas, net, kind, x0, height)
    draw_wells(canvas, plan)
    draw_capacitors(canvas, plan)
    draw_routing(canvas, plan, labels)
    return cell


def claims(params=None):
    """A point inside the tub and each n-well of the built cell, with the nets they carry."""
    plan = Plan(params or Bootstrap())

    def middle(box):
        return plan.to_cell((box[0] + box[2]) / 2, (box[1] + box[3]) / 2)

    return [
        ("isolbox", middle(plan.inner), {"isosub": "T2", "NWell": "VIN", "bn": "VSS"}),
        ("nwell", middle(plan.well_t1), {"NWell": "T1", "bn": "VSS"}),
        ("nwell", middle(plan.well_vin), {"NWell": "VIN", "bn": "VSS"}),
    ]


def netlist(params=None, name="bootstrap"):
    """SPICE subcircuit of the bootstrap cell, written from its parameters alone."""
    p = params or Bootstrap()
    lines = [f".subckt {name} {' '.join(PORTS)}"]
    for device, (top, bottom) in CAPACITORS.items():
        lines.append(f"X{device} {top} {bottom} cap_cmim w={p.cap_w:g}u l={p.cap_l:g}u")
    for device in ("PB1", "PB2", "NB2", "NB1", "NB3", "PB3"):
        kind, drain, gate, source, body = DEVICES[device]
        model = kit.NMOS_MODEL if kind == "n" else kit.PMOS_MODEL
        lines.append(f"X{device} {drain} {gate} {source} {body} {model} w={p.width(kind):g}u l={p.length:g}u ng=1")
    lines.append(f".ends {name}")
    return "\n".join(lines) + "\n"


def library_cell(name, params, picture=False):
    """The library record of one bootstrap cell."""
    return LibraryCell(lambda layout: build(layout, name, params),
                       lambda: netlist(params, name),
                       lambda: claims(params),
                       PORTS, tubs=1, ring_net="VIN", picture=picture)


# Sizes that the library keeps drawn, as (cap_w, cap_l, nmos_w, pmos_w, length)
# in um: the ends of the accepted range, then three uneven sizes inside it.
SIZE_LIST = {
    "min": (MIN_CAP, MIN_CAP, MIN_WIDTH, MIN_WIDTH, MIN_LENGTH),
    "max": (MAX_CAP, MAX_CAP, MAX_WIDTH, MAX_WIDTH, MAX_LENGTH),
    "size1": (5.135, 12.07, 0.745, 2.315, 0.165),
    "size2": (23.455, 3.61, 4.385, 1.105, 0.455),
    "size3": (11.115, 31.005, 1.935, 6.275, 0.235),
}


def library_cells():
    """The driver's cell and the buffers' last-stage cell at the pump's sizes, and every size of the size list."""
    final = Bootstrap(sizes.FINAL_CAP_W, sizes.FINAL_CAP_L, sizes.FINAL_BOOT_W, sizes.FINAL_BOOT_W,
                      sizes.FINAL_BOOT_LENGTH)
    cells = {"bootstrap": library_cell("bootstrap", Bootstrap(), picture=True),
             "bootstrap_final": library_cell("bootstrap_final", final, picture=True)}
    for suffix, size in SIZE_LIST.items():
        cells[f"bootstrap_{suffix}"] = library_cell(f"bootstrap_{suffix}", Bootstrap(*size))
    return cells

"""Bulk-switched charge-transfer switch core."""

from dataclasses import dataclass

from irolatch import draw, kit

# Local layout constants, um
TAP_WIDTH = 0.48          # Activ width of the bulk tap strip
TAP_TO_DEVICE = 0.42      # tap Activ to switch Activ
DEVICE_GAP = 0.70         # switch Activ to auxiliary Activ, room for the gate via beside a drain riser
STRIP = 0.16              # source and drain Metal1 strip width of the PCell
VIA_PAD = 0.21            # Metal1 or Metal2 pad under one Via1
POLY_BAR = 0.30           # height of the gate bar joining the fingers
BAR_LEVEL = 0.18          # gate bar starts this far above the Activ
SOURCE_BAR = (-0.52, -0.30)   # Metal1 bar joining the sources, y range
BULK_BAR = (-1.00, -0.80)     # Metal1 bar from the tap to the auxiliary drain
DRAIN_FOOT = -0.12            # drain strips reach down to here, for Metal1 area (M1.d)
TIE_FOOT = -0.45              # auxiliary source strip reaches down to here, for M1.d
MIN_FINGER = 0.50             # narrowest switch finger the core draws, um
MAX_FINGER = 10.0             # widest switch finger, um
MAX_FINGERS = 16              # most switch fingers
MIN_AUX = 0.30                # narrowest auxiliary device the core draws, um
MAX_AUX = 5.0                 # widest auxiliary device, um
MAX_LENGTH = 1.0              # longest channel of either device, um

# Sizes that the library keeps drawn, as (channel length, fingers, total switch
# width, auxiliary width) in um, used for both the NMOS and the PMOS switch. The
# ends of the accepted range come first, then eight random sizes (seed 20261223)
# on which the generators once broke the grid rules.
SIZE_LIST = {
    "min": (0.13, 1, 0.5, 0.3),
    "max": (1.0, 16, 160.0, 5.0),
    "size1": (0.5, 5, 11.375, 0.415),
    "size2": (0.5, 1, 0.855, 0.585),
    "size3": (0.35, 6, 8.76, 0.345),
    "size4": (0.15, 1, 2.76, 1.165),
    "size5": (0.13, 4, 15.26, 1.185),
    "size6": (0.35, 5, 3.05, 0.795),
    "size7": (0.13, 6, 18.39, 0.73),
    "size8": (0.2, 3, 11.85, 1.175),
}


@dataclass(frozen=True)
class Switch:
    """One charge-transfer switch and its auxiliary bulk-tie device."""

    kind: str          # "n" or "p"
    w: float           # switch width, all fingers, um
    l: float           # channel length, um
    ng: int            # switch fingers
    aux_w: float       # auxiliary width, um
    aux_l: float       # auxiliary length, um

    def __post_init__(self):
        if self.kind not in ("n", "p"):
            raise kit.ParameterError(f"kind must be 'n' or 'p', got {self.kind!r}")
        kit.check_count("ng", self.ng, 1, MAX_FINGERS)
        kit.check_length("w", self.w, kit.MOS_MIN_W)
        kit.check_length("l", self.l, kit.MOS_MIN_L, MAX_LENGTH)
        kit.check_length("aux_w", self.aux_w, MIN_AUX, MAX_AUX)
        kit.check_length("aux_l", self.aux_l, kit.MOS_MIN_L, MAX_LENGTH)
        kit.check_length("w / ng", round(self.w / self.ng, 9), MIN_FINGER, MAX_FINGER)

    @classmethod
    def listed(cls, kind, size):
        """A switch of one entry of SIZE_LIST, auxiliary length equal to the switch's."""
        l, ng, w, aux_w = size
        return cls(kind, w, l, ng, aux_w, l)

    @property
    def model(self):
        return kit.NMOS_MODEL if self.kind == "n" else kit.PMOS_MODEL

    @property
    def finger(self):
        return round(self.w / self.ng, 6)


def pitch(l):
    """Finger pitch of the kit's PCell at channel length l."""
    return round(l + 0.38, 6)


def activ_width(l, ng):
    return round(0.30 + pitch(l) * ng, 6)


def strip_left(l, index):
    return round(0.07 + pitch(l) * index, 6)


def gate_left(l, index):
    return round(0.34 + pitch(l) * index, 6)


class Core:
    """Geometry of a switch core in its own coordinates, tap Activ at x = 0."""

    def __init__(self, switch):
        self.switch = switch
        s = switch
        self.switch_x = TAP_WIDTH + TAP_TO_DEVICE
        self.switch_width = activ_width(s.l, s.ng)
        self.aux_x = round(self.switch_x + self.switch_width + DEVICE_GAP, 6)
        self.aux_width = activ_width(s.aux_l, 1)
        self.height = s.finger
        self.top_activ = max(self.height, s.aux_w)
        self.bar_bottom = round(self.top_activ + BAR_LEVEL, 6)
        self.bar_top = round(self.bar_bottom + POLY_BAR, 6)
        self.gate_metal = (round(self.bar_bottom + 0.03, 6), round(self.bar_top - 0.03, 6))
        self.drain_bus = (round(self.bar_top + 0.27, 6), round(self.bar_top + 0.48, 6))
        self.gate_x = round(self.switch_x + self.switch_width + DEVICE_GAP / 2, 6)
        self.tie_y = draw.snap(s.aux_w / 2)
        self.right = round(self.aux_x + self.aux_width, 6)
        # Tap a PMOS n-well at both ends, since a wide core puts its far
        # P+ Activ more than 20 um from a single tap (LU.a)
        self.right_tap_x = None
        if s.kind == "p":
            self.right_tap_x = round(self.right + TAP_TO_DEVICE, 6)
            self.right = round(self.right_tap_x + TAP_WIDTH, 6)

    def strips(self, start):
        """Left edges of the switch strips of one parity, 0 for sources, 1 for drains."""
        return [round(self.switch_x + strip_left(self.switch.l, i), 6) for i in range(start, self.switch.ng + 1, 2)]

    def activ_box(self):
        return (0.0, 0.0, self.right, self.top_activ)

    def metal_box(self):
        return (0.0, BULK_BAR[0], self.right, self.drain_bus[1])

    def source_x(self):
        sources = self.strips(0)
        return round((sources[0] + sources[-1] + STRIP) / 2, 6)

    def drain_x(self):
        drains = self.strips(1)
        return round(drains[len(drains) // 2] + STRIP / 2, 6)

    def tie_x(self):
        return round(self.aux_x + 0.07 + STRIP / 2, 6)

    def tap_x(self):
        return TAP_WIDTH / 2


def draw_core(canvas, switch, mos_cell):
    """Draw the switch, its auxiliary device and the bulk tap, and wire them locally."""
    core = Core(switch)
    s = switch
    p = s.kind == "p"

    # Place devices
    canvas.place(mos_cell(s.model, s.finger * s.ng, s.l, s.ng), core.switch_x, 0)
    canvas.place(mos_cell(s.model, s.aux_w, s.aux_l, 1), core.aux_x, 0)

    # Draw bulk tap strips
    tap = (0.0, 0.0, TAP_WIDTH, core.height)
    canvas.box("Activ", *tap)
    canvas.box("Metal1", 0.0, BULK_BAR[0], TAP_WIDTH, core.height)
    canvas.contacts(tap)
    if core.right_tap_x is not None:
        right_tap = (core.right_tap_x, 0.0, core.right, core.height)
        canvas.box("Activ", *right_tap)
        canvas.box("Metal1", core.right_tap_x, BULK_BAR[0], core.right, core.height)
        canvas.contacts(right_tap)
    if not p:
        enclosure = kit.RULES["pSD.c1"]
        canvas.box("pSD", -enclosure, -enclosure, TAP_WIDTH + enclosure, core.height + enclosure)
        canvas.box("Substrate", *tap)

    # Join gates with a poly bar
    first_gate = core.switch_x + gate_left(s.l, 0)
    aux_gate = core.aux_x + gate_left(s.aux_l, 0)
    canvas.box("GatPoly", first_gate, core.bar_bottom, aux_gate + s.aux_l, core.bar_top)
    for index in range(s.ng):
        x = core.switch_x + gate_left(s.l, index)
        canvas.box("GatPoly", x, core.height, x + s.l, core.bar_bottom)
    canvas.box("GatPoly", aux_gate, s.aux_w, aux_gate + s.aux_l, core.bar_bottom)
    bar = (first_gate, core.bar_bottom, aux_gate + s.aux_l, core.bar_top)
    canvas.contacts(bar)
    canvas.box("Metal1", bar[0], core.gate_metal[0], bar[2], core.gate_metal[1])
    if p:
        enclosure = kit.RULES["pSD.c"]
        devices_right = core.aux_x + core.aux_width
        canvas.box("pSD", core.switch_x - enclosure, -0.30, devices_right + enclosure, core.bar_top + enclosure)

    # Join sources below the switch
    sources = core.strips(0)
    for x in sources:
        canvas.box("Metal1", x, SOURCE_BAR[0], x + STRIP, 0.0)
    canvas.box("Metal1", sources[0] - 0.1, SOURCE_BAR[0], sources[-1] + STRIP + 0.1, SOURCE_BAR[1])
    canvas.via(1, core.source_x(), (SOURCE_BAR[0] + SOURCE_BAR[1]) / 2, endcap="x")

    # Lift drains to a Metal2 bus above the gate bar
    half = VIA_PAD / 2
    drains = core.strips(1)
    for x in drains:
        centre = x + STRIP / 2
        low = max(core.height - 0.5, 0.145)
        canvas.box("Metal1", x, DRAIN_FOOT, x + STRIP, 0.0)
        canvas.via(1, centre, low)
        canvas.box("Metal2", centre - half, low, centre + half, core.drain_bus[1])
    canvas.box("Metal2", drains[0] + STRIP / 2 - half, core.drain_bus[0], drains[-1] + STRIP / 2 + half, core.drain_bus[1])

    # Tie the auxiliary drain to the tap
    aux_drain = core.aux_x + strip_left(s.aux_l, 1)
    canvas.box("Metal1", aux_drain, BULK_BAR[0], aux_drain + STRIP, 0.0)
    bar_right = core.right if core.right_tap_x is not None else aux_drain + STRIP
    canvas.box("Metal1", 0.0, BULK_BAR[0], bar_right, BULK_BAR[1])

    # Put vias on the auxiliary source and the gate bar
    aux_source = core.aux_x + strip_left(s.aux_l, 0)
    canvas.box("Metal1", aux_source, TIE_FOOT, aux_source + STRIP, 0.0)
    canvas.via(1, core.tie_x(), core.tie_y)
    canvas.via(1, core.gate_x, sum(core.gate_metal) / 2, endcap="x")
    return core


RISER = 0.21            # Metal2 riser width
PIN_LENGTH = 0.50       # Metal2 pin at the end of a riser


def riser_positions(core, bottom, top):
    """Metal2 risers from the core to the cell edges as x, low and high, by port."""
    return {
        "D": (core.drain_x(), core.drain_bus[0], top),
        "G": (core.gate_x, core.gate_metal[0], top),
        "S": (core.source_x(), bottom, SOURCE_BAR[1]),
        "TIE": (core.tie_x(), bottom, round(core.tie_y + 0.145, 6)),
    }


def draw_risers(canvas, core, bottom, top):
    """Run Metal2 risers from the core to the cell edges; return them by port."""
    half = RISER / 2
    risers = riser_positions(core, bottom, top)
    for x, low, high in risers.values():
        canvas.box("Metal2", x - half, low, x + half, high)
    return risers


def draw_riser_pins(canvas, risers, bottom, top):
    """Label the riser ends as ports."""
    half = RISER / 2
    for name, (x, low, high) in risers.items():
        end = (x - half, top - PIN_LENGTH, x + half, top) if high == top else (x - half, bottom, x + half, bottom + PIN_LENGTH)
        canvas.pin(name, "Metal2", end)


def netlist_lines(switch, d, g, s, tie, bulk, prefix):
    """SPICE lines of one switch and its auxiliary device."""
    sw = switch
    return [
        f"X{prefix}SW {d} {g} {s} {bulk} {sw.model} w={sw.w:g}u l={sw.l:g}u ng={sw.ng}",
        f"X{prefix}AUX {bulk} {g} {tie} {bulk} {sw.model} w={sw.aux_w:g}u l={sw.aux_l:g}u ng=1",
    ]

"""Common-centroid MIM capacitor array."""

from dataclasses import dataclass

from irolatch import draw, kit, sizes
from irolatch.cell import LibraryCell

# Capacitors in the order of their columns in the upper half, left to right
CAPACITORS = ("P1", "Q1", "P2", "Q2", "P3", "Q3")
BOTTOM = "_BOTTOM"
PORTS = tuple(port for name in CAPACITORS for port in (name, name + BOTTOM))

# Accepted range of one unit and of the units per capacitor
MIN_UNIT_W = 7.2        # um, room for two TopMetal1 risers side by side in the channel
MAX_UNIT_W = 40.0       # um, see MAX_UNIT_L
MIN_UNIT_L = 3.0        # um, two rows of Vmim so that the PCell's TopMetal1 meets TM1.a
MAX_UNIT_L = 40.0       # um, keeps the largest cell at 76,800 um2 of MIM, under half of MIM.gR (174,800 um2)
MIN_UNITS = 2
MAX_UNITS = 8

# Array geometry, um
COLUMN_GAP = 2.0        # MIM to MIM across columns, for TM1.b between the top plates
ROW_GAP = 0.6           # MIM to MIM inside a column (MIM.b); the Metal5 plates merge
PLATE_RIM = 0.6         # Metal5 beyond the MIM, as the PCell draws it (MIM.c)
CHANNEL_RIM = 1.0       # Metal5 beyond the MIM on the channel side, holds the Via4 pair
CHANNEL_MARGIN = 2.1    # MIM edge to the nearest track, keeps risers 1.64 um from the far plates
TRACK_WIDTH = 0.8       # Metal5 track, one TopVia1 with TV1.c on each side
TRACK_SPACE = 0.4
RISER_INSET = 0.6       # MIM side to a TopMetal1 riser, inside the PCell's TopMetal1
RISER_OVERLAP = 1.0     # TopMetal1 riser over the MIM, past the edge of the PCell's TopMetal1
TOP_RISER = 2.1         # TopMetal1 riser width, two TopVia1 with TV1.d
METAL4_RISER = 0.7      # Metal4 riser width, two Via4 with their endcaps
METAL4_OFFSET = 0.6     # column centre to each Metal4 riser centre
PIN_LENGTH = 2.0        # Metal5 pin at the left end of a track

# Tracks from the top of the channel down
TRACKS = CAPACITORS + tuple(name + BOTTOM for name in CAPACITORS)


@dataclass(frozen=True)
class CapArray:
    """Six pumping capacitors of equal cap_cmim units."""

    unit_w: float = sizes.PUMP_CAP_UNIT_W     # MIM width along x, um
    unit_l: float = sizes.PUMP_CAP_UNIT_L     # MIM length along y, um
    units: int = sizes.PUMP_CAP_UNITS         # units of each capacitor

    def __post_init__(self):
        kit.check_length("unit_w", self.unit_w, MIN_UNIT_W, MAX_UNIT_W)
        kit.check_length("unit_l", self.unit_l, MIN_UNIT_L, MAX_UNIT_L)
        kit.check_count("units", self.units, MIN_UNITS, MAX_UNITS)
        if self.units % 2:
            raise kit.ParameterError(f"units = {self.units} is odd, and the array pairs every unit with "
                                     "one point-symmetric about its centre")
        area = self.unit_w * self.unit_l
        if area < kit.RULES["MIM.f"] or area > kit.RULES["MIM.g"]:
            raise kit.ParameterError(f"unit area {area:g} um2 is outside the kit's MIM.f and MIM.g limits")

    @property
    def rows(self):
        """Units of one capacitor in each half of the array."""
        return self.units // 2


def capacitor_of(half, column):
    """The capacitor of one column in the upper (1) or lower (0) half."""
    return CAPACITORS[column] if half else CAPACITORS[len(CAPACITORS) - 1 - column]


class Geometry:
    """Positions of the units, tracks and risers, MIM of the lower-left unit at 0, 0."""

    def __init__(self, params):
        p = params
        self.params = p
        self.pitch_x = draw.snap(p.unit_w + COLUMN_GAP)
        self.pitch_y = draw.snap(p.unit_l + ROW_GAP)
        self.half = draw.snap(p.rows * p.unit_l + (p.rows - 1) * ROW_GAP)
        self.track_pitch = draw.snap(TRACK_WIDTH + TRACK_SPACE)
        tracks = len(TRACKS)
        self.channel = draw.snap(2 * CHANNEL_MARGIN + (tracks - 1) * self.track_pitch + TRACK_WIDTH)
        self.upper = draw.snap(self.half + self.channel)
        self.columns = len(CAPACITORS)
        self.width = draw.snap((self.columns - 1) * self.pitch_x + p.unit_w)
        self.height = draw.snap(2 * self.half + self.channel)
        self.bbox = (-PLATE_RIM, -PLATE_RIM, draw.snap(self.width + PLATE_RIM), draw.snap(self.height + PLATE_RIM))

    def column_x(self, column):
        return draw.snap(column * self.pitch_x)

    def unit_origin(self, half, column, row):
        """MIM lower-left corner of one unit."""
        base = self.upper if half else 0.0
        return self.column_x(column), draw.snap(base + row * self.pitch_y)

    def units(self):
        """Every unit as (capacitor, half, column, row, x, y)."""
        for half in (0, 1):
            for column in range(self.columns):
                for row in range(self.params.rows):
                    x, y = self.unit_origin(half, column, row)
                    yield capacitor_of(half, column), half, column, row, x, y

    def track(self, net):
        """Bottom and top edge of the track of one net."""
        index = TRACKS.index(net)
        top = draw.snap(self.upper - CHANNEL_MARGIN - index * self.track_pitch)
        return draw.snap(top - TRACK_WIDTH), top

    def track_centre(self, net):
        bottom, top = self.track(net)
        return draw.snap((bottom + top) / 2)

    def centre(self):
        """Centre of the bounding box of all MIM units."""
        return self.width / 2, self.height / 2

    def top_riser_x(self, half, column):
        """Left edge of a column's TopMetal1 riser; upper columns on the left, lower on the right."""
        x = self.column_x(column)
        if half:
            return draw.snap(x + RISER_INSET)
        return draw.snap(x + self.params.unit_w - RISER_INSET - TOP_RISER)

    def metal4_riser_x(self, half, column):
        """Centre of a column's Metal4 riser."""
        middle = draw.snap(self.column_x(column) + self.params.unit_w / 2)
        return draw.snap(middle - METAL4_OFFSET if half else middle + METAL4_OFFSET)


def plate_span(layout, unit):
    """x and y extent of the TopMetal1 plate that the kit's PCell draws, um."""
    index = layout.find_layer(*kit.LAYERS["TopMetal1"])
    box = unit.bbox(index).to_dtype(layout.dbu)
    return (round(box.left, 6), round(box.right, 6)), (round(box.bottom, 6), round(box.top, 6))


def via4_pair(canvas, x, y):
    """Two Via4 cuts side by side, centred at x, y; return the Metal4 box they need."""
    size = kit.RULES["V4.a"]
    offset = draw.snap((size + kit.RULES["V4.b"]) / 2)
    for cx in (x - offset, x + offset):
        canvas.box("Via4", cx - size / 2, y - size / 2, cx + size / 2, y + size / 2)
    return y - size / 2 - 0.1, y + size / 2 + 0.1


def topvia1_pair(canvas, left, y):
    """Two TopVia1 cuts in a riser whose left edge is at left, centred at y; return the riser's y reach."""
    size = kit.RULES["TV1.a"]
    enclosure = kit.RULES["TV1.d"]
    half = draw.snap(size / 2)
    for x in (left + enclosure, left + 2 * enclosure + size):
        canvas.box("TopVia1", x, y - half, x + size, y + half)
    return y - half - enclosure, y + half + enclosure


def draw_array(canvas, params, geometry, labels=True):
    """Place the units, join each column and run the columns to their tracks."""
    p = params
    g = geometry
    unit = draw.mim_cell(canvas.layout, p.unit_w, p.unit_l)
    (plate_left, plate_right), (plate_bottom, plate_top) = plate_span(canvas.layout, unit)

    # Place units
    for _, _, _, _, x, y in g.units():
        canvas.place(unit, x, y)

    for half in (0, 1):
        for column in range(g.columns):
            net = capacitor_of(half, column)
            x, bottom = g.unit_origin(half, column, 0)
            _, last = g.unit_origin(half, column, p.rows - 1)
            top = draw.snap(last + p.unit_l)

            # Join top plates
            canvas.box("TopMetal1", x + plate_left, bottom + plate_bottom, x + plate_right, last + plate_top)

            # Join and widen bottom plates
            inner = top + CHANNEL_RIM if half == 0 else bottom - CHANNEL_RIM
            outer = bottom - PLATE_RIM if half == 0 else top + PLATE_RIM
            canvas.box("Metal5", x - PLATE_RIM, outer, x + p.unit_w + PLATE_RIM, inner)

            # Run top plate to track
            edge = top if half == 0 else bottom
            riser = g.top_riser_x(half, column)
            low, high = topvia1_pair(canvas, riser, g.track_centre(net))
            if half:
                canvas.box("TopMetal1", riser, low, riser + TOP_RISER, draw.snap(edge + RISER_OVERLAP))
            else:
                canvas.box("TopMetal1", riser, draw.snap(edge - RISER_OVERLAP), riser + TOP_RISER, high)

            # Run bottom plate to track
            centre = g.metal4_riser_x(half, column)
            rim = draw.snap(edge + CHANNEL_RIM / 2 if half == 0 else edge - CHANNEL_RIM / 2)
            track = g.track_centre(net + BOTTOM)
            reach_rim = via4_pair(canvas, centre, rim)
            reach_track = via4_pair(canvas, centre, track)
            low = min(reach_rim[0], reach_track[0])
            high = max(reach_rim[1], reach_track[1])
            canvas.box("Metal4", centre - METAL4_RISER / 2, low, centre + METAL4_RISER / 2, high)

    # Draw and label tracks
    left, right = g.bbox[0], g.bbox[2]
    for net in TRACKS:
        bottom, top = g.track(net)
        canvas.box("Metal5", left, bottom, right, top)
        if labels:
            canvas.pin(net, "Metal5", (left, bottom, draw.snap(left + PIN_LENGTH), top))


def build(layout, name="cap_array", params=None, labels=True):
    """Create the array cell with its origin at the lower-left corner."""
    params = params or CapArray()
    geometry = Geometry(params)
    cell = layout.create_cell(name)
    canvas = draw.Canvas(layout, cell, -geometry.bbox[0], -geometry.bbox[1])
    draw_array(canvas, params, geometry, labels)
    return cell


def claims(params=None):
    """The array has no tub and no n-well."""
    return []


def netlist(params=None, name="cap_array"):
    """SPICE subcircuit of the array, one cap_cmim call for each unit, written from its parameters alone."""
    p = params or CapArray()
    lines = [f".subckt {name} {' '.join(PORTS)}"]
    for net in CAPACITORS:
        for index in range(p.units):
            lines.append(f"X{net}_{index} {net} {net}{BOTTOM} cap_cmim w={p.unit_w:g}u l={p.unit_l:g}u")
    lines.append(f".ends {name}")
    return "\n".join(lines) + "\n"


# Sizes that the library keeps drawn, as (unit width, unit length, units per
# capacitor). The ends of the accepted range come first, then three uneven sizes
# on which the PCell sets its Vmim array off the MIM's centre. At l = 9.995 um
# its TopMetal1 also reaches 0.045 um past the MIM.
SIZE_LIST = {
    "min": (MIN_UNIT_W, MIN_UNIT_L, MIN_UNITS),
    "max": (MAX_UNIT_W, MAX_UNIT_L, MAX_UNITS),
    "size1": (7.205, 9.995, 2),
    "size2": (23.415, 11.07, 4),
    "size3": (12.345, 31.635, 6),
}


def library_cell(name, params, picture=False):
    """The library record of one array."""
    return LibraryCell(lambda layout: build(layout, name, params),
                       lambda: netlist(params, name),
                       lambda: claims(params),
                       PORTS, picture=picture)


def library_cells():
    """The array at the pump's sizes and at every size of the size list."""
    cells = {"cap_array": library_cell("cap_array", CapArray(), picture=True)}
    for suffix, (w, l, units) in SIZE_LIST.items():
        cells[f"cap_array_{suffix}"] = library_cell(f"cap_array_{suffix}", CapArray(w, l, units))
    return cells

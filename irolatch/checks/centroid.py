"""Common-centroid check of MIM capacitor arrays."""

# Run as: python3 -m irolatch.checks.centroid FILE.gds --expect-capacitors N [--tolerance UM] [--cell NAME]
# doc/checks.rst describes what counts as a unit, a label and the centre.

import math
import sys
from dataclasses import dataclass, field

try:
    import klayout.db as db
except ImportError as error:  # report the missing module as a failure, below
    db = None
    KLAYOUT_ERROR = str(error)

from irolatch import gds, kit
from irolatch.checks.frame import Parser, counted, guarded, verdict

TOLERANCE = 0.005       # um, one grid step

# Stack the conductors from the MIM top plate down, each touching the next
STACK = ("MIM", "mim_via", "TopMetal1", "top_via", "Metal5", "Via4", "Metal4", "Via3", "Metal3",
         "Via2", "Metal2", "Via1", "Metal1")
METALS = ("TopMetal1", "Metal5", "Metal4", "Metal3", "Metal2", "Metal1")


def say(line):
    print(f"centroid: {line}", flush=True)


@dataclass
class Unit:
    """One MIM polygon and the labels its plates reach."""

    box: tuple              # um, left, bottom, right, top
    area: float             # um2
    centroid: tuple         # um
    top_net: int = None
    labels: set = field(default_factory=set)

    def describe(self):
        return "MIM unit at ({:.3f}, {:.3f}; {:.3f}, {:.3f}) um".format(*self.box)


@dataclass
class Capacitor:
    """The units of one label and their centroid."""

    name: str
    units: list
    offset: tuple = (0.0, 0.0)  # um, centroid minus centre

    @property
    def area(self):
        return sum(unit.area for unit in self.units)

    @property
    def centroid(self):
        area = self.area
        return (sum(unit.area * unit.centroid[0] for unit in self.units) / area,
                sum(unit.area * unit.centroid[1] for unit in self.units) / area)

    @property
    def distance(self):
        return math.hypot(*self.offset)

    def line(self):
        x, y = self.centroid
        dx, dy = self.offset
        return (f"{self.name}: {counted(len(self.units), 'unit')}, {self.area:.3f} um2, centroid ({x:.5f}, {y:.5f}) um, "
                f"offset {self.distance:.5f} um (dx {dx:.5f}, dy {dy:.5f})")


def contour_moments(points):
    """Signed area and first moments of one closed contour, in dbu."""
    area = 0
    moment_x = 0
    moment_y = 0
    for index, point in enumerate(points):
        following = points[(index + 1) % len(points)]
        cross = point.x * following.y - following.x * point.y
        area += cross
        moment_x += (point.x + following.x) * cross
        moment_y += (point.y + following.y) * cross
    return area / 2, moment_x / 6, moment_y / 6


def polygon_moments(polygon):
    """Area and centroid of a polygon with holes, in dbu."""
    area, moment_x, moment_y = contour_moments(list(polygon.each_point_hull()))
    sign = 1 if area >= 0 else -1
    area, moment_x, moment_y = sign * area, sign * moment_x, sign * moment_y
    for hole in range(polygon.holes()):
        hole_area, hole_x, hole_y = contour_moments(list(polygon.each_point_hole(hole)))
        hole_sign = 1 if hole_area >= 0 else -1
        area -= hole_sign * hole_area
        moment_x -= hole_sign * hole_x
        moment_y -= hole_sign * hole_y
    return area, (moment_x / area, moment_y / area)


def inner_point(polygon):
    """A point inside a polygon, in dbu, as floats."""
    piece = polygon.decompose_trapezoids()[0]
    points = list(piece.each_point())
    return (sum(point.x for point in points) / len(points), sum(point.y for point in points) / len(points))


def top_labels(layout, cell, metal):
    """Texts on the text and pin layers of one metal, in the cell itself only."""
    texts = []
    for suffix in (".text", ".pin"):
        index = layout.find_layer(*kit.LAYERS[metal + suffix])
        if index is None:
            continue
        for shape in cell.shapes(index).each(db.Shapes.STexts):
            texts.append(shape.text)
    return texts


def extract(layout, cell):
    """Extract the nets from the MIM top plates down; return the extractor and the regions."""
    regions = {name: gds.flat(layout, cell, kit.LAYERS[name]) for name in STACK
               if name not in ("mim_via", "top_via")}
    vias = gds.flat(layout, cell, kit.LAYERS["TopVia1"])
    mim = regions["MIM"]
    regions["mim_via"] = ((gds.flat(layout, cell, kit.LAYERS["Vmim"]) + vias) & mim).merged()
    regions["top_via"] = (vias - mim).merged()
    extractor = db.LayoutToNetlist(cell.name, layout.dbu)
    for name in STACK:
        extractor.register(regions[name], name)
        extractor.connect(regions[name])
    for upper, lower in zip(STACK, STACK[1:]):
        extractor.connect(regions[upper], regions[lower])
    extractor.extract_netlist()
    return extractor, regions


def probe(extractor, region, x, y, dbu):
    net = extractor.probe_net(region, db.DPoint(x * dbu, y * dbu))
    return None if net is None else net.cluster_id


def measure(path, cell_name):
    """Find the units and labels of one cell; return the units, the capacitors and the problems."""
    say(f"reading {path}")
    layout, cell = gds.read_cell(path, cell_name)
    dbu = layout.dbu
    extractor, regions = extract(layout, cell)
    mim = regions["MIM"]
    if mim.is_empty():
        raise gds.GdsError(f"{path} has no MIM in cell {cell.name}")

    # Probe plates of every unit
    units = []
    bottoms = set()
    for polygon in sorted(mim.each(), key=lambda item: (item.bbox().bottom, item.bbox().left)):
        box = polygon.bbox()
        area, (cx, cy) = polygon_moments(polygon)
        unit = Unit((box.left * dbu, box.bottom * dbu, box.right * dbu, box.top * dbu),
                    area * dbu * dbu, (cx * dbu, cy * dbu))
        x, y = inner_point(polygon)
        unit.top_net = probe(extractor, mim, x, y, dbu)
        bottom = probe(extractor, regions["Metal5"], x, y, dbu)
        if bottom is not None:
            bottoms.add(bottom)
        units.append(unit)
    box = mim.bbox()
    centre = ((box.left + box.right) / 2 * dbu, (box.bottom + box.top) / 2 * dbu)
    say(f"{path}: cell {cell.name}, {counted(len(units), 'MIM unit')}, centre ({centre[0]:.5f}, {centre[1]:.5f}) um")

    # Sort labels by net
    problems = []
    tops = {unit.top_net for unit in units}
    names = {}
    bottom_labels = set()
    for metal in METALS:
        for text in top_labels(layout, cell, metal):
            x, y = text.trans.disp.x, text.trans.disp.y
            net = probe(extractor, regions[metal], x, y, dbu)
            where = f"label {text.string} at ({x * dbu:.3f}, {y * dbu:.3f}) um on {metal}"
            if net is None:
                problems.append(f"{where} sits on no {metal}")
            elif net in tops:
                names.setdefault(net, set()).add(text.string)
            elif net in bottoms:
                bottom_labels.add(text.string)
            else:
                problems.append(f"{where} reaches no MIM unit")
    if bottom_labels:
        say(f"bottom plate labels, not judged: {', '.join(sorted(bottom_labels))}")

    # Assign units to capacitors
    capacitors = {}
    for unit in units:
        unit.labels = names.get(unit.top_net, set())
        if not unit.labels:
            problems.append(f"{unit.describe()} reaches no label")
        elif len(unit.labels) > 1:
            problems.append(f"{unit.describe()} reaches {len(unit.labels)} labels ({', '.join(sorted(unit.labels))})")
        else:
            name = next(iter(unit.labels))
            capacitors.setdefault(name, Capacitor(name, [])).units.append(unit)
    for capacitor in capacitors.values():
        x, y = capacitor.centroid
        capacitor.offset = (x - centre[0], y - centre[1])
    return sorted(capacitors.values(), key=lambda item: item.name), problems


def parse(argv):
    parser = Parser(say, prog="python3 -m irolatch.checks.centroid", description=__doc__.splitlines()[0])
    parser.add_argument("file", metavar="FILE.gds", help="GDS file to check")
    parser.add_argument("--expect-capacitors", type=int, required=True, help="number of capacitors the cell must have")
    parser.add_argument("--tolerance", type=float, default=TOLERANCE,
                        help=f"largest centroid offset in um (default {TOLERANCE})")
    parser.add_argument("--cell", help="cell to check, by default the single top cell")
    arguments = parser.parse_args(argv)
    if not math.isfinite(arguments.tolerance) or arguments.tolerance < 0:
        parser.error(f"--tolerance {arguments.tolerance} must be a length of 0 um or more")
    if arguments.expect_capacitors < 1:
        parser.error(f"--expect-capacitors {arguments.expect_capacitors} must be 1 or more")
    return arguments


def run(arguments):
    """Check one file and return the exit code."""
    try:
        capacitors, problems = measure(arguments.file, arguments.cell)
    except gds.GdsError as error:
        say(f"FAIL: {error}")
        return 1
    tolerance = arguments.tolerance
    for capacitor in capacitors:
        say(capacitor.line())
    if len(capacitors) != arguments.expect_capacitors:
        problems.append(f"{arguments.file} has {counted(len(capacitors), 'capacitor')}, "
                        f"{arguments.expect_capacitors} expected")

    # Judge the offsets, worst first
    ranked = sorted(capacitors, key=lambda item: (-round(item.distance, 9), item.name))
    for capacitor in ranked:
        if capacitor.distance > tolerance + 1e-9:
            problems.append(f"{capacitor.name} centroid is {capacitor.distance:.5f} um from the centre, "
                            f"over the {tolerance:.5f} um tolerance")
    if ranked:
        worst = ranked[0]
        say(f"worst offset {worst.distance:.5f} um at {worst.name}, tolerance {tolerance:.5f} um")

    passed = (f"PASS: {counted(len(capacitors), 'capacitor')}, worst offset {worst.distance:.5f} um at {worst.name}, "
              f"tolerance {tolerance:.5f} um") if ranked else "PASS"
    return verdict(say, problems, passed)


def main(argv=None):
    return guarded(say, lambda: run(parse(sys.argv[1:] if argv is None else argv)),
                   None if db is not None else KLAYOUT_ERROR)


if __name__ == "__main__":
    sys.exit(main())

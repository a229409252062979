"""Guard-ring geometry check of isolated tubs.

Every nBuLay region of a cell, flattened, must sit inside a closed p+ ring on
the VSS net, no farther from it than DISTANCE_LIMIT.

A p+ region is Activ inside pSD and outside NWell, less any GatPoly over it,
since a gate turns the Activ below it into a channel. A ring is closed around
an nBuLay region when one merged p+ polygon has a hole that holds the whole
nBuLay region and every NWell polygon touching it. A break of one grid step
leaves no hole, so the ring counts as open. Of several closed rings around one
region, the check takes the nearest ring on VSS.

The ring is on VSS when its p+ Activ reaches a label VSS through Cont, Metal1
to Metal5 and their vias. A label counts when it is a text on the text (n/25)
or pin (n/2) layer of one of those metals and sits on that metal. Only labels
of the checked cell itself count. A label inside a subcell names a port of the
subcell, not a net of the cell above it.

The distance is the smallest growth of the nBuLay region, equal in x and y,
that covers the hole of the ring. For a rectangle in a rectangular hole it is
the widest of the four side gaps. A ring passes at a distance up to the limit.

A cell without nBuLay passes with a note, unless --expect-tubs asks for another
count. A missing or unreadable file, a missing cell or a crash fails.

Run as: python3 -m irolatch.checks.guard_ring FILE.gds [FILE.gds ...]
        [--cell NAME] [--limit UM] [--expect-tubs N]
"""

import math
import sys
from dataclasses import dataclass

try:
    import klayout.db as db
except ImportError as error:  # report the missing module as a failure, below
    db = None
    KLAYOUT_ERROR = str(error)

from irolatch import gds, kit
from irolatch.checks.frame import Parser, counted, guarded, verdict

DISTANCE_LIMIT = 2.0    # um, nBuLay edge to the inner edge of its guard ring, at most
NET_NAME = "VSS"

# Stack the conductors from the p+ Activ up, each touching the next
STACK = ("pplus", "Cont", "Metal1", "Via1", "Metal2", "Via2", "Metal3", "Via3", "Metal4", "Via4", "Metal5")
METALS = ("Metal1", "Metal2", "Metal3", "Metal4", "Metal5")


def say(line):
    print(f"guard ring: {line}", flush=True)


class CheckError(gds.GdsError):
    """A layout that the check cannot measure."""


@dataclass
class Tub:
    """One nBuLay region and the ring found around it."""

    name: str
    box: tuple          # um, left, bottom, right, top
    closed: bool = False
    net: str = ""
    on_vss: bool = False
    distance: float = None   # um

    def line(self):
        box = "{:.3f}, {:.3f}; {:.3f}, {:.3f}".format(*self.box)
        closed = "yes" if self.closed else "no"
        net = self.net or "none"
        if self.closed and not self.on_vss:
            net += f" (not {NET_NAME})"
        distance = "none" if self.distance is None else f"{self.distance:.3f} um"
        return f"{self.name} box ({box}) um, closed ring {closed}, net {net}, distance {distance}"

    def problem(self, limit):
        if not self.closed:
            return f"{self.name} has no closed p+ ring"
        if not self.on_vss:
            return f"{self.name} ring is on net {self.net}, not {NET_NAME}"
        if self.distance > limit + 1e-9:
            return f"{self.name} ring is {self.distance:.3f} um away, over the {limit:.3f} um limit"
        return None


read_cell = gds.read_cell


def flat_polygons(layout, cell, name):
    """All shapes of one layer in the cell and below it, merged."""
    return gds.flat(layout, cell, kit.LAYERS[name])


def top_labels(layout, cell, metal):
    """Texts on the text and pin layers of one metal, in the cell itself only."""
    texts = db.Texts()
    for name in (metal + ".text", metal + ".pin"):
        index = layout.find_layer(*kit.LAYERS[name])
        if index is None:
            continue
        for shape in cell.shapes(index).each(db.Shapes.STexts):
            texts.insert(shape.text)
    return texts


def inner_point(polygon):
    """A point inside a polygon, in dbu, as floats."""
    piece = polygon.decompose_trapezoids()[0]
    points = list(piece.each_point())
    return (sum(point.x for point in points) / len(points), sum(point.y for point in points) / len(points))


def growth_to_cover(inner, outer):
    """Smallest growth of one region, in dbu, that covers another region."""
    box = outer.bbox()
    high = 2 * max(box.width(), box.height())
    if not (outer - inner.sized(high)).is_empty():
        raise CheckError("the ring distance could not be measured")
    low = 0
    while low < high:
        middle = (low + high) // 2
        if (outer - inner.sized(middle)).is_empty():
            high = middle
        else:
            low = middle + 1
    return low


def connect_stack(layout, cell, polygons, stack):
    """Extract the nets of a conductor stack with the cell's own labels; return extractor and labels."""
    extractor = db.LayoutToNetlist(cell.name, layout.dbu)
    for name in stack:
        extractor.register(polygons[name], name)
        extractor.connect(polygons[name])
    for lower, upper in zip(stack, stack[1:]):
        extractor.connect(polygons[lower], polygons[upper])
    labels = {}
    for metal in METALS:
        labels[metal] = top_labels(layout, cell, metal)
        extractor.register(labels[metal], metal + ".label")
        extractor.connect(polygons[metal], labels[metal])
    extractor.extract_netlist()
    return extractor, labels


def extract(layout, cell, polygons):
    """Extract the nets of the conductor stack and find the VSS nets."""
    extractor, labels = connect_stack(layout, cell, polygons, STACK)

    # Probe the metal under every VSS label
    vss = set()
    count = 0
    for metal in METALS:
        for text in labels[metal].each():
            if text.string != NET_NAME:
                continue
            count += 1
            point = db.DPoint(text.trans.disp.x * layout.dbu, text.trans.disp.y * layout.dbu)
            net = extractor.probe_net(polygons[metal], point)
            if net is not None:
                vss.add(net.cluster_id)
    return extractor, vss, count


def check_cell(path, cell_name):
    """Find the ring around every tub of one cell and return the tubs."""
    say(f"reading {path}")
    layout, cell = read_cell(path, cell_name)
    dbu = layout.dbu
    say(f"{path}: cell {cell.name}, dbu {dbu:g} um")

    # Derive p+ Activ and collect the stack
    polygons = {name: flat_polygons(layout, cell, name) for name in STACK[1:]}
    activ = flat_polygons(layout, cell, "Activ")
    nwell = flat_polygons(layout, cell, "NWell")
    pplus = ((activ & flat_polygons(layout, cell, "pSD")) - nwell - flat_polygons(layout, cell, "GatPoly")).merged()
    polygons["pplus"] = pplus
    buried = flat_polygons(layout, cell, "nBuLay")

    # List holes of the p+ polygons
    rings = []
    for polygon in pplus.each():
        for hole in range(polygon.holes()):
            rings.append((polygon, db.Region(db.Polygon(list(polygon.each_point_hole(hole))))))
    say(f"{path}: {counted(buried.count(), 'nBuLay region')}, {counted(pplus.count(), 'p+ polygon')}, "
        f"{counted(len(rings), 'hole')} in them")
    if buried.is_empty():
        return []

    say(f"{path}: extracting nets")
    extractor, vss, labels = extract(layout, cell, polygons)
    say(f"{path}: {counted(labels, NET_NAME + ' label')} in cell {cell.name}, on {counted(len(vss), 'net')}")

    # Match each nBuLay region with its nearest closed ring
    tubs = []
    for number, polygon in enumerate(sorted(buried.each(), key=lambda item: (item.bbox().left, item.bbox().bottom)), 1):
        region = db.Region(polygon)
        wells = nwell.interacting(region)
        box = polygon.bbox()
        tub = Tub(f"{path} nBuLay {number}", (box.left * dbu, box.bottom * dbu, box.right * dbu, box.top * dbu))
        best = None
        for ring, hole in rings:
            if not box.inside(hole.bbox()):
                continue
            if not (region - hole).is_empty() or not (wells - hole).is_empty():
                continue
            x, y = inner_point(ring)
            net = extractor.probe_net(pplus, db.DPoint(x * dbu, y * dbu))
            on_vss = net is not None and net.cluster_id in vss
            name = net.expanded_name() if net is not None else "unknown"
            distance = growth_to_cover(region, hole) * dbu
            key = (not on_vss, distance)
            if best is None or key < best[0]:
                best = (key, name, on_vss, distance)
        if best is not None:
            tub.closed = True
            _, tub.net, tub.on_vss, tub.distance = best
        say(tub.line())
        tubs.append(tub)
    return tubs


def parse(argv):
    parser = Parser(say, prog="python3 -m irolatch.checks.guard_ring", description=__doc__.splitlines()[0])
    parser.add_argument("files", nargs="+", metavar="FILE.gds", help="GDS files to check")
    parser.add_argument("--cell", help="cell to check, by default the single top cell")
    parser.add_argument("--limit", type=float, default=DISTANCE_LIMIT,
                        help=f"largest nBuLay to ring distance in um (default {DISTANCE_LIMIT})")
    parser.add_argument("--expect-tubs", type=int, help="number of nBuLay regions each cell must have")
    arguments = parser.parse_args(argv)
    if not math.isfinite(arguments.limit) or arguments.limit < 0:
        parser.error(f"--limit {arguments.limit} must be a length of 0 um or more")
    if arguments.expect_tubs is not None and arguments.expect_tubs < 0:
        parser.error(f"--expect-tubs {arguments.expect_tubs} must be 0 or more")
    return arguments


def run(arguments):
    """Check every file and return the exit code."""
    problems = []
    tubs = []
    for path in arguments.files:
        try:
            found = check_cell(path, arguments.cell)
        except gds.GdsError as error:
            say(f"error: {error}")
            problems.append(str(error))
            continue
        if arguments.expect_tubs is not None and len(found) != arguments.expect_tubs:
            problems.append(f"{path} has {counted(len(found), 'nBuLay region')}, {arguments.expect_tubs} expected")
        elif not found:
            say(f"note: {path} has no nBuLay, so there is no guard ring to check")
        tubs += found
        problems += [problem for problem in (tub.problem(arguments.limit) for tub in found) if problem]

    # Report the worst distance
    measured = [tub for tub in tubs if tub.distance is not None]
    if measured:
        worst = max(measured, key=lambda tub: tub.distance)
        say(f"worst distance {worst.distance:.3f} um at {worst.name}, limit {arguments.limit:.3f} um")
    elif tubs:
        say("worst distance none, no nBuLay region has a closed ring")
    else:
        say("worst distance none, no nBuLay region was checked")

    return verdict(say, problems)


def main(argv=None):
    return guarded(say, lambda: run(parse(sys.argv[1:] if argv is None else argv)),
                   None if db is not None else KLAYOUT_ERROR)


if __name__ == "__main__":
    sys.exit(main())

"""Tub and n-well junctions that Magic extraction drops, as a SPICE include."""

import argparse
import json
import os
import re
import sys
from dataclasses import dataclass, field

import klayout.db as db

from irolatch import gds, kit

# Read PWell.block, which kit.LAYERS lacks
PWELL_BLOCK = (46, 21)

# Map region kinds to kit models and pins
MODELS = {
    "isolbox": ("isolbox", ("isosub", "NWell", "bn")),
    "nwell": ("ddnwpsub", ("NWell", "bn")),
}

KIT_LIBRARY = ".lib cornerDIO.lib dio_tt"

STAND_IN_NOTE = (
    "* The kit has no plain n-well to substrate diode. Each plain n-well uses ddnwpsub,\n"
    "* the kit's NWell/nBuLay to substrate junction of the isolbox, at the well's area and\n"
    "* perimeter. Its sidewall part is the NWell sidewall to substrate. Its area part was\n"
    "* fitted on nBuLay, so it may understate the shallower n-well bottom, and it adds a\n"
    "* fixed corner part of 14.4 um.\n"
)

NODE_NAME = re.compile(r"^[A-Za-z0-9_.:#!\[\]<>$-]+$")


class JunctionError(ValueError):
    """A layout or claim list that the include cannot be written from."""


@dataclass(frozen=True)
class Region:
    """One tub or plain n-well of a cell, measured in um."""

    kind: str               # "isolbox" or "nwell"
    outline: db.DPolygon    # outer edge of the tub's NWell hull and nBuLay, or of the n-well
    area: float             # area inside the outer edge, um2
    perimeter: float        # length of the outer edge, holes of a plain n-well included, um
    inner_area: float = 0.0       # isolated p-well area, tubs only, um2
    inner_perimeter: float = 0.0  # isolated p-well perimeter, tubs only, um

    @property
    def size(self):
        """Outer width along x and height along y, um."""
        box = self.outline.bbox()
        return (box.width(), box.height())

    def describe(self):
        box = self.outline.bbox()
        name = "tub" if self.kind == "isolbox" else "n-well"
        return f"{name} at ({box.left:.3f}, {box.bottom:.3f}; {box.right:.3f}, {box.top:.3f}) um"


@dataclass(frozen=True)
class Claim:
    """A caller's name for one region: its kind, a point inside it in um, and its nodes."""

    kind: str
    point: tuple
    nodes: dict = field(default_factory=dict)

    @classmethod
    def of(cls, item, index=0):
        """Make a claim from a Claim, a (kind, point, nodes) tuple or a claims-file object."""
        if isinstance(item, Claim):
            claim = item
        elif isinstance(item, dict):
            extra = set(item) - {"kind", "point", "nodes"}
            if extra:
                raise JunctionError(f"claim {index}: unknown keys {sorted(extra)}")
            claim = cls(item.get("kind"), item.get("point"), item.get("nodes"))
        elif isinstance(item, (tuple, list)) and len(item) == 3:
            claim = cls(*item)
        else:
            raise JunctionError(f"claim {index}: expected (kind, point, nodes), got {item!r}")
        claim.check(index)
        return cls(claim.kind, tuple(claim.point), dict(claim.nodes))

    def check(self, index=0):
        if self.kind not in MODELS:
            raise JunctionError(f"claim {index}: kind {self.kind!r} is not one of {sorted(MODELS)}")
        point = self.point
        if (not isinstance(point, (tuple, list)) or len(point) != 2
                or not all(isinstance(v, (int, float)) and not isinstance(v, bool) for v in point)):
            raise JunctionError(f"claim {index}: point must be two numbers in um, got {point!r}")
        pins = MODELS[self.kind][1]
        if not isinstance(self.nodes, dict) or set(self.nodes) != set(pins):
            raise JunctionError(f"claim {index}: a {self.kind} claim needs nodes for exactly {list(pins)}, got {self.nodes!r}")
        for pin, node in self.nodes.items():
            if not isinstance(node, str) or not NODE_NAME.match(node):
                raise JunctionError(f"claim {index}: node {pin} = {node!r} is not a SPICE node name")

    def where(self):
        return f"({self.point[0]:g}, {self.point[1]:g}) um"


@dataclass(frozen=True)
class Junction:
    """One claimed region and the SPICE instance that attaches it."""

    name: str
    region: Region
    claim: Claim

    @property
    def model(self):
        return MODELS[self.region.kind][0]

    @property
    def nodes(self):
        return [self.claim.nodes[pin] for pin in MODELS[self.region.kind][1]]

    def spice(self):
        """The comment and instance lines of this junction."""
        region = self.region
        width, height = region.size
        sizes = f"l={length(width)}u w={length(height)}u"
        if region.kind == "isolbox":
            comment = (f"* {region.describe()}, p-well {area(region.inner_area)} um2 and {length(region.inner_perimeter)} um,"
                       f" outside {area(region.area)} um2 and {length(region.perimeter)} um")
            sizes += (f" aw={area(region.inner_area)}p pw={length(region.inner_perimeter)}u"
                      f" ab={area(region.area)}p pb={length(region.perimeter)}u")
        else:
            comment = f"* {region.describe()}, {area(region.area)} um2 and {length(region.perimeter)} um"
            sizes += f" ab={area(region.area)}p pb={length(region.perimeter)}u"
        return [comment, f"{self.name} {' '.join(self.nodes)} {self.model} {sizes}"]


def length(value):
    """A length in um, exact on the 1 nm database grid."""
    return f"{value:.3f}".rstrip("0").rstrip(".")


def area(value):
    """An area in um2, exact on the 1 nm database grid."""
    return f"{value:.6f}".rstrip("0").rstrip(".")


def read(path, cell_name):
    """Read a GDS file and return its layout and the named cell."""
    try:
        return gds.read_cell(path, cell_name)
    except gds.GdsError as error:
        raise JunctionError(str(error)) from None


def flat(layout, cell, layer):
    """Merged shapes of one layer of a cell and all it holds, in database units."""
    return gds.flat(layout, cell, layer)


def measure(layout, cell, bare=False):
    """Find and measure every tub and plain n-well of a cell.

    A tub is a merged NWell polygon over nBuLay whose single hole nBuLay covers
    whole; that hole is the isolated p-well, as the kit's LVS deck defines it.
    A plain n-well is a merged NWell polygon that no nBuLay touches."""
    scale = layout.dbu
    nwell = flat(layout, cell, kit.LAYERS["NWell"])
    buried = flat(layout, cell, kit.LAYERS["nBuLay"])
    if nwell.is_empty() and buried.is_empty():
        if bare:
            return []
        raise JunctionError(f"cell {cell.name} has no NWell and no nBuLay, so it has no junction to attach")
    if not flat(layout, cell, PWELL_BLOCK).is_empty():
        raise JunctionError(f"cell {cell.name} draws PWell.block {PWELL_BLOCK}; the isolbox xd parameter is not measured here")

    regions = []
    problems = []
    claimed_buried = db.Region()
    for polygon in nwell.each():
        ring = db.Region(polygon)
        hull = ring.hulls()
        under = buried.interacting(hull)
        outline = polygon.to_dtype(scale)
        box = outline.bbox()
        where = f"NWell at ({box.left:.3f}, {box.bottom:.3f}; {box.right:.3f}, {box.top:.3f}) um"

        # Classify plain n-well
        if under.is_empty():
            regions.append(Region("nwell", outline, polygon.area() * scale ** 2, polygon.perimeter() * scale))
            continue

        # Classify tub and its p-well
        claimed_buried += under
        holes = ring.holes() - ring
        isolated = [hole for hole in holes.each() if (db.Region(hole) - buried).is_empty()]
        open_holes = holes.count() - len(isolated)
        if not isolated:
            problems.append(f"{where} lies over nBuLay but encloses no p-well over nBuLay; it is no tub")
            continue
        if len(isolated) > 1:
            problems.append(f"{where} encloses {len(isolated)} isolated p-wells; draw one p-well per tub")
            continue
        if open_holes:
            problems.append(f"{where} over nBuLay has {open_holes} hole(s) not wholly over nBuLay")
            continue
        outer = (hull + under).merged()
        if outer.count() != 1:
            problems.append(f"{where}: its NWell and nBuLay do not form one outline")
            continue
        inner = isolated[0]
        outer_polygon = next(outer.each())
        regions.append(Region(
            "isolbox", outer_polygon.to_dtype(scale),
            outer_polygon.area() * scale ** 2, outer_polygon.perimeter() * scale,
            inner.area() * scale ** 2, inner.perimeter() * scale))

    # Check every nBuLay belongs to one tub
    for piece in (buried - claimed_buried).each():
        box = piece.to_dtype(scale).bbox()
        problems.append(f"nBuLay at ({box.left:.3f}, {box.bottom:.3f}; {box.right:.3f}, {box.top:.3f}) um lies under no NWell")
    for piece in buried.each():
        rings = nwell.interacting(db.Region(piece)).count()
        if rings > 1:
            box = piece.to_dtype(scale).bbox()
            problems.append(f"nBuLay at ({box.left:.3f}, {box.bottom:.3f}; {box.right:.3f}, {box.top:.3f}) um joins {rings} NWell polygons")
    if problems:
        raise JunctionError(f"cell {cell.name}:\n  " + "\n  ".join(problems))
    return regions


def assign(regions, claims, prefix="junction"):
    """Pair each region with the one claim whose point lies inside it, in claim order."""
    claims = [Claim.of(item, index) for index, item in enumerate(claims)]
    owners = {}
    problems = []
    for index, claim in enumerate(claims):
        point = db.DPoint(*claim.point)
        hits = [number for number, region in enumerate(regions) if region.outline.inside(point)]
        if not hits:
            problems.append(f"claim {index} ({claim.kind} at {claim.where()}) hits no tub or n-well")
            continue
        if len(hits) > 1:
            problems.append(f"claim {index} at {claim.where()} hits {len(hits)} regions")
            continue
        region = regions[hits[0]]
        if region.kind != claim.kind:
            problems.append(f"claim {index} names a {claim.kind} at {claim.where()} but the {region.describe()} is a {region.kind}")
            continue
        if hits[0] in owners:
            problems.append(f"claims {owners[hits[0]]} and {index} both name the {region.describe()}")
            continue
        owners[hits[0]] = index
    for number, region in enumerate(regions):
        if number not in owners:
            problems.append(f"the {region.describe()} has no claim; every tub and n-well must be claimed")
    if problems:
        raise JunctionError("\n  ".join(problems))
    counts = {}
    junctions = []
    for number, index in sorted(owners.items(), key=lambda pair: pair[1]):
        region = regions[number]
        counts[region.kind] = counts.get(region.kind, 0) + 1
        name = f"X{prefix}_{region.kind}{counts[region.kind]}"
        junctions.append(Junction(name, region, claims[index]))
    return junctions


def include(gds, cell_name, junctions):
    """Text of the SPICE include."""
    lines = [
        f"* {cell_name} junctions: generated by irolatch/junctions.py from {gds}, cell {cell_name}, do not edit",
        f"* Load the kit's diode models in the bench first, such as {KIT_LIBRARY}",
        "* Sizes are in metres, so u marks um and p marks um2.",
    ]
    if any(j.region.kind == "nwell" for j in junctions):
        lines += STAND_IN_NOTE.rstrip("\n").split("\n")
    for junction in junctions:
        lines += junction.spice()
    return "\n".join(lines) + "\n"


def generate(gds, cell_name, claims, prefix=None, report=None, bare=False):
    """Measure a built cell and return its include text and junctions.

    bare accepts a cell with no NWell and no nBuLay, such as the MIM array,
    and gives an include without junctions."""
    say = report or (lambda message: None)
    say(f"junctions: reading {gds}, cell {cell_name}")
    layout, cell = read(gds, cell_name)
    regions = measure(layout, cell, bare)
    tubs = sum(region.kind == "isolbox" for region in regions)
    say(f"junctions: found {tubs} tub(s) and {len(regions) - tubs} plain n-well(s)")
    junctions = assign(regions, claims, prefix or cell_name)
    for junction in junctions:
        say(f"junctions: {junction.name} {junction.region.describe()} on {' '.join(junction.nodes)}")
    return include(gds, cell_name, junctions), junctions


def bind(claims, instance, ports):
    """Name a cell's claims for one instance in a bench.

    Give claims on the cell's own net names. A port takes the bench net that
    ports maps it to, and an internal net takes the flattened name
    instance.net. Map every port, since ngspice makes a new floating node of
    a port written as instance.port."""
    bound = []
    for index, item in enumerate(claims):
        claim = Claim.of(item, index)
        nodes = {}
        for pin, net in claim.nodes.items():
            if net in ports:
                nodes[pin] = ports[net]
            elif net == "0":
                nodes[pin] = "0"
            else:
                nodes[pin] = f"{instance}.{net}"
        bound.append(Claim(claim.kind, tuple(claim.point), nodes))
    return bound


def unattached(listing, nodes, own):
    """Nodes that no element but the named ones touches, in an ngspice 'listing expand'.

    ngspice takes a misspelt or port-level hierarchical name as a new node
    without a warning, so run this on the bench's listing to catch it."""
    own = {name.lower() for name in own}
    touched = set()
    elements = 0
    for line in listing.splitlines():
        match = re.match(r"^\s*\d+\s*:\s*(\S+)\s*(.*)$", line)
        if not match or match.group(1).startswith((".", "*")):
            continue
        elements += 1
        name = match.group(1).lower()
        parts = name.split(".")
        if name in own or (len(parts) >= 3 and parts[1] in own):
            continue
        touched.update(token.lower() for token in match.group(2).split())
    if elements == 0:
        raise JunctionError("the listing has no element lines; run 'listing expand' in the bench")
    return sorted(node for node in {n.lower() for n in nodes} if node not in touched and node not in ("0", "gnd"))


def load_claims(path):
    """Read a claims file: a JSON list of {"kind", "point", "nodes"} objects."""
    try:
        with open(path) as handle:
            data = json.load(handle)
    except (OSError, ValueError) as error:
        raise JunctionError(f"{path}: cannot read the claims ({error})") from None
    if not isinstance(data, list):
        raise JunctionError(f"{path}: the claims file must hold a JSON list")
    return [Claim.of(item, index) for index, item in enumerate(data)]


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m irolatch.junctions", description=__doc__)
    parser.add_argument("gds", help="built GDS file")
    parser.add_argument("--cell", required=True, help="cell to measure")
    parser.add_argument("--claims", required=True, help="JSON list of claims")
    parser.add_argument("--out", required=True, help="SPICE include to write")
    parser.add_argument("--prefix", help="instance name prefix, the cell name unless given")
    args = parser.parse_args(argv)
    try:
        claims = load_claims(args.claims)
        print(f"junctions: read {len(claims)} claim(s) from {args.claims}", flush=True)
        text, junctions = generate(args.gds, args.cell, claims, args.prefix,
                                   report=lambda message: print(message, flush=True))
    except JunctionError as error:
        print(f"junctions: FAILED: {error}", file=sys.stderr, flush=True)
        return 1
    folder = os.path.dirname(args.out)
    if folder:
        os.makedirs(folder, exist_ok=True)
    with open(args.out, "w") as handle:
        handle.write(text)
    print(f"junctions: wrote {args.out}, {len(junctions)} junction(s)", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())

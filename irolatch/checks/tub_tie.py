"""Tie check of the isolation rings of tubs.

The NWell ring and nBuLay of every tub carry no device, so neither Magic and
Netgen nor the kit's KLayout deck can tell a ring tied to its net from a
floating one. This check extracts the nets of the flattened cell from the n+
tap in the ring up through Cont, Metal1 to Metal5 and their vias, and requires
the tap of every ring over nBuLay to reach a label of the expected name in the
cell itself.

A block whose tubs sit on more than one net names each net with its ring
count, as in --net VOUT:6,VIN:3. Every ring must then reach one of the
labels, and each net must tie exactly its count of rings.

Run as: python3 -m irolatch.checks.tub_tie FILE.gds --net NAME[:COUNT][,NAME:COUNT ...] [--cell NAME]
        [--expect-tubs N]
"""

import argparse
import sys

try:
    import klayout.db as db
except ImportError as error:  # report the missing module as a failure, below
    db = None
    KLAYOUT_ERROR = str(error)

from irolatch.checks.frame import counted, verdict
from irolatch.checks.guard_ring import METALS, connect_stack, flat_polygons, inner_point, read_cell
from irolatch.gds import GdsError

STACK = ("nplus", "Cont", "Metal1", "Via1", "Metal2", "Via2", "Metal3", "Via3", "Metal4", "Via4", "Metal5")


def say(line):
    print(f"tub tie: {line}", flush=True)


def label_nets(extractor, layout, labels, polygons):
    """Map each labelled net's cluster to its label names."""
    names = {}
    for metal in METALS:
        for text in labels[metal].each():
            point = db.DPoint(text.trans.disp.x * layout.dbu, text.trans.disp.y * layout.dbu)
            net = extractor.probe_net(polygons[metal], point)
            if net is not None:
                names.setdefault(net.cluster_id, set()).add(text.string)
    return names


def parse_nets(text):
    """Ring nets as {name: count or None} from NAME or NAME:COUNT items separated by commas."""
    nets = {}
    for item in text.split(","):
        name, colon, count = item.strip().partition(":")
        if not name or (colon and not count.isdigit()):
            raise ValueError(f"--net item {item!r} is not NAME or NAME:COUNT")
        nets[name] = int(count) if colon else None
    return nets


def check(path, cell_name, expected):
    """Return the ring count, the list of problems and the rings tied to each expected net."""
    say(f"reading {path}")
    layout, cell = read_cell(path, cell_name)
    polygons = {name: flat_polygons(layout, cell, name) for name in STACK[1:]}
    nwell = flat_polygons(layout, cell, "NWell")
    buried = flat_polygons(layout, cell, "nBuLay")
    gate = flat_polygons(layout, cell, "GatPoly")
    nplus = ((flat_polygons(layout, cell, "Activ") & nwell) - flat_polygons(layout, cell, "pSD") - gate).merged()
    polygons["nplus"] = nplus
    rings = nwell.interacting(buried)
    say(f"{path}: cell {cell.name}, {counted(rings.count(), 'NWell ring')} over nBuLay")

    # Extract the stack with the cell's own labels
    extractor, labels = connect_stack(layout, cell, polygons, STACK)
    names = label_nets(extractor, layout, labels, polygons)

    # Find the net of every ring tap
    problems = []
    count = 0
    tied = {net: 0 for net in expected}
    for number, ring in enumerate(sorted(rings.each(), key=lambda item: (item.bbox().left, item.bbox().bottom)), 1):
        count += 1
        taps = nplus & db.Region(ring)
        if taps.is_empty():
            problems.append(f"{path} ring {number} has no n+ tap")
            say(f"{path} ring {number}: no n+ tap")
            continue
        found = set()
        for tap in taps.each():
            x, y = inner_point(tap)
            net = extractor.probe_net(nplus, db.DPoint(x * layout.dbu, y * layout.dbu))
            found.add(tuple(sorted(names.get(net.cluster_id, ()))) if net is not None else ())
        say(f"{path} ring {number}: tap labels {', '.join('/'.join(item) or 'none' for item in sorted(found))}")
        nets = [net for net in expected if all(net in item for item in found)]
        if not nets:
            problems.append(f"{path} ring {number} is not tied to a label {' or '.join(expected)}")
        for net in nets:
            tied[net] += 1
    for net, wanted in expected.items():
        say(f"{path}: {counted(tied[net], 'ring')} tied to {net}")
        if wanted is not None and tied[net] != wanted:
            problems.append(f"{path} has {counted(tied[net], 'ring')} tied to {net}, {wanted} expected")
    return count, problems


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m irolatch.checks.tub_tie", description=__doc__.splitlines()[0])
    parser.add_argument("file", metavar="FILE.gds")
    parser.add_argument("--net", required=True,
                        help="label that every ring tap must reach, or NAME:COUNT items separated by commas")
    parser.add_argument("--cell", help="cell to check, by default the single top cell")
    parser.add_argument("--expect-tubs", type=int, help="number of rings the cell must have")
    if db is None:
        say(f"FAIL: the klayout Python module is missing ({KLAYOUT_ERROR})")
        return 1
    try:
        arguments = parser.parse_args(sys.argv[1:] if argv is None else argv)
    except SystemExit:
        say("FAIL: bad arguments")
        return 1
    try:
        nets = parse_nets(arguments.net)
    except ValueError as error:
        say(f"FAIL: bad arguments ({error})")
        return 1
    try:
        count, problems = check(arguments.file, arguments.cell, nets)
    except GdsError as error:
        problems = [str(error)]
        count = None
    except Exception as error:  # a crash must fail the check, never pass it
        problems = [f"the check crashed ({type(error).__name__}: {error})"]
        count = None
    if count is not None and arguments.expect_tubs is not None and count != arguments.expect_tubs:
        problems.append(f"{arguments.file} has {counted(count, 'ring')}, {arguments.expect_tubs} expected")
    if count == 0 and arguments.expect_tubs is None:
        problems.append(f"{arguments.file} has no ring over nBuLay")
    return verdict(say, problems)


if __name__ == "__main__":
    sys.exit(main())

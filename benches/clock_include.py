"""Junction include of the clock bench."""

# Run as: python3 benches/clock_include.py [--gds build/gds] [--out build/clock_bench]
#
# Writes into the output folder
#   junctions.spice        the tubs and wells of clockgen and of the three pump stages
#   cells/clockgen.spice   the block's schematic with its input stage cells

import argparse
import os
import sys

here = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
if here not in sys.path:
    sys.path.insert(0, here)

from irolatch import ideal_pump, junctions, library, sizes  # noqa: E402
from irolatch.blocks import clockgen  # noqa: E402
from irolatch.primitives import stacked_inverter as si  # noqa: E402

# Bench nets of the clock generator's ports, as benches/clock.sp wires xdut
DUT = "xdut"
BENCH_NETS = {"VIN": "vin_clock", "STOP": "stop", "CLK": "clk", "CLKB": "clkb", "CLKOUT": "clkout", "VSS": "0"}

PUMP_CELL = "cts_pair"
INCLUDE = "junctions.spice"
SCHEMATIC = os.path.join("cells", "clockgen.spice")


class IncludeError(ValueError):
    """A layout, cell or name that the include cannot be written from."""


def say(message):
    print(f"clock include: {message}", flush=True)


# ---------------------------------------------------------------- names

def extracted_name(node):
    """The name of a hierarchical node once its top cell is extracted flat.

    signoff names the inner nets of an extracted cell after the schematic's
    path with each level joined by an underscore, so xdut.xring.r2 becomes
    xdut.xring_r2. It rewrites the names in a deck, and in every file that the
    deck includes, in the same way before an extracted run."""
    parts = node.split(".")
    if len(parts) <= 2:
        return node.lower()
    return f"{parts[0]}.{'_'.join(parts[1:])}".lower()


def block_net(net):
    """The bench node of one clockgen net, a port or an inner net."""
    if net in BENCH_NETS:
        return BENCH_NETS[net]
    return f"{DUT}.{net}"


def stage_cells():
    """The driver's input stages by library name, as clockgen places them."""
    return {clockgen.stage_name(params): params for params in (clockgen.input_stage(0), clockgen.input_stage(1))}


# ---------------------------------------------------------------- parts

def pump_parts():
    """The three pump stages as (instance, cell, nets by port)."""
    rings = ideal_pump.ring_nets(sizes.TUB_RING)
    parts = []
    for stage in range(1, ideal_pump.STAGES + 1):
        nets = {"IN": ideal_pump.stage_input(stage), "OUT": ideal_pump.stage_output(stage),
                "P": f"p{stage}", "Q": f"q{stage}", "VOUT": rings[stage], "VSS": "0"}
        parts.append((f"xstage{stage}", PUMP_CELL, nets))
    return parts


def block_parts():
    """The clock generator's subcells as (instance, cell, nets by port), on bench nodes."""
    parts = []
    for instance, cell, ports in clockgen.instances():
        names = cell_ports(cell)
        if len(names) != len(ports):
            raise IncludeError(f"clockgen places {cell} as {instance} on {len(ports)} nets, the cell has {len(names)} ports")
        parts.append((f"{DUT}.{instance}", cell, {port: block_net(net) for port, net in zip(names, ports)}))
    return parts


def cell_ports(cell):
    if cell in library.CELLS:
        return tuple(library.CELLS[cell].ports)
    if cell in stage_cells():
        return tuple(stage_cells()[cell].ports)
    raise IncludeError(f"{cell} is neither a library cell nor one of clockgen's input stages")


# ---------------------------------------------------------------- junctions

def measured(gds_folder, instance, cell, nets, prefix):
    """Junction lines of one placed cell, measured on its built layout."""
    path = os.path.join(gds_folder, f"{cell}.gds")
    if not os.path.isfile(path):
        raise IncludeError(f"{path} is missing; build the layouts with make gds first")
    claims = junctions.bind(library.CELLS[cell].claims(), instance, nets)
    _, found = junctions.generate(path, cell, claims, prefix=prefix, bare=not claims)
    lines = [f"* {instance}, {cell}, measured on {path}"]
    for junction in found:
        lines += junction.spice()
    return lines, len(found)


def drawn_by_geometry(instance, params, nets, prefix):
    """Junction line of one tied stacked inverter that has no built layout, from the generator's geometry.

    The tied option has one plain n-well and no tub."""
    if params.body != "tied":
        raise IncludeError(f"{instance}: only the tied stage can be sized without a layout, got {params.body}")
    claims = junctions.bind(si.claims(params), instance, nets)
    if len(claims) != 1 or claims[0].kind != "nwell":
        raise IncludeError(f"{instance}: expected one n-well claim, got {claims}")
    x1, y1, x2, y2 = si.Geometry(params).pmos_well
    width, height = x2 - x1, y2 - y1
    nodes = claims[0].nodes
    return [f"* {instance}, not built, n-well from irolatch/primitives/stacked_inverter.py Geometry,"
            f" {junctions.area(width * height)} um2 and {junctions.length(2 * (width + height))} um",
            f"X{prefix}_nwell1 {nodes['NWell']} {nodes['bn']} ddnwpsub l={junctions.length(width)}u"
            f" w={junctions.length(height)}u ab={junctions.area(width * height)}p"
            f" pb={junctions.length(2 * (width + height))}u"], 1


def part_lines(gds_folder, instance, cell, nets):
    """Junction lines of one placed cell, and their count."""
    prefix = "j_" + instance.replace(".", "_").lower()
    if cell in library.CELLS:
        return measured(gds_folder, instance, cell, nets, prefix)
    return drawn_by_geometry(instance, stage_cells()[cell], nets, prefix)


def block_lines(gds_folder):
    """Junction lines of the clock generator, whole once its layout is built, else cell by cell."""
    whole = os.path.join(gds_folder, f"{clockgen.NAME}.gds")
    if clockgen.NAME in library.CELLS and os.path.isfile(whole):
        say(f"measuring the built block {whole}")
        return measured(gds_folder, DUT, clockgen.NAME, BENCH_NETS, f"j_{DUT}")
    say(f"no built {whole}, so measuring clockgen cell by cell")
    lines, count = ["* clockgen has no built layout, so each subcell is measured alone and no well is shared"], 0
    for instance, cell, nets in block_parts():
        more, found = part_lines(gds_folder, instance, cell, nets)
        say(f"{instance} ({cell}): {found} junction(s)")
        lines += more
        count += found
    return lines, count


def include(gds_folder, names="schematic"):
    """Text of the bench's junction include, and its count of junctions.

    names "schematic" writes each node as the schematic's path, which signoff
    turns into the extracted name in an extracted run. "extracted" writes the
    extracted names, for a run of the extracted netlist outside signoff."""
    if names not in ("schematic", "extracted"):
        raise IncludeError(f"names must be schematic or extracted, got {names!r}")
    lines = [f"* Clock bench junctions: generated by benches/clock_include.py from {gds_folder}, do not edit",
             f"* Node names as the {names} netlist gives them",
             "* Load the kit's diode models first, as signoff does, such as " + junctions.KIT_LIBRARY]
    lines += junctions.STAND_IN_NOTE.rstrip("\n").split("\n")
    block, count = block_lines(gds_folder)
    lines += ["* Clock generator"] + block
    lines.append("* Pump stages")
    for instance, cell, nets in pump_parts():
        more, found = part_lines(gds_folder, instance, cell, nets)
        say(f"{instance} ({cell}): {found} junction(s)")
        lines += more
        count += found
    if names == "extracted":
        lines = [rename(line) for line in lines]
    return "\n".join(lines) + "\n", count


def rename(line):
    """An instance line with its hierarchical nodes in extracted names."""
    if line.startswith("*"):
        return line
    words = line.split()
    return " ".join([words[0]] + [extracted_name(word) if "=" not in word and "." in word else word
                                  for word in words[1:]])


def schematic():
    """Text of the block's schematic file, with its input stages, which cells/ may lack."""
    lines = [f"* clockgen: generated by benches/clock_include.py from irolatch/blocks/clockgen.py, do not edit",
             clockgen.netlist().rstrip("\n")]
    for name, params in stage_cells().items():
        lines.append(si.netlist(params, name).rstrip("\n"))
    return "\n".join(lines) + "\n"


def write(path, text):
    folder = os.path.dirname(path)
    if folder:
        os.makedirs(folder, exist_ok=True)
    with open(path, "w") as handle:
        handle.write(text)
    say(f"wrote {path}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 benches/clock_include.py", description=__doc__)
    parser.add_argument("--gds", default=os.path.join("build", "gds"), help="folder of the built CELL.gds")
    parser.add_argument("--out", default=os.path.join("build", "clock_bench"), help="output folder")
    parser.add_argument("--names", default="schematic", choices=("schematic", "extracted"),
                        help="node names of the include")
    args = parser.parse_args(argv)
    try:
        text, count = include(args.gds, args.names)
    except (IncludeError, junctions.JunctionError) as error:
        print(f"clock include: FAILED: {error}", file=sys.stderr, flush=True)
        return 1
    write(os.path.join(args.out, INCLUDE), text)
    write(os.path.join(args.out, SCHEMATIC), schematic())
    say(f"{count} junction(s) in all")
    return 0


if __name__ == "__main__":
    sys.exit(main())

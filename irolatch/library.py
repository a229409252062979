"""Library cells of every primitive and block."""

import argparse
import os
import sys

from irolatch.blocks import buffers, clockgen, phase_generator, pump, ring_oscillator
from irolatch.primitives import bootstrap, cap_array, cts_pair, stacked_inverter, tub

# Benches instantiate a cell as xdut, with each port on a net of the port's name in lower case
BENCH_INSTANCE = "xdut"

PRIMITIVES = (tub, cts_pair, stacked_inverter, bootstrap, cap_array, ring_oscillator, phase_generator, buffers,
              clockgen, pump)


def collect(modules=PRIMITIVES):
    """Every library cell by name, in the order of the primitives."""
    cells = {}
    for module in modules:
        for name, cell in module.library_cells().items():
            if name in cells:
                raise ValueError(f"library cell {name} is given by two primitives")
            cells[name] = cell
    return cells


CELLS = collect()


def write_junctions(gds_folder, out, names=None):
    """Write the junction include of every library cell for a bench instance xdut."""
    from irolatch import junctions

    os.makedirs(out, exist_ok=True)
    for name in names or CELLS:
        cell = CELLS[name]
        ports = {port: port.lower() for port in cell.ports}
        claims = junctions.bind(cell.claims(), BENCH_INSTANCE, ports)
        text, _ = junctions.generate(os.path.join(gds_folder, f"{name}.gds"), name, claims,
                                     report=lambda message: print(message, flush=True), bare=not claims)
        path = os.path.join(out, f"{name}.spice")
        with open(path, "w") as handle:
            handle.write(text)
        print(f"library: wrote {path}", flush=True)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("action", choices=["junctions", "names", "tubs"])
    parser.add_argument("out", nargs="?", help="folder for the includes")
    parser.add_argument("--gds", default="build/gds", help="folder of CELL.gds")
    args = parser.parse_args(argv)
    if args.action == "names":
        print(" ".join(CELLS))
        return 0
    if args.action == "tubs":
        # One line per cell with tubs: name, tub count, tub ring net
        for name, cell in CELLS.items():
            if cell.tubs:
                print(name, cell.tubs, cell.ring_net)
        return 0
    if not args.out:
        parser.error("junctions needs the output folder")
    try:
        write_junctions(args.gds, args.out)
    except Exception as error:
        print(f"library: FAILED: {error}", flush=True)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())

"""Library cells at the pump's sizes."""

import argparse
import os
import sys
from dataclasses import dataclass
from typing import Callable

from irolatch.primitives import cts_pair, tub

# Benches instantiate a cell as xdut, with each port on a net of the port's name in lower case
BENCH_INSTANCE = "xdut"


@dataclass(frozen=True)
class LibraryCell:
    layout: Callable
    netlist: Callable
    claims: Callable
    ports: tuple


def _tub_layout(layout):
    return tub.build(layout, "tub")[0]


def _cts_pair_layout(layout):
    return cts_pair.build(layout, "cts_pair")


CELLS = {
    "tub": LibraryCell(_tub_layout, lambda: tub.netlist(name="tub"), tub.claims, tub.PORTS),
    "cts_pair": LibraryCell(_cts_pair_layout, lambda: cts_pair.netlist(name="cts_pair"), cts_pair.claims,
                            cts_pair.PORTS),
}


def write_junctions(gds_folder, out, names=None):
    """Write the junction include of every library cell for a bench instance xdut."""
    from irolatch import junctions

    os.makedirs(out, exist_ok=True)
    for name in names or CELLS:
        cell = CELLS[name]
        ports = {port: port.lower() for port in cell.ports}
        claims = junctions.bind(cell.claims(), BENCH_INSTANCE, ports)
        text, _ = junctions.generate(os.path.join(gds_folder, f"{name}.gds"), name, claims,
                                     report=lambda message: print(message, flush=True))
        path = os.path.join(out, f"{name}.spice")
        with open(path, "w") as handle:
            handle.write(text)
        print(f"library: wrote {path}", flush=True)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("action", choices=["junctions"])
    parser.add_argument("out", help="folder for the includes")
    parser.add_argument("--gds", default="build/gds", help="folder of CELL.gds")
    args = parser.parse_args(argv)
    try:
        write_junctions(args.gds, args.out)
    except Exception as error:
        print(f"library: FAILED: {error}", flush=True)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())

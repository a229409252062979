"""Library cells at the pump's sizes."""

import argparse
import os
import sys
from dataclasses import dataclass
from typing import Callable

from irolatch import sizes
from irolatch.primitives import cts_pair, tub
from irolatch.primitives import switch as sw

# Benches instantiate a cell as xdut, with each port on a net of the port's name in lower case
BENCH_INSTANCE = "xdut"


@dataclass(frozen=True)
class LibraryCell:
    layout: Callable
    netlist: Callable
    claims: Callable
    ports: tuple


def smallest_switches():
    """The smallest switches the generators draw, kept in the library so that DRC and LVS hold them."""
    nmos = sw.Switch("n", 2 * sw.MIN_FINGER, sizes.LENGTH, 2, sw.MIN_AUX, sizes.LENGTH)
    pmos = sw.Switch("p", 2 * sw.MIN_FINGER, sizes.LENGTH, 2, sw.MIN_AUX, sizes.LENGTH)
    return nmos, pmos


def _tub_cell(name, switch):
    return LibraryCell(lambda layout: tub.build(layout, name, switch)[0],
                       lambda: tub.netlist(switch, name),
                       lambda: tub.claims(switch),
                       tub.PORTS)


def _pair_cell(name, switches, tub_name):
    return LibraryCell(lambda layout: cts_pair.build(layout, name, switches),
                       lambda: cts_pair.netlist(switches, name, tub_name),
                       lambda: cts_pair.claims(switches),
                       cts_pair.PORTS)


# Cells at the pump's sizes, then at the smallest sizes
CELLS = {
    "tub": _tub_cell("tub", tub.default_switch()),
    "cts_pair": _pair_cell("cts_pair", cts_pair.default_switches(), "tub"),
    "tub_min": _tub_cell("tub_min", smallest_switches()[0]),
    "cts_pair_min": _pair_cell("cts_pair_min", smallest_switches(), "tub_min"),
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

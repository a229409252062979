"""Library cell record."""

from dataclasses import dataclass
from typing import Callable


@dataclass(frozen=True)
class LibraryCell:
    """One cell of the library: how to draw it, its netlist, junction claims and ports.

    tubs counts the isolated p-wells of the cell, each of which the guard-ring
    check expects inside a p+ ring, and ring_net names the label that the tub-tie
    check expects on every tub ring. A block with rings on several nets gives
    NET:COUNT items separated by commas, such as VOUT:6,VIN:3."""

    layout: Callable          # layout(klayout.db.Layout) -> top cell
    netlist: Callable         # () -> SPICE text of the cell and nothing else
    claims: Callable          # () -> junction claims, see irolatch/junctions.py
    ports: tuple
    tubs: int = 0
    ring_net: str = ""
    picture: bool = False     # rendered by make pictures; the pump-size cells only


def block_netlist(name, ports, instances):
    """SPICE subcircuit of a block whose parts are all calls of library cells, from (instance, cell, ports)."""
    lines = [f".subckt {name} {' '.join(ports)}"]
    for instance, cell, nets in instances:
        lines.append(f"{instance} {' '.join(nets)} {cell}")
    lines.append(f".ends {name}")
    return "\n".join(lines) + "\n"

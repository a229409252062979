"""Library cells at the pump's sizes."""

from dataclasses import dataclass
from typing import Callable

from irolatch.primitives import tub


@dataclass(frozen=True)
class LibraryCell:
    layout: Callable
    netlist: Callable
    ports: tuple


def _tub_layout(layout):
    return tub.build(layout, "tub")[0]


CELLS = {
    "tub": LibraryCell(_tub_layout, lambda: tub.netlist(name="tub"), tub.PORTS),
}

"""Library cells and the sign-off configuration."""

import os
import tomllib

from irolatch import library

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))


def test_signoff_lists_every_library_cell():
    print("comparing signoff/pump.toml with the library")
    with open(os.path.join(ROOT, "signoff", "pump.toml"), "rb") as handle:
        configuration = tomllib.load(handle)
    assert configuration["library"]["cells"] == list(library.CELLS)


def test_every_library_cell_has_a_committed_netlist():
    print("looking for cells/<cell>.spice of every library cell")
    for name, cell in library.CELLS.items():
        path = os.path.join(ROOT, "cells", f"{name}.spice")
        assert os.path.isfile(path), path
        text = open(path).read()
        assert f".subckt {name} {' '.join(cell.ports)}" in text


def test_no_committed_netlist_without_a_cell():
    print("looking for netlists of cells that the library lost")
    names = {name[:-len(".spice")] for name in os.listdir(os.path.join(ROOT, "cells")) if name.endswith(".spice")}
    assert names == set(library.CELLS)


def test_collect_refuses_a_cell_given_twice():
    print("collecting a cell name from two primitives")

    class Module:
        @staticmethod
        def library_cells():
            return {"tub": library.CELLS["tub"]}

    try:
        library.collect((Module, Module))
    except ValueError as error:
        assert "two primitives" in str(error)
    else:
        raise AssertionError("a cell given twice was accepted")

"""Tests of the stacked inverter."""

import os
import re

import pytest

from irolatch import junctions, kit, klayout_run, spice
from irolatch.checks import guard_ring, tub_tie
from irolatch.primitives import stacked_inverter as si

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
PUMP_CELLS = [f"stacked_inverter_{body}" for body in si.BODIES]

DC_DECK = """* Stacked inverter DC check, tt 27 C, VIN = 0.4 V
.lib cornerMOSlv.lib mos_tt
.include stage.spice
.temp 27
xdut a y vin vss stacked_inverter_tied
Vvin vin 0 0.4
Vvss vss 0 0
Va a 0 0
.control
set num_threads=1
op
let y_low = v(y)
print y_low
alter Va dc=0.4
op
let y_high = v(y)
print y_high
.endc
.end
"""


def say(message):
    print(f"test_stacked_inverter: {message}", flush=True)


def stage(**changes):
    values = dict(nmos_w=0.3, pmos_w=0.6, length=0.13, body="tied")
    values.update(changes)
    return si.StackedInverter(**values)


def devices(text):
    """Device lines of a netlist by instance name, as their words after the name."""
    lines = text.splitlines()
    return {line.split()[0]: line.split()[1:] for line in lines[1:-1]}


@pytest.mark.parametrize("changes, words", [
    (dict(nmos_w=-0.3), "nmos_w = -0.3 um is negative"),
    (dict(pmos_w=-1.0), "pmos_w = -1.0 um is negative"),
    (dict(length=-0.13), "length = -0.13 um is negative"),
    (dict(nmos_w=0.302), "nmos_w = 0.302 um is off the 0.005 um grid"),
    (dict(pmos_w=1.0001), "pmos_w = 1.0001 um is off the 0.005 um grid"),
    (dict(length=0.132), "length = 0.132 um is off the 0.005 um grid"),
    (dict(nmos_w=0.295), "nmos_w = 0.295 um is below the minimum of 0.3 um"),
    (dict(pmos_w=0.15), "pmos_w = 0.15 um is below the minimum of 0.3 um"),
    (dict(length=0.125), "length = 0.125 um is below the minimum of 0.13 um"),
    (dict(nmos_w=5.005), "nmos_w = 5.005 um is above the maximum of 5.0 um"),
    (dict(pmos_w=10.0), "pmos_w = 10.0 um is above the maximum of 5.0 um"),
    (dict(length=1.005), "length = 1.005 um is above the maximum of 1.0 um"),
    (dict(nmos_w="0.3"), "nmos_w must be a number of um"),
    (dict(length=True), "length must be a number of um"),
    (dict(pmos_w=float("nan")), "pmos_w = nan um is not a finite number"),
    (dict(body="forward"), "body must be one of tied, dynamic, static"),
    (dict(body=None), "body must be one of tied, dynamic, static"),
])
def test_rejects_bad_parameters(changes, words):
    say(f"rejecting {changes}")
    with pytest.raises(kit.ParameterError, match=re.escape(words)):
        stage(**changes)


@pytest.mark.parametrize("body", si.BODIES)
def test_accepts_the_range_ends(body):
    say(f"accepting the range ends, body {body}")
    smallest = stage(nmos_w=0.3, pmos_w=0.3, length=0.13, body=body)
    largest = stage(nmos_w=5.0, pmos_w=5.0, length=1.0, body=body)
    assert (smallest.nmos_w, smallest.pmos_w, smallest.length) == (si.MIN_WIDTH, si.MIN_WIDTH, si.MIN_LENGTH)
    assert (largest.nmos_w, largest.pmos_w, largest.length) == (si.MAX_WIDTH, si.MAX_WIDTH, si.MAX_LENGTH)
    assert smallest.body == largest.body == body


@pytest.mark.parametrize("body, nmos_body, pmos_body, ports", [
    ("tied", "VSS", "VIN", ["A", "Y", "VIN", "VSS"]),
    ("dynamic", "A", "A", ["A", "Y", "VIN", "VSS"]),
    ("static", "BN", "BP", ["A", "Y", "VIN", "VSS", "BN", "BP"]),
])
def test_netlist_of_each_option(body, nmos_body, pmos_body, ports):
    say(f"writing the {body} netlist")
    params = stage(nmos_w=0.715, pmos_w=1.385, length=0.245, body=body)
    text = si.netlist(params, "stage")
    lines = text.splitlines()
    assert lines[0] == ".subckt stage " + " ".join(ports)
    assert lines[-1] == ".ends stage"
    body_lines = devices(text)
    assert sorted(body_lines) == ["XN1", "XN2", "XP1", "XP2"]
    nmos = ["sg13_lv_nmos", "w=0.715u", "l=0.245u", "ng=1"]
    pmos = ["sg13_lv_pmos", "w=1.385u", "l=0.245u", "ng=1"]
    # Series NMOS from Y to VSS, series PMOS from Y to VIN, every gate on A
    assert body_lines["XN1"] == ["Y", "A", "NSERIES", nmos_body] + nmos
    assert body_lines["XN2"] == ["NSERIES", "A", "VSS", nmos_body] + nmos
    assert body_lines["XP1"] == ["Y", "A", "PSERIES", pmos_body] + pmos
    assert body_lines["XP2"] == ["PSERIES", "A", "VIN", pmos_body] + pmos
    say(f"{body}: NMOS body {nmos_body}, PMOS body {pmos_body}, ports {' '.join(ports)}")


def test_port_list_follows_the_option():
    say("comparing the port lists of the options")
    assert stage(body="tied").ports == ("A", "Y", "VIN", "VSS")
    assert stage(body="dynamic").ports == ("A", "Y", "VIN", "VSS")
    assert stage(body="static").ports == ("A", "Y", "VIN", "VSS", "BN", "BP")


@pytest.mark.parametrize("body, kinds", [
    ("tied", [("nwell", {"NWell": "VIN", "bn": "VSS"})]),
    ("dynamic", [("isolbox", {"isosub": "A", "NWell": "VIN", "bn": "VSS"}), ("nwell", {"NWell": "A", "bn": "VSS"})]),
    ("static", [("isolbox", {"isosub": "BN", "NWell": "VIN", "bn": "VSS"}), ("nwell", {"NWell": "BP", "bn": "VSS"})]),
])
def test_claims_name_the_body_nets(body, kinds):
    say(f"listing the {body} claims")
    found = si.claims(stage(body=body))
    assert [(kind, nodes) for kind, _, nodes in found] == kinds
    for _, point, _ in found:
        assert all(kit.on_grid(value) for value in point)


def test_library_cells():
    say("checking the library cells")
    cells = si.library_cells()
    for body in si.BODIES:
        names = [name for name in cells if name.startswith(f"stacked_inverter_{body}")]
        assert len(names) == 1 + len(si.SIZE_LIST), names
        assert cells[f"stacked_inverter_{body}"].picture
    for name, cell in cells.items():
        header = cell.netlist().splitlines()[0].split()
        assert header[:2] == [".subckt", name]
        assert tuple(header[2:]) == cell.ports, name
        tub = "dynamic" in name or "static" in name
        assert cell.tubs == (1 if tub else 0)
        assert cell.ring_net == ("VIN" if tub else "")
        assert cell.picture == (name in PUMP_CELLS)
        say(f"{name}: ports {' '.join(cell.ports)}, {cell.tubs} tub(s)")


@pytest.fixture(scope="module")
def pump_gds(tmp_path_factory):
    """Draw the three cells at the pump's sizes."""
    out = tmp_path_factory.mktemp("stacked_inverter")
    say(f"drawing {', '.join(PUMP_CELLS)} into {out}")
    result = klayout_run.run(os.path.join(ROOT, "irolatch", "build.py"),
                             {"out": out, "cells": ",".join(PUMP_CELLS)}, cwd=ROOT, timeout=600, capture=True)
    assert result.returncode == 0, result.stdout + result.stderr
    return out


@pytest.mark.parametrize("name", PUMP_CELLS)
def test_layout_labels_ports_and_checks(pump_gds, name):
    cell = si.library_cells()[name]
    path = os.path.join(pump_gds, f"{name}.gds")
    layout, top = junctions.read(path, name)
    box = top.dbbox()
    say(f"{name}: {box.width():.3f} x {box.height():.3f} um, lower-left at ({box.left:.3f}, {box.bottom:.3f})")
    assert (round(box.left, 6), round(box.bottom, 6)) == (0.0, 0.0)

    # Read the port labels of the top cell
    labels = set()
    for metal in ("Metal1", "Metal2", "Metal3"):
        index = layout.find_layer(*kit.LAYERS[metal + ".text"])
        if index is not None:
            labels.update(shape.text.string for shape in top.shapes(index).each() if shape.is_text())
    say(f"{name}: labels {sorted(labels)}")
    assert labels == set(cell.ports)

    # Attach the junctions by the claims
    _, found = junctions.generate(path, name, cell.claims(), report=say)
    assert len(found) == cell.tubs + 1

    # Run the guard ring and tub tie checks
    assert guard_ring.main([path, "--expect-tubs", str(cell.tubs)]) == 0
    if cell.tubs:
        assert tub_tie.main([path, "--net", cell.ring_net, "--expect-tubs", str(cell.tubs)]) == 0


def test_tied_stage_inverts_at_tt(tmp_path):
    # Write the deck with the netlist of the pump-size tied stage
    (tmp_path / "stage.spice").write_text(si.library_cells()["stacked_inverter_tied"].netlist())
    say(f"running ngspice in {tmp_path}")
    found = spice.values(spice.run(DC_DECK, str(tmp_path)), ["y_low", "y_high"])
    say(f"VIN = 0.4 V, tt 27 C: Y = {found['y_low']:.7f} V at A = 0, Y = {found['y_high']:.3e} V at A = 0.4 V")
    assert found["y_low"] > 0.36
    assert found["y_high"] < 0.04

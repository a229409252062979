"""Tests of the ring oscillator block."""

import os

import klayout.db as db
import pytest

from irolatch import clock_study, junctions, kit, klayout_run, sizes, spice
from irolatch.blocks import ring_oscillator as ro
from irolatch.primitives import stacked_inverter as si

import check_cases

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
CASES = os.path.join(HERE, "cases", "ring_oscillator")
TIMEOUT = 600
VIN = 0.4
CELLS = ("stacked_inverter_tied", "stop_nor", "ring_oscillator")

# Transient of tests/cases/ring_oscillator/transient.cir, s
STOP_ON = 3e-6
STOP_OFF = 6e-6
END = 9e-6
SETTLE = 0.5e-6         # start-up before the frequency count, and parking time allowed after STOP rises

# The sizing predicts 7.5 MHz at tt_27 with junctions and the ring's loads, so
# the bare ring runs somewhat faster. Keep a wide window that still catches a
# wrong stage count or a stuck node.
FREQUENCY_RANGE = (5e6, 15e6)
RESTART_PERIODS = 3     # periods from the release of STOP to the first rising R1
LEVEL = 0.1             # parked levels within this fraction of VIN of their rails


def say(message):
    print(f"test_ring_oscillator: {message}", flush=True)


def subcircuit(text):
    """Header words and instance lines of a subcircuit, by instance name."""
    lines = text.splitlines()
    return lines[0].split(), {line.split()[0]: line.split()[1:] for line in lines[1:-1]}


def test_block_netlist_places_the_ring():
    say("writing the block netlist")
    header, lines = subcircuit(ro.netlist())
    assert header == [".subckt", "ring_oscillator", "STOP", "R1", "R3", "VIN", "VSS"]
    expected = {
        "Xstage1": ["R5", "R1", "VIN", "VSS", "stacked_inverter_tied"],
        "Xstage2": ["R1", "R2", "VIN", "VSS", "stacked_inverter_tied"],
        "Xstage3": ["R2", "R3", "VIN", "VSS", "stacked_inverter_tied"],
        "Xstage4": ["R3", "R4", "VIN", "VSS", "stacked_inverter_tied"],
        "Xstage5": ["R4", "STOP", "R5", "VIN", "VSS", "stop_nor"],
    }
    for name, words in lines.items():
        say(f"{name}: {' '.join(words)}")
    assert lines == expected


def test_stage_netlist_is_the_library_cell():
    say("comparing the stage with the library's stacked_inverter_tied")
    stage = ro.ring_stage()
    assert (stage.nmos_w, stage.pmos_w, stage.length, stage.body) == (
        sizes.RING_NMOS_W, sizes.RING_PMOS_W, sizes.RING_LENGTH, "tied")
    library = si.library_cells()["stacked_inverter_tied"]
    assert si.netlist(stage, "stacked_inverter_tied") == library.netlist()


def test_nor_netlist_devices_and_connections():
    say("writing the NOR netlist")
    header, lines = subcircuit(ro.nor_netlist(ro.StopNor()))
    assert header == [".subckt", "stop_nor", "A", "STOP", "Y", "VIN", "VSS"]
    l = sizes.RING_LENGTH
    nmos = lambda w: ["sg13_lv_nmos", f"w={w:g}u", f"l={l:g}u", "ng=1"]  # noqa: E731
    pmos = lambda w: ["sg13_lv_pmos", f"w={w:g}u", f"l={l:g}u", "ng=1"]  # noqa: E731
    expected = {
        "XN1": ["Y", "A", "NSERIES", "VSS"] + nmos(sizes.RING_NMOS_W),
        "XN2": ["NSERIES", "A", "VSS", "VSS"] + nmos(sizes.RING_NMOS_W),
        "XNS": ["Y", "STOP", "VSS", "VSS"] + nmos(sizes.STOP_NMOS_W),
        "XP1": ["Y", "A", "PSERIES", "VIN"] + pmos(sizes.RING_PMOS_W),
        "XP2": ["PSERIES", "A", "PSTOP", "VIN"] + pmos(sizes.RING_PMOS_W),
        "XPS": ["PSTOP", "STOP", "VIN", "VIN"] + pmos(sizes.STOP_PMOS_W),
    }
    for name, words in lines.items():
        say(f"{name}: {' '.join(words)}")
    assert lines == expected


def test_nor_netlist_is_the_study_deck():
    say("comparing the NOR with clock_study.stop_nor, tied body")
    ring = clock_study.Ring(nmos_w=sizes.RING_NMOS_W, pmos_w=sizes.RING_PMOS_W, length=sizes.RING_LENGTH,
                            stop_nmos_w=sizes.STOP_NMOS_W, stop_pmos_w=sizes.STOP_PMOS_W)
    assert ro.nor_netlist(ro.StopNor()) == clock_study.stop_nor(ring, "tied")


def test_library_cells_and_ports():
    cells = ro.library_cells()
    say(f"library cells {sorted(cells)}")
    assert list(cells) == ["stop_nor", "ring_oscillator"]
    assert cells["ring_oscillator"].ports == ("STOP", "R1", "R3", "VIN", "VSS")
    assert cells["stop_nor"].ports == ("A", "STOP", "Y", "VIN", "VSS")
    for name, cell in cells.items():
        text = cell.netlist()
        header = text.splitlines()[0].split()
        assert header[:2] == [".subckt", name]
        assert tuple(header[2:]) == cell.ports
        assert "m=" not in text
        assert cell.picture
        assert (cell.tubs, cell.ring_net) == (0, "")
        say(f"{name}: ports {' '.join(cell.ports)}, no m=, picture")


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    """Draw the stage, the NOR and the block once."""
    out = tmp_path_factory.mktemp("ring_oscillator_gds")
    say(f"drawing {', '.join(CELLS)} into {out}")
    result = klayout_run.run(os.path.join(ROOT, "irolatch", "build.py"), {"out": out, "cells": ",".join(CELLS)},
                             cwd=ROOT, timeout=TIMEOUT, capture=True)
    assert result.returncode == 0, result.stdout + result.stderr
    return out


def read(built, name):
    layout = db.Layout()
    layout.read(str(built / f"{name}.gds"))
    return layout, layout.cell(name)


def labels(layout, cell):
    """Port labels of a cell's own shapes, on any metal."""
    found = set()
    for metal in ("Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1"):
        index = layout.find_layer(*kit.LAYERS[metal + ".text"])
        if index is not None:
            found.update(shape.text.string for shape in cell.shapes(index).each() if shape.is_text())
    return found


@pytest.mark.parametrize("name", ["stop_nor", "ring_oscillator"])
def test_layout_origin_grid_and_labels(built, name):
    layout, top = read(built, name)
    box = top.dbbox()
    say(f"{name}: {box.width():.3f} x {box.height():.3f} um")
    assert (round(box.left, 6), round(box.bottom, 6)) == (0.0, 0.0)

    # Check every point of every shape against the grid
    off, _, _ = check_cases.off_grid(built / f"{name}.gds")
    say(f"{name}: {len(off)} points off the {kit.GRID} um grid")
    assert off == []

    # Read the port labels of the top cell
    found = labels(layout, top)
    say(f"{name}: labels {sorted(found)}")
    assert found == set(ro.library_cells()[name].ports)


def test_block_places_the_library_cells(built):
    layout, top = read(built, "ring_oscillator")
    counts = {}
    for instance in top.each_inst():
        counts[instance.cell.name] = counts.get(instance.cell.name, 0) + 1
    say(f"ring_oscillator places {counts}")
    assert counts == {"stacked_inverter_tied": 4, "stop_nor": 1}

    # Compare each placed cell with the library cell drawn alone
    for name in ("stacked_inverter_tied", "stop_nor"):
        alone, cell = read(built, name)
        placed = layout.cell(name)
        differ = []
        for index in alone.layer_indexes():
            info = alone.get_info(index)
            there = layout.find_layer(info.layer, info.datatype)
            mine = db.Region(cell.begin_shapes_rec(index))
            theirs = db.Region(placed.begin_shapes_rec(there)) if there is not None else db.Region()
            if not (mine ^ theirs).is_empty():
                differ.append(str(info))
        say(f"{name}: placed cell differs from the library cell on {differ or 'no layer'}")
        assert differ == []


def test_block_keeps_metal5_and_top_metal_free(built):
    layout, top = read(built, "ring_oscillator")
    used = []
    for layer in ("Via4", "Metal5", "MIM", "Vmim", "TopVia1", "TopMetal1"):
        index = layout.find_layer(*kit.LAYERS[layer])
        if index is not None and not db.Region(top.begin_shapes_rec(index)).is_empty():
            used.append(layer)
    say(f"layers at Via4 and above in use: {used or 'none'}")
    assert used == []


@pytest.mark.parametrize("name", ["stop_nor", "ring_oscillator"])
def test_claims_cover_every_well(built, name):
    cell = ro.library_cells()[name]
    _, made = junctions.generate(str(built / f"{name}.gds"), name, cell.claims(), report=say)
    assert [(junction.model, junction.nodes) for junction in made] == [("ddnwpsub", ["VIN", "VSS"])]


def test_claims_bind_to_a_bench_instance(built):
    cell = ro.library_cells()["ring_oscillator"]
    claims = junctions.bind(cell.claims(), "xdut", {port: port.lower() for port in cell.ports})
    _, made = junctions.generate(str(built / "ring_oscillator.gds"), "ring_oscillator", claims, report=say)
    assert [junction.nodes for junction in made] == [["vin", "vss"]]


@pytest.fixture(scope="module")
def waves(tmp_path_factory):
    """Run the block's schematic through the STOP sequence at tt_27 and read R1, R3, R5 and STOP."""
    folder = tmp_path_factory.mktemp("ring_oscillator_transient")
    text = (si.library_cells()["stacked_inverter_tied"].netlist() + ro.nor_netlist(ro.StopNor())
            + ro.netlist())
    (folder / "ring.spice").write_text(text)
    say(f"running ngspice on transient.cir in {folder}, {END * 1e6:g} us")
    spice.run(os.path.join(CASES, "transient.cir"), str(folder))
    columns = clock_study.read_waves(str(folder / "waves.txt"))
    say(f"read {len(columns['time'])} points")
    return columns


def rises(waves, start, end):
    found = clock_study.crossings(waves["time"], waves["v(r1)"], VIN / 2)
    return [moment for moment in found if start <= moment <= end]


def ring_frequency(waves, start, end):
    found = rises(waves, start, end)
    assert len(found) >= 5, f"{len(found)} rising crossings of R1 from {start * 1e6:g} to {end * 1e6:g} us"
    return (len(found) - 1) / (found[-1] - found[0]), len(found)


def test_ring_runs_with_stop_low(waves):
    frequency, count = ring_frequency(waves, SETTLE, STOP_ON)
    say(f"STOP at 0 V: {count} rising crossings of VIN/2 at R1 from {SETTLE * 1e6:g} to {STOP_ON * 1e6:g} us,"
        f" {frequency / 1e6:.3f} MHz at tt_27 with no load")
    assert FREQUENCY_RANGE[0] < frequency < FREQUENCY_RANGE[1]


def test_ring_parks_with_stop_high(waves):
    times = waves["time"]
    period = 1 / ring_frequency(waves, SETTLE, STOP_ON)[0]
    every = clock_study.crossings(times, waves["v(r1)"], VIN / 2, True) + \
        clock_study.crossings(times, waves["v(r1)"], VIN / 2, False)
    late = [moment for moment in every if STOP_ON + SETTLE <= moment <= STOP_OFF]
    parked = max([moment for moment in every if STOP_ON <= moment <= STOP_OFF], default=STOP_ON)
    say(f"STOP at VIN: last R1 edge {(parked - STOP_ON) * 1e9:.1f} ns after STOP rose,"
        f" {len(late)} edges from {(STOP_ON + SETTLE) * 1e6:g} to {STOP_OFF * 1e6:g} us")
    assert parked - STOP_ON < 2 * period
    assert late == []

    # Read the parked levels just after parking and at the end of the stop
    for moment in (STOP_ON + SETTLE, STOP_OFF - 10e-9):
        r1, r3, r5 = (clock_study.value_at(times, waves[name], moment) for name in ("v(r1)", "v(r3)", "v(xdut.r5)"))
        say(f"at {moment * 1e6:.2f} us: R1 {r1:.4f} V, R3 {r3:.4f} V, R5 {r5:.4f} V")
        assert r5 < LEVEL * VIN
        assert r1 > (1 - LEVEL) * VIN
        assert r3 > (1 - LEVEL) * VIN


def test_ring_restarts_when_stop_falls(waves):
    before, _ = ring_frequency(waves, SETTLE, STOP_ON)
    first = rises(waves, STOP_OFF, END)
    assert first, "no rising crossing of R1 after STOP fell"
    delay = first[0] - STOP_OFF
    after, count = ring_frequency(waves, STOP_OFF + SETTLE, END)
    say(f"STOP back at 0 V: first rising R1 {delay * 1e9:.1f} ns later ({delay * before:.2f} periods),"
        f" then {after / 1e6:.3f} MHz over {count} crossings")
    assert delay < RESTART_PERIODS / before
    assert abs(after / before - 1) < 0.02

"""Tests of the phase generator block."""

import os

import klayout.db as db
import pytest

from irolatch import clock_study, junctions, kit, klayout_run, sizes, spice
from irolatch.blocks import phase_generator
from irolatch.checks import guard_ring

import check_cases

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
CASES = os.path.join(HERE, "cases", "phase_generator")
CELL = "phase_generator"
PORTS = ("GN", "GP", "A", "B", "VIN", "VSS")
VIN = 0.4
HALF_PERIOD = 100e-9        # s, the transient case runs at 5 MHz
LEVEL_LIMIT = 0.020         # V, each level's distance from its rail
SKEW_LIMIT = 0.10           # delay difference of A and B as a fraction of a half period

# Expected devices as (model, drain, gate, source, body, width, length)
SHORT_LENGTH, LOGIC_LENGTH = kit.MOS_MIN_L, sizes.LOGIC_LENGTH
TOPOLOGY = {
    "XNA1": ("sg13_lv_nmos", "A1", "GN", "VSS", "VSS", sizes.PHASE_FIRST_NMOS_W, SHORT_LENGTH),
    "XPA1": ("sg13_lv_pmos", "A1", "GP", "VIN", "VIN", sizes.PHASE_FIRST_PMOS_W, SHORT_LENGTH),
    "XNA2": ("sg13_lv_nmos", "A", "A1", "VSS", "VSS", sizes.PHASE_SECOND_NMOS_W, LOGIC_LENGTH),
    "XPA2": ("sg13_lv_pmos", "A", "A1", "VIN", "VIN", sizes.PHASE_SECOND_PMOS_W, LOGIC_LENGTH),
    "XNB1": ("sg13_lv_nmos", "B1", "GN", "VSS", "VSS", sizes.PHASE_FIRST_NMOS_W, SHORT_LENGTH),
    "XPB1": ("sg13_lv_pmos", "B1", "GP", "VIN", "VIN", sizes.PHASE_FIRST_PMOS_W, SHORT_LENGTH),
    "XNB2": ("sg13_lv_nmos", "B1", "VIN", "B", "VSS", sizes.PHASE_PASS_NMOS_W, LOGIC_LENGTH),
    "XPB2": ("sg13_lv_pmos", "B1", "VSS", "B", "VIN", sizes.PHASE_PASS_PMOS_W, LOGIC_LENGTH),
}

# Layers that the block may not draw, since MIM sits over the clock generator later
UPPER_LAYERS = ("Via4", "Metal5", "TopVia1", "TopMetal1", "MIM", "Vmim")


def say(message):
    print(f"test_phase_generator: {message}", flush=True)


def devices(text, name=CELL):
    """Device lines of the netlist by instance name, as their words after the name."""
    lines = text.splitlines()
    assert lines[0] == f".subckt {name} {' '.join(PORTS)}"
    assert lines[-1] == f".ends {name}"
    found = {}
    for line in lines[1:-1]:
        words = line.split()
        assert words[0] not in found, f"{words[0]} written twice"
        found[words[0]] = words[1:]
    return found


def test_netlist_devices_and_connections():
    say("writing the netlist at the pump's sizes")
    found = devices(phase_generator.netlist())
    assert sorted(found) == sorted(TOPOLOGY)
    for device, (model, drain, gate, source, body, w, l) in TOPOLOGY.items():
        say(f"{device}: {' '.join(found[device])}")
        assert found[device] == [drain, gate, source, body, model, f"w={w:g}u", f"l={l:g}u", "ng=1"], device


def test_netlist_matches_the_clock_study():
    say("comparing the netlist with the clock study's path deck")
    drive = clock_study.Drive(logic_length=sizes.LOGIC_LENGTH,
                              phase_first_nmos_w=sizes.PHASE_FIRST_NMOS_W, phase_first_pmos_w=sizes.PHASE_FIRST_PMOS_W,
                              phase_second_nmos_w=sizes.PHASE_SECOND_NMOS_W,
                              phase_second_pmos_w=sizes.PHASE_SECOND_PMOS_W,
                              phase_pass_nmos_w=sizes.PHASE_PASS_NMOS_W, phase_pass_pmos_w=sizes.PHASE_PASS_PMOS_W)
    assert phase_generator.netlist() == clock_study.phase_generator(drive)


def test_boosted_gates_have_bodies_on_their_sources():
    say("checking the bodies of the devices on GN and GP (finding O5)")
    found = devices(phase_generator.netlist())
    boosted = [device for device, words in found.items() if words[1] in ("GN", "GP")]
    assert sorted(boosted) == ["XNA1", "XNB1", "XPA1", "XPB1"]
    for device in boosted:
        _, gate, source, body = found[device][:4]
        say(f"{device}: gate {gate}, source {source}, body {body}")
        assert body == source


def test_netlist_carries_no_multiplier():
    say("looking for m= in the netlist")
    for line in phase_generator.netlist().splitlines():
        assert not any(word.lower().startswith("m=") for word in line.split()), line


def test_library_cell_and_ports():
    cells = phase_generator.library_cells()
    say(f"library cells {sorted(cells)}")
    assert list(cells) == [CELL]
    cell = cells[CELL]
    assert cell.ports == PORTS == phase_generator.PORTS
    assert (cell.tubs, cell.ring_net, cell.picture) == (0, "", True)
    header = cell.netlist().splitlines()[0].split()
    assert tuple(header[2:]) == PORTS


def test_claims_name_the_well():
    say("listing the claims")
    found = phase_generator.claims()
    assert [(kind, nodes) for kind, _, nodes in found] == [("nwell", {"NWell": "VIN", "bn": "VSS"})]
    assert all(kit.on_grid(value) for value in found[0][1])


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    """Draw the block once."""
    out = tmp_path_factory.mktemp("phase_generator_gds")
    say(f"drawing {CELL} into {out}")
    result = klayout_run.run(os.path.join(ROOT, "irolatch", "build.py"), {"out": out, "cells": CELL},
                             cwd=ROOT, timeout=600, capture=True)
    assert result.returncode == 0, result.stdout + result.stderr
    return out / f"{CELL}.gds"


def test_layout_lies_on_the_grid(built):
    off, size, corner = check_cases.off_grid(built)
    say(f"{CELL}: {size[0]:.3f} x {size[1]:.3f} um, {len(off)} points off the {kit.GRID} um grid")
    assert corner == (0, 0)
    assert off == []


def test_layout_labels_ports_and_keeps_the_upper_layers_free(built):
    layout, top = junctions.read(str(built), CELL)

    # Read port labels of the top cell
    labels = []
    for metal in ("Metal1", "Metal2", "Metal3", "Metal4"):
        index = layout.find_layer(*kit.LAYERS[metal + ".text"])
        if index is not None:
            labels += [shape.text.string for shape in top.shapes(index).each() if shape.is_text()]
    say(f"labels {sorted(labels)}")
    assert sorted(labels) == sorted(PORTS)

    # Look for shapes above Metal4
    for name in UPPER_LAYERS:
        index = layout.find_layer(*kit.LAYERS[name])
        count = 0 if index is None else db.Region(top.begin_shapes_rec(index)).count()
        say(f"{name}: {count} shape(s)")
        assert count == 0, name


def test_claims_cover_every_region(built):
    text, made = junctions.generate(str(built), CELL, phase_generator.claims(), report=say)
    assert [(junction.model, junction.nodes) for junction in made] == [("ddnwpsub", ["VIN", "VSS"])]
    say("running the guard ring check, which expects no tub")
    assert guard_ring.main([str(built), "--expect-tubs", "0"]) == 0


def test_transient_gives_complementary_phases(tmp_path):
    (tmp_path / "phase_generator.spice").write_text(phase_generator.netlist())
    say(f"running ngspice on transient.cir in {tmp_path}")
    output = spice.run(os.path.join(CASES, "transient.cir"), str(tmp_path))
    names = ["a_high", "a_low", "b_high", "b_low", "a_rise_delay", "b_fall_delay", "a_fall_delay", "b_rise_delay"]
    found = spice.values(output, names)
    for name in names[:4]:
        say(f"{name} = {found[name] * 1e3:.2f} mV")
    for name in names[4:]:
        say(f"{name} = {found[name] * 1e9:.3f} ns")

    # Check full swing with A following GN and B opposite
    missed = []
    for name in ("a_high", "b_high"):
        if found[name] < VIN - LEVEL_LIMIT:
            missed.append(f"{name} = {found[name]:.4f} V, expected above {VIN - LEVEL_LIMIT:.3f} V")
    for name in ("a_low", "b_low"):
        if found[name] > LEVEL_LIMIT:
            missed.append(f"{name} = {found[name]:.4f} V, expected below {LEVEL_LIMIT:.3f} V")

    # Compare crossing delays on each edge of GN
    for a, b in (("a_rise_delay", "b_fall_delay"), ("a_fall_delay", "b_rise_delay")):
        skew = abs(found[a] - found[b])
        say(f"{a} against {b}: {skew * 1e9:.3f} ns, {skew / HALF_PERIOD:.4f} of a half period")
        if not 0 < found[a] < HALF_PERIOD or not 0 < found[b] < HALF_PERIOD:
            missed.append(f"{a} or {b} outside the half period")
        elif skew >= SKEW_LIMIT * HALF_PERIOD:
            missed.append(f"{a} and {b} differ by {skew * 1e9:.3f} ns, {SKEW_LIMIT:g} of a half period allowed")
    assert missed == [], "; ".join(missed)

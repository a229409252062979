"""Tests of the charge pump block."""

import os
import re
import subprocess
import sys

import pytest

from irolatch import junctions, kit
from irolatch.blocks import clockgen, pump
from irolatch.checks import guard_ring
from irolatch.primitives import cap_array, cts_pair

import check_cases

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
TIMEOUT = 900
SUBCELLS = {"clockgen": clockgen.PORTS, "cts_pair": cts_pair.PORTS, "cap_array": cap_array.PORTS}
UPPER_LAYERS = ("Metal5", "TopVia1", "TopMetal1", "MIM", "Vmim")


def say(message):
    print(f"test_pump: {message}", flush=True)


def netlist_body():
    lines = pump.netlist().splitlines()
    return lines[0].split(), {line.split()[0]: line.split()[1:] for line in lines[1:-1]}


# ---------------------------------------------------------------- netlist

def test_netlist_wires_the_stages():
    """Each call node for node: the stages in series from VIN to VOUT, the clocks onto the plates."""
    header, body = netlist_body()
    say(f"header: {' '.join(header)}")
    assert header == [".subckt", "pump", "VIN", "VOUT", "STOP", "CLKOUT", "VSS"]
    expected = {
        "XCLOCK": ["VIN", "STOP", "CLK", "CLKB", "CLKOUT", "VSS", "clockgen"],
        "XSTAGE1": ["VIN", "OUT1", "P1", "Q1", "VOUT", "VSS", "cts_pair"],
        "XSTAGE2": ["OUT1", "OUT2", "P2", "Q2", "VOUT", "VSS", "cts_pair"],
        "XSTAGE3": ["OUT2", "VOUT", "P3", "Q3", "VOUT", "VSS", "cts_pair"],
        "XCAPS": ["P1", "CLK", "Q1", "CLKB", "P2", "CLKB", "Q2", "CLK", "P3", "CLK", "Q3", "CLKB", "cap_array"],
    }
    for name, words in body.items():
        say(f"{name}: {' '.join(words)}")
    assert body == expected
    say("comparing the netlist with instances()")
    assert {name: list(ports) + [cell] for name, cell, ports in pump.instances()} == expected


def test_calls_match_the_subcells_ports():
    for name, cell, nets in pump.instances():
        say(f"{name}: {len(nets)} nets onto {cell} {' '.join(SUBCELLS[cell])}")
        assert len(nets) == len(SUBCELLS[cell])


def test_clocks_alternate_between_stages():
    """Each clock drives three bottom plates, and consecutive stages take the clocks in swapped order."""
    for clock in ("CLK", "CLKB"):
        plates = sorted(plate for plate, net in pump.CLOCKS.items() if net == clock)
        say(f"{clock} drives {' '.join(plates)}")
        assert len(plates) == 3
    for (_, _, _, p, q), (_, _, _, p_next, q_next) in zip(pump.STAGES, pump.STAGES[1:]):
        say(f"{p} on {pump.CLOCKS[p]}, {p_next} on {pump.CLOCKS[p_next]}")
        assert pump.CLOCKS[p] != pump.CLOCKS[q]
        assert pump.CLOCKS[p_next] == pump.CLOCKS[q]


def test_netlist_has_no_multiplier():
    words = [word for word in pump.netlist().split() if word.lower().startswith("m=")]
    say(f"m= words in the netlist: {words or 'none'}")
    assert words == []


def test_library_cell():
    cells = pump.library_cells()
    say(f"library cells {list(cells)}")
    assert list(cells) == ["pump"]
    block = cells["pump"]
    say(f"ports {block.ports}, tubs {block.tubs}, ring nets {block.ring_net}, picture {block.picture}")
    assert block.ports == pump.PORTS
    assert block.picture
    assert block.tubs == 9
    assert block.ring_net == "VOUT:6,VIN:3"
    assert block.netlist() == pump.netlist()


# ---------------------------------------------------------------- plan

@pytest.fixture(scope="module")
def plan():
    return pump.Plan()


def test_area_meets_the_specification(plan):
    width, height = plan.box[2] - plan.box[0], plan.box[3] - plan.box[1]
    area = plan.area()
    say(f"{width:.3f} x {height:.3f} um, {area:.0f} um2; the specification's area row {pump.AREA_LIMIT:.0f} um2,"
        f" its stretch row {pump.AREA_STRETCH:.0f} um2 {'met' if area <= pump.AREA_STRETCH else 'not met'}")
    assert area <= pump.AREA_LIMIT


def test_stages_sit_under_the_array_and_the_clock_beside_it(plan):
    array = plan.array_part
    for index, part in enumerate(plan.stage_parts):
        say(f"stage {index + 1} at ({part.x:.3f}, {part.y:.3f}) um, {part.width:.3f} x {part.height:.3f} um")
        assert array.x <= part.x and part.right <= array.right and array.y <= part.y and part.top <= array.top
    clock = plan.clock_part
    say(f"clock generator at ({clock.x:.3f}, {clock.y:.3f}) um, the array's right edge at {array.right:.3f} um")
    assert clock.x >= array.right


def test_clock_wires_are_alike(plan):
    lengths = {net: plan.wire_length(net) for net in ("CLK", "CLKB")}
    say(f"CLK wire {lengths['CLK']:.3f} um, CLKB wire {lengths['CLKB']:.3f} um")
    assert abs(lengths["CLK"] - lengths["CLKB"]) <= 0.01


def test_plan_refuses_a_drop_into_the_array_risers(monkeypatch):
    """A drop moved onto the array's own Metal4 riser is refused, not drawn."""
    # Stage x 6.85 lies under column 5's riser pair, since the stack is mirrored
    monkeypatch.setattr(pump, "P_DROPS", (0.50, 1.50, 6.85))
    with pytest.raises(RuntimeError, match="array's Metal4 riser") as error:
        pump.Plan()
    say(f"refused: {error.value}")


def test_plan_refuses_a_stack_that_does_not_fit(monkeypatch):
    monkeypatch.setattr(pump, "ROW_GAP", 30.0)
    with pytest.raises(RuntimeError, match="does not fit under the array") as error:
        pump.Plan()
    say(f"refused: {error.value}")


def test_plan_refuses_a_clock_generator_below_the_block(monkeypatch):
    """Stage 1 lowered so far that the clock generator, level with it, would reach below the block."""
    monkeypatch.setattr(pump, "ROW_GAP", 20.0)
    with pytest.raises(RuntimeError, match="clock generator at y") as error:
        pump.Plan()
    say(f"refused: {error.value}")


def test_plan_refuses_spines_in_a_narrow_gap(monkeypatch):
    monkeypatch.setattr(pump, "CLOCK_GAP", 1.50)
    with pytest.raises(RuntimeError, match="VSS spine") as error:
        pump.Plan()
    say(f"refused: {error.value}")


def test_plan_refuses_wires_of_two_nets_too_close(monkeypatch):
    monkeypatch.setattr(pump, "Q_DROPS", (10.00, 10.30, 12.00))
    with pytest.raises(RuntimeError, match="runs into") as error:
        pump.Plan()
    say(f"refused: {error.value}")


# ---------------------------------------------------------------- layout

@pytest.fixture(scope="module")
def built(tmp_path_factory):
    """Draw the block once."""
    return check_cases.draw(["pump"], tmp_path_factory.mktemp("pump_gds"), TIMEOUT)


read_top = check_cases.read_top


def test_layout_lies_on_the_grid(built):
    off, size, corner = check_cases.off_grid(built / "pump.gds")
    say(f"pump: {size[0]:.3f} x {size[1]:.3f} um, {len(off)} points off the {kit.GRID} um grid")
    assert corner == (0, 0)
    assert off == []


def test_layout_matches_the_plan(built, plan):
    layout, top = read_top(built / "pump.gds")
    box = top.dbbox()
    say(f"built box ({box.left:.3f}, {box.bottom:.3f}; {box.right:.3f}, {box.top:.3f}) um, plan {plan.box}")
    assert (round(box.right, 6), round(box.top, 6)) == (plan.box[2], plan.box[3])
    assert box.width() * box.height() <= pump.AREA_LIMIT


def test_subcells_keep_their_library_names(built):
    layout, top = read_top(built / "pump.gds")
    placed = sorted(instance.cell.name for instance in top.each_inst())
    say(f"subcells placed in the top cell: {placed}")
    assert placed == ["cap_array", "clockgen", "cts_pair", "cts_pair", "cts_pair"]


def test_ports_are_labelled_on_metal(built):
    layout, top = read_top(built / "pump.gds")
    found = {}
    for name, (number, datatype) in kit.LAYERS.items():
        if not name.endswith(".text"):
            continue
        metal = layout.find_layer(*kit.LAYERS[name[:-len(".text")]])
        for shape in top.shapes(layout.layer(number, datatype)).each():
            if not shape.is_text():
                continue
            point = shape.text.trans.disp
            on_metal = any(item.bbox().contains(point) for item in top.shapes(metal).each())
            found.setdefault(shape.text.string, []).append((name, on_metal))
    say(f"labels in the top cell: {found}")
    assert sorted(found) == sorted(pump.PORTS)
    assert all(len(places) == 1 and places[0][1] for places in found.values())


def test_upper_layers_stay_with_the_array(built, plan):
    """The top cell draws no Metal5, TopMetal1 or MIM, its Via4 land inside the array's tracks,
    the stages draw nothing above Metal3, and no MIM lies over the clock generator."""
    import klayout.db as db

    layout, top = read_top(built / "pump.gds")
    used = [name for name in UPPER_LAYERS if not top.shapes(layout.layer(*kit.LAYERS[name])).is_empty()]
    say(f"top-cell layers from Metal5 up: {used or 'none'}")
    assert used == []

    # Compare the top cell's Via4 with the array's Metal5
    array = layout.cell("cap_array")
    instance = next(item for item in top.each_inst() if item.cell.name == "cap_array")
    metal5 = db.Region(array.begin_shapes_rec(layout.layer(*kit.LAYERS["Metal5"]))).transformed(instance.trans)
    via4 = db.Region(top.shapes(layout.layer(*kit.LAYERS["Via4"])))
    say(f"{via4.count()} Via4 in the top cell, {(via4 - metal5).count()} outside the array's Metal5")
    assert via4.count() == len(plan.via4_cuts()) and (via4 - metal5).is_empty()

    # Check the stage cell's layers
    stage = layout.cell("cts_pair")
    above = [name for name in ("Via3", "Metal4", "Via4") + UPPER_LAYERS
             if not stage.dbbox_per_layer(layout.layer(*kit.LAYERS[name])).empty()]
    say(f"cts_pair layers above Metal3: {above or 'none'}")
    assert above == []

    # Check the array's MIM against the clock generator's box
    mim = db.Region(array.begin_shapes_rec(layout.layer(*kit.LAYERS["MIM"]))).transformed(instance.trans)
    clock = next(item for item in top.each_inst() if item.cell.name == "clockgen").bbox()
    say(f"array MIM over the clock generator: {(mim & db.Region(clock)).area() * layout.dbu ** 2:.3f} um2")
    assert (mim & db.Region(clock)).is_empty()


def probe_nets(path):
    """Metal nets of the flattened block, and a function that names the net under a point."""
    import klayout.db as db

    layout, cell = guard_ring.read_cell(str(path), None)
    stack = guard_ring.STACK[2:]
    polygons = {name: guard_ring.flat_polygons(layout, cell, name) for name in stack}
    extractor, _ = guard_ring.connect_stack(layout, cell, polygons, stack)

    def net_at(metal, x, y):
        net = extractor.probe_net(polygons[metal], db.DPoint(x, y))
        return net.cluster_id if net is not None else None
    return net_at


def test_supplies_are_each_in_one_piece(built, plan):
    """VIN, VOUT and VSS join every subcell pin of theirs through metal alone."""
    net_at = probe_nets(built / "pump.gds")
    stage = plan.stage
    x, _, high = plan.spines["VOUT"]
    points = {
        "VIN": [("Metal3", plan.clock_part.point(0.5, plan.clock.buffer_vin_y)),
                ("Metal3", plan.stage_parts[0].point(stage.spans[("top", "IN")][0] + 0.5, stage.bus_y[("top", "IN")]))],
        "VOUT": [("Metal4", (x, high)),
                 ("Metal3", plan.stage_parts[2].point(stage.spans[("top", "OUT")][0] + 0.5,
                                                      stage.bus_y[("top", "OUT")]))],
        "VSS": [("Metal3", plan.clock_part.point(plan.clock.trunk_span[0] + 0.5, plan.clock.trunk_y))],
    }
    for part in plan.stage_parts:
        for net in ("VOUT", "VSS"):
            x1, y1, _, y2 = stage.rails[net]
            points[net].append(("Metal3", part.point(x1 + 0.5, (y1 + y2) / 2)))
    clusters = {}
    for net, places in points.items():
        found = {net_at(metal, x, y) for metal, (x, y) in places}
        say(f"{net}: {len(places)} pins on {len(found)} metal net(s)")
        assert None not in found and len(found) == 1
        clusters[net] = found.pop()
    assert len(set(clusters.values())) == 3


def test_claims_cover_every_tub_and_well(built):
    text, made = junctions.generate(str(built / "pump.gds"), "pump", pump.claims(), report=say)
    kinds = [(junction.model, junction.nodes) for junction in made]
    tubs = sorted(nodes for model, nodes in kinds if model == "isolbox")
    wells = sorted(nodes for model, nodes in kinds if model == "ddnwpsub")
    stage_tubs = [[f"{stage}.{bulk}", "VOUT", "VSS"] for stage, *_ in pump.STAGES for bulk in ("BN1", "BN2")]
    clock_tubs = [["XCLOCK.XDRIVER.T2", "VIN", "VSS"], ["XCLOCK.XBUFFERS.XBOOTSTRAP_A.T2", "VIN", "VSS"],
                  ["XCLOCK.XBUFFERS.XBOOTSTRAP_B.T2", "VIN", "VSS"]]
    assert tubs == sorted(stage_tubs + clock_tubs)
    stage_wells = [[f"{stage}.{bulk}", "VSS"] for stage, *_ in pump.STAGES for bulk in ("WP1", "WP2")]
    clock_wells = ([["XCLOCK.XDRIVER.T1", "VSS"], ["XCLOCK.XBUFFERS.XBOOTSTRAP_A.T1", "VSS"],
                    ["XCLOCK.XBUFFERS.XBOOTSTRAP_B.T1", "VSS"]] + [["VIN", "VSS"]] * 15)
    assert wells == sorted(stage_wells + clock_wells)


def test_guard_rings(built):
    gds = str(built / "pump.gds")
    result = subprocess.run([sys.executable, "-m", "irolatch.checks.guard_ring", gds, "--expect-tubs",
                             str(pump.TUBS)], cwd=ROOT, capture_output=True, text=True, timeout=TIMEOUT)
    say(result.stdout.strip().splitlines()[-1] if result.stdout.strip() else "no output")
    assert result.returncode == 0, result.stdout + result.stderr


def test_tub_rings_per_net(built):
    """Count the rings on each net from the tub-tie check's ring lines.

    The shared check takes one net, so this test reads the labels that it
    prints for every ring instead of its verdict."""
    gds = str(built / "pump.gds")
    result = subprocess.run([sys.executable, "-m", "irolatch.checks.tub_tie", gds, "--net", "VOUT"], cwd=ROOT,
                            capture_output=True, text=True, timeout=TIMEOUT)
    labels = re.findall(r"ring \d+: tap labels (\S+)", result.stdout)
    counts = {net: labels.count(net) for net in pump.TUB_NETS}
    say(f"{len(labels)} rings, on each net {counts}")
    assert len(labels) == pump.TUBS
    assert counts == pump.TUB_NETS

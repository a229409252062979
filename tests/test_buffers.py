"""Tests of the buffers block."""

import os
import subprocess
import sys

import klayout.db as db
import pytest

from irolatch import clock_study, junctions, kit, sizes, spice
from irolatch.blocks import buffers
from irolatch.primitives import bootstrap
from irolatch.primitives import stacked_inverter as si

import check_cases

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
CASES = os.path.join(HERE, "cases", "buffers")
TIMEOUT = 600
VIN = 0.4
PERIOD = 200e-9         # A, B and R1 in tests/cases/buffers/transient.cir
LEVEL_LIMIT = 0.020     # V, each settled level's distance from its rail

CELLB = "stacked_inverter_tied_n0p6_p3_l0p5"
CELL = "stacked_inverter_tied_n1_p4_l0p5"
CLKOUT_STAGE = "stacked_inverter_tied_n0p3_p0p6_l0p5"


def say(message):
    print(f"test_buffers: {message}", flush=True)


def netlist_body():
    lines = buffers.netlist().splitlines()
    assert lines[0] == ".subckt buffers A B R1 CLK CLKB CLKOUT VIN VSS"
    assert lines[-1] == ".ends buffers"
    return {line.split()[0]: line.split()[1:] for line in lines[1:-1]}


def test_sizes_give_the_named_subcells():
    say("checking that the pump's sizes are the ones the subcell names say")
    assert (sizes.CELL_INB_NMOS_W, sizes.CELL_INB_PMOS_W, sizes.LOGIC_LENGTH) == (0.6, 3.0, 0.5)
    assert (sizes.CELL_IN_NMOS_W, sizes.CELL_IN_PMOS_W) == (1.0, 4.0)
    assert sizes.RING_LENGTH == 0.5
    for params in (buffers.cellb_inverter(), buffers.cell_inverter(), buffers.clkout_inverter()):
        say(f"{buffers.inverter_name(params)}: {params}")
        assert si.MIN_WIDTH <= params.nmos_w <= si.MAX_WIDTH and si.MIN_WIDTH <= params.pmos_w <= si.MAX_WIDTH
        assert si.MIN_LENGTH <= params.length <= si.MAX_LENGTH
    assert buffers.inverter_name(buffers.cellb_inverter()) == CELLB
    assert buffers.inverter_name(buffers.cell_inverter()) == CELL
    assert buffers.inverter_name(buffers.clkout_inverter()) == CLKOUT_STAGE


def test_subcells_take_library_names_where_the_library_has_them():
    say("naming a stage at the ring's sizes as the library's cell")
    assert buffers.inverter_name(si.default_inverter("tied")) == "stacked_inverter_tied"
    assert buffers.inverter_name(si.StackedInverter(*si.SIZE_LIST["size2"], "tied")) == "stacked_inverter_tied_size2"
    say("checking that bootstrap_final is the library's cell at the FINAL sizes")
    assert bootstrap.library_cells()["bootstrap_final"].netlist() == bootstrap.netlist(buffers.final_bootstrap(),
                                                                                      "bootstrap_final")


def test_netlist_devices_and_connections():
    say("writing the netlist at the pump's sizes")
    body = netlist_body()
    final_n = ["sg13_lv_nmos", f"w={sizes.FINAL_NMOS_W:g}u", "l=0.13u", "ng=1"]
    final_p = ["sg13_lv_pmos", f"w={sizes.FINAL_PMOS_W:g}u", "l=0.13u", "ng=1"]
    expected = {
        # Chain a, A to CLK
        "XCELLB_A": ["A", "NA_B", "VIN", "VSS", CELLB],
        "XCELL_A": ["NA_B", "NA_IN", "VIN", "VSS", CELL],
        "XBOOTSTRAP_A": ["NA_IN", "NA_B", "GN_A", "GP_A", "VIN", "VSS", "bootstrap_final"],
        "XDRIVER_N_A": ["CLK", "GN_A", "VSS", "VSS"] + final_n,
        "XDRIVER_P_A": ["CLK", "GP_A", "VIN", "VIN"] + final_p,
        # Chain b, B to CLKB
        "XCELLB_B": ["B", "NB_B", "VIN", "VSS", CELLB],
        "XCELL_B": ["NB_B", "NB_IN", "VIN", "VSS", CELL],
        "XBOOTSTRAP_B": ["NB_IN", "NB_B", "GN_B", "GP_B", "VIN", "VSS", "bootstrap_final"],
        "XDRIVER_N_B": ["CLKB", "GN_B", "VSS", "VSS"] + final_n,
        "XDRIVER_P_B": ["CLKB", "GP_B", "VIN", "VIN"] + final_p,
        # CLKOUT buffer on the ring, not on CLK or CLKB
        "XCLKOUT1": ["R1", "CLKOUTB", "VIN", "VSS", CLKOUT_STAGE],
        "XCLKOUT2": ["CLKOUTB", "CLKOUT", "VIN", "VSS", CLKOUT_STAGE],
    }
    for name, words in expected.items():
        say(f"{name}: {' '.join(body.get(name, ['missing']))}")
        assert body.get(name) == words, name
    assert sorted(body) == sorted(expected)


def test_subcell_netlists_take_the_sizes():
    say("writing the netlists of the block's own stages")
    own = buffers.own_inverters()
    assert sorted(own) == sorted([CELLB, CELL, CLKOUT_STAGE])
    for name, (nmos_w, pmos_w, length) in ((CELLB, (0.6, 3.0, 0.5)), (CELL, (1.0, 4.0, 0.5)),
                                           (CLKOUT_STAGE, (0.3, 0.6, 0.5))):
        text = si.netlist(own[name], name)
        say(f"{name}: {text.splitlines()[1]}")
        assert text.splitlines()[0] == f".subckt {name} A Y VIN VSS"
        assert f"sg13_lv_nmos w={nmos_w:g}u l={length:g}u ng=1" in text
        assert f"sg13_lv_pmos w={pmos_w:g}u l={length:g}u ng=1" in text
        assert "VSS sg13_lv_nmos" in text and "VIN sg13_lv_pmos" in text


def test_netlists_carry_no_multiplier():
    say("looking for m= in every netlist of the block's library cells")
    for name, cell in buffers.library_cells().items():
        for line in cell.netlist().splitlines():
            assert not any(word.lower().startswith("m=") for word in line.split()), f"{name}: {line}"


def test_library_cells():
    cells = buffers.library_cells()
    say(f"library cells {sorted(cells)}")
    assert list(cells) == ["buffers", CELLB, CELL, CLKOUT_STAGE]
    assert [name for name, cell in cells.items() if cell.picture] == ["buffers"]
    block = cells["buffers"]
    assert block.ports == ("A", "B", "R1", "CLK", "CLKB", "CLKOUT", "VIN", "VSS")
    assert (block.tubs, block.ring_net) == (2, "VIN")
    for name in (CELLB, CELL, CLKOUT_STAGE):
        assert cells[name].ports == ("A", "Y", "VIN", "VSS")
        assert (cells[name].tubs, cells[name].ring_net) == (0, "")


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    """Draw the block and its own stages once."""
    return check_cases.draw(list(buffers.library_cells()), tmp_path_factory.mktemp("buffers_gds"), TIMEOUT)


read_top = check_cases.read_top


@pytest.mark.parametrize("name", list(buffers.library_cells()))
def test_layout_lies_on_the_grid(built, name):
    off, size, corner = check_cases.off_grid(built / f"{name}.gds")
    say(f"{name}: {size[0]:.3f} x {size[1]:.3f} um, {len(off)} points off the {kit.GRID} um grid")
    assert corner == (0, 0)
    assert off == []


def test_subcells_keep_their_library_names(built):
    layout, top = read_top(built / "buffers.gds")
    placed = {}
    for instance in top.each_inst():
        name = instance.cell.name
        placed[name] = placed.get(name, 0) + 1
    say(f"subcells placed in the top cell: {placed}")
    assert placed["bootstrap_final"] == 2
    assert placed[CELLB] == 2 and placed[CELL] == 2 and placed[CLKOUT_STAGE] == 2


def test_ports_are_labelled_on_metal(built):
    layout, top = read_top(built / "buffers.gds")
    found = {}
    for name, (number, datatype) in kit.LAYERS.items():
        if not name.endswith(".text"):
            continue
        for shape in top.shapes(layout.layer(number, datatype)).each():
            if shape.is_text():
                found.setdefault(shape.text.string, []).append(name)
    say(f"labels in the top cell: {found}")
    assert sorted(found) == sorted(buffers.PORTS)
    assert all(len(layers) == 1 for layers in found.values())


def test_chains_are_drawn_alike(built):
    """Compare chain b with chain a moved by the chain pitch, layer by layer, labels and pins aside."""
    layout, top = read_top(built / "buffers.gds")
    plan = buffers.Plan()
    pitch = kit.dbu(plan.pitch)
    height = top.bbox().height()
    first = db.Region(db.Box(0, 0, pitch, height))
    second = db.Region(db.Box(pitch, 0, 2 * pitch, height))
    differing = []
    for name, (number, datatype) in kit.LAYERS.items():
        if name.endswith((".pin", ".text")) or name == "TEXT":
            continue
        shapes = db.Region(top.begin_shapes_rec(layout.layer(number, datatype)))
        a = (shapes & first).moved(pitch, 0)
        b = shapes & second
        if not (a ^ b).is_empty():
            differing.append(name)
    say(f"layers where chain b differs from chain a: {differing or 'none'}")
    assert differing == []


def test_claims_cover_every_tub_and_well(built):
    text, made = junctions.generate(str(built / "buffers.gds"), "buffers", buffers.claims(), report=say)
    kinds = [(junction.model, junction.nodes) for junction in made]
    tubs = [nodes for model, nodes in kinds if model == "isolbox"]
    wells = [nodes for model, nodes in kinds if model == "ddnwpsub"]
    assert tubs == [["XBOOTSTRAP_A.T2", "VIN", "VSS"], ["XBOOTSTRAP_B.T2", "VIN", "VSS"]]
    assert sorted(wells) == sorted([["XBOOTSTRAP_A.T1", "VSS"], ["XBOOTSTRAP_B.T1", "VSS"]] + [["VIN", "VSS"]] * 10)


def test_claims_of_the_subcells(built):
    for name in (CELLB, CELL, CLKOUT_STAGE):
        cell = buffers.library_cells()[name]
        text, made = junctions.generate(str(built / f"{name}.gds"), name, cell.claims(), report=say)
        assert [(junction.model, junction.nodes) for junction in made] == [("ddnwpsub", ["VIN", "VSS"])]


def test_guard_ring_and_tub_tie(built):
    gds = str(built / "buffers.gds")
    for command in (["irolatch.checks.guard_ring", gds, "--expect-tubs", "2"],
                    ["irolatch.checks.tub_tie", gds, "--net", "VIN", "--expect-tubs", "2"]):
        result = subprocess.run([sys.executable, "-m"] + command, cwd=ROOT, capture_output=True, text=True,
                                timeout=TIMEOUT)
        say(result.stdout.strip().splitlines()[-1] if result.stdout.strip() else "no output")
        assert result.returncode == 0, result.stdout + result.stderr


def schematic():
    """The block's netlist with every subcell it places."""
    parts = [buffers.netlist()]
    for name, params in buffers.own_inverters().items():
        parts.append(si.netlist(params, name))
    parts.append(bootstrap.netlist(buffers.final_bootstrap(), buffers.BOOTSTRAP_CELL))
    return "".join(parts)


def half_periods(times, reference):
    """Half periods of the reference between its crossings of VIN / 2, each as (start, end, high)."""
    edges = sorted(clock_study.crossings(times, reference, VIN / 2)
                   + clock_study.crossings(times, reference, VIN / 2, rising=False))
    result = []
    for start, end in zip(edges, edges[1:]):
        high = clock_study.value_at(times, reference, (start + end) / 2) > VIN / 2
        result.append((start, end, high))
    return result


def second_half_distance(times, values, reference, inverted, start):
    """Largest distance of the wave from its rail in the second half of each half period of the reference."""
    worst = {"low": 0.0, "high": 0.0}
    count = 0
    for first, last, high in half_periods(times, reference):
        if first < start:
            continue
        count += 1
        points = [v for _, v in clock_study.window(times, values, first + 0.5 * (last - first), last)]
        if high != inverted:
            worst["high"] = max(worst["high"], VIN - min(points))
        else:
            worst["low"] = max(worst["low"], max(points))
    return worst, count


@pytest.fixture(scope="module")
def waves(tmp_path_factory):
    """Run the transient deck once on the block's schematic."""
    folder = tmp_path_factory.mktemp("buffers_transient")
    (folder / "buffers.spice").write_text(schematic())
    say(f"running ngspice on transient.cir in {folder}")
    output = spice.run(os.path.join(CASES, "transient.cir"), str(folder))
    spice.values(output, ["done"])
    return clock_study.read_waves(str(folder / "waves.txt"))


def test_transient_function(waves):
    """CLK and CLKB invert A and B and CLKOUT follows R1 at the end of every half period from the second period on.

    CLKOUT also settles within 20 mV of both rails in the second half of each
    half period of R1."""
    t = waves["time"]
    wrong = []
    for wave, reference, inverted in (("clk", "a", True), ("clkb", "b", True), ("clkout", "r1", False)):
        spans = [span for span in half_periods(t, waves[f"v({reference})"]) if span[0] >= PERIOD]
        for first, last, high in spans:
            moment = first + 0.9 * (last - first)
            if (clock_study.value_at(t, waves[f"v({wave})"], moment) > VIN / 2) != (high != inverted):
                wrong.append(f"{wave} at {moment * 1e9:.0f} ns")
        say(f"{wave}: {'inverts' if inverted else 'follows'} {reference} at 90% of {len(spans)} half periods,"
            f" {len(wrong)} misses so far")
    worst, count = second_half_distance(t, waves["v(clkout)"], waves["v(r1)"], False, PERIOD)
    say(f"clkout: {worst['low'] * 1e3:.2f} mV above VSS and {worst['high'] * 1e3:.2f} mV below VIN at worst"
        f" in the second half of {count} half periods of r1")
    assert wrong == []
    assert worst["low"] <= LEVEL_LIMIT and worst["high"] <= LEVEL_LIMIT


def test_transient_levels_in_second_half(waves):
    """CLK and CLKB lie within 20 mV of both rails in the second half of each half period of A and B."""
    t = waves["time"]
    missed = []
    for wave, reference in (("clk", "a"), ("clkb", "b")):
        values = waves[f"v({wave})"]
        worst, count = second_half_distance(t, values, waves[f"v({reference})"], True, PERIOD)
        say(f"{wave}: {worst['low'] * 1e3:.2f} mV above VSS and {worst['high'] * 1e3:.2f} mV below VIN at worst"
            f" in the second half of {count} half periods of {reference}")
        rise, fall = clock_study.edge_spans(t, values, 0.0, VIN, PERIOD, t[-1])
        say(f"{wave}: 10-90% rise {rise * 1e9:.1f} ns and fall {fall * 1e9:.1f} ns into the load")
        missed += [f"{wave} {worst[side] * 1e3:.1f} mV from the {side} rail" for side in ("low", "high")
                   if worst[side] > LEVEL_LIMIT]
    assert missed == [], "; ".join(missed)

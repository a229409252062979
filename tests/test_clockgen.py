"""Tests of the clock generator block."""

import os
import subprocess
import sys

import pytest

from irolatch import clock_study, junctions, kit, sizes, spice
from irolatch.blocks import buffers, clockgen, phase_generator, ring_oscillator
from irolatch.primitives import bootstrap
from irolatch.primitives import stacked_inverter as si

import check_cases

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
TIMEOUT = 900
VIN = 0.4
CORNER = "tt_27"

INPUT1 = "stacked_inverter_tied_n0p6_p2p2_l0p5"
INPUT2 = "stacked_inverter_tied_n1p2_p4p4_l0p5"

# Clock of the clock-path bench at tt_27, which the sizing predicts
CLOCK_HZ = sizes.PREDICTIONS["clock_mhz_tt_27"] * 1e6
PERIOD = 1 / CLOCK_HZ
FREQUENCY_FACTOR = 2.0

# Transient in periods of CLOCK_HZ: run, stop at STOP_ON, release at STOP_OFF, end at END
STOP_ON = 30
STOP_OFF = 50
END = 70
STEPS_PER_PERIOD = 200
FIRST_COUNTED = 10      # start-up left out of the frequency count
PARK_PERIODS = 5        # periods allowed to park after STOP rises, and to restart after it falls
RESTART_EDGES = 5       # rising CLK edges after the release that show the clock runs again


def say(message):
    print(f"test_clockgen: {message}", flush=True)


def netlist_body():
    lines = clockgen.netlist().splitlines()
    return lines[0].split(), {line.split()[0]: line.split()[1:] for line in lines[1:-1]}


# ---------------------------------------------------------------- netlist

def test_netlist_follows_the_clock_path():
    """Each call node for node, as build_ring and the driver in irolatch/clock_study.py wire the path."""
    header, body = netlist_body()
    say(f"header: {' '.join(header)}")
    assert header == [".subckt", "clockgen", "VIN", "STOP", "CLK", "CLKB", "CLKOUT", "VSS"]
    expected = {
        "XRING": ["STOP", "R1", "R3", "VIN", "VSS", "ring_oscillator"],
        "XINPUT1": ["R3", "DRIVE_INB", "VIN", "VSS", INPUT1],
        "XINPUT2": ["DRIVE_INB", "DRIVE_IN", "VIN", "VSS", INPUT2],
        "XDRIVER": ["DRIVE_IN", "DRIVE_INB", "GN", "GP", "VIN", "VSS", "bootstrap"],
        "XPHASE": ["GN", "GP", "A", "B", "VIN", "VSS", "phase_generator"],
        "XBUFFERS": ["A", "B", "R1", "CLK", "CLKB", "CLKOUT", "VIN", "VSS", "buffers"],
    }
    for name, words in body.items():
        say(f"{name}: {' '.join(words)}")
    assert body == expected
    say("comparing the netlist with instances()")
    assert {name: list(ports) + [cell] for name, cell, ports in clockgen.instances()} == expected


def test_calls_match_the_subcells_ports():
    ports = {"ring_oscillator": ring_oscillator.PORTS, INPUT1: si.PORTS["tied"], INPUT2: si.PORTS["tied"],
             "bootstrap": bootstrap.PORTS, "phase_generator": phase_generator.PORTS, "buffers": buffers.PORTS}
    for name, cell, nets in clockgen.instances():
        say(f"{name}: {len(nets)} nets onto {cell} {' '.join(ports[cell])}")
        assert len(nets) == len(ports[cell])


def test_driver_is_the_library_bootstrap():
    say("comparing the driver with the library's bootstrap cell and the study's driver")
    assert clockgen.driver_bootstrap() == clock_study.CHOSEN_DRIVE.driver_bootstrap()
    assert bootstrap.library_cells()["bootstrap"].netlist() == bootstrap.netlist(clockgen.driver_bootstrap(),
                                                                                "bootstrap")


def test_input_stages_take_the_sizes():
    for index, (name, nmos_w, pmos_w) in enumerate(((INPUT1, 0.6, 2.2), (INPUT2, 1.2, 4.4))):
        params = clockgen.input_stage(index)
        say(f"input stage {index}: {params}, named {clockgen.stage_name(params)}")
        assert clockgen.stage_name(params) == name
        assert (params.nmos_w, params.pmos_w, params.length, params.body) == (nmos_w, pmos_w,
                                                                              sizes.LOGIC_LENGTH, "tied")
        study, copies = clock_study.CHOSEN_DRIVE.input_stage(index, "tied")
        assert copies == 1 and (study.nmos_w, study.pmos_w, study.length) == (nmos_w, pmos_w, sizes.LOGIC_LENGTH)


def test_library_cells():
    cells = clockgen.library_cells()
    say(f"library cells {list(cells)}")
    assert list(cells) == ["clockgen", INPUT1, INPUT2]
    assert [name for name, cell in cells.items() if cell.picture] == ["clockgen"]
    block = cells["clockgen"]
    assert block.ports == ("VIN", "STOP", "CLK", "CLKB", "CLKOUT", "VSS")
    assert (block.tubs, block.ring_net) == (3, "VIN")
    for name in (INPUT1, INPUT2):
        text = cells[name].netlist()
        say(f"{name}: {text.splitlines()[1]}")
        assert cells[name].ports == ("A", "Y", "VIN", "VSS")
        assert (cells[name].tubs, cells[name].ring_net) == (0, "")
        assert text.splitlines()[0] == f".subckt {name} A Y VIN VSS"


def test_stage_netlists_take_the_sizes():
    for name, (nmos_w, pmos_w) in ((INPUT1, (0.6, 2.2)), (INPUT2, (1.2, 4.4))):
        text = clockgen.library_cells()[name].netlist()
        say(f"{name}: {' / '.join(text.splitlines()[1:3])}")
        assert f"sg13_lv_nmos w={nmos_w:g}u l=0.5u ng=1" in text
        assert f"sg13_lv_pmos w={pmos_w:g}u l=0.5u ng=1" in text
        assert not any(word.lower().startswith("m=") for word in text.split())


def test_phase_wires_are_alike():
    """A and B run the same length on the same layers, one to each side of the phase generator."""
    plan = clockgen.Plan()
    lengths = {net: plan.wire_length(net) for net in ("A", "B")}
    say(f"A wire {lengths['A']:.3f} um, B wire {lengths['B']:.3f} um")
    assert abs(lengths["A"] - lengths["B"]) <= 0.01
    (xa, _), target_a = plan.phase_wires["A"]
    (xb, _), target_b = plan.phase_wires["B"]
    assert target_a < xa < xb < target_b


# ---------------------------------------------------------------- layout

@pytest.fixture(scope="module")
def built(tmp_path_factory):
    """Draw the block and its own stages once."""
    return check_cases.draw(list(clockgen.library_cells()), tmp_path_factory.mktemp("clockgen_gds"), TIMEOUT)


read_top = check_cases.read_top


@pytest.mark.parametrize("name", list(clockgen.library_cells()))
def test_layout_lies_on_the_grid(built, name):
    off, size, corner = check_cases.off_grid(built / f"{name}.gds")
    say(f"{name}: {size[0]:.3f} x {size[1]:.3f} um, {len(off)} points off the {kit.GRID} um grid")
    assert corner == (0, 0)
    assert off == []


def test_subcells_keep_their_library_names(built):
    layout, top = read_top(built / "clockgen.gds")
    placed = sorted(instance.cell.name for instance in top.each_inst())
    say(f"subcells placed in the top cell: {placed}")
    assert placed == sorted(["ring_oscillator", INPUT1, INPUT2, "bootstrap", "phase_generator", "buffers"])


def test_ports_are_labelled_on_metal(built):
    layout, top = read_top(built / "clockgen.gds")
    found = {}
    for name, (number, datatype) in kit.LAYERS.items():
        if not name.endswith(".text"):
            continue
        for shape in top.shapes(layout.layer(number, datatype)).each():
            if shape.is_text():
                found.setdefault(shape.text.string, []).append(name)
    say(f"labels in the top cell: {found}")
    assert sorted(found) == sorted(clockgen.PORTS)
    assert all(len(layers) == 1 for layers in found.values())


def test_routing_stays_below_metal5(built):
    """The top cell draws nothing on Metal5, TopMetal1 or their vias, which the MIM array above needs."""
    layout, top = read_top(built / "clockgen.gds")
    used = []
    for name in ("Via4", "Metal5", "TopVia1", "TopMetal1", "MIM", "Vmim"):
        if name not in kit.LAYERS:
            continue
        index = layout.find_layer(*kit.LAYERS[name])
        if index is not None and not top.shapes(index).is_empty():
            used.append(name)
    say(f"top-cell layers above Metal4: {used or 'none'}")
    assert used == []


def test_claims_cover_every_tub_and_well(built):
    text, made = junctions.generate(str(built / "clockgen.gds"), "clockgen", clockgen.claims(), report=say)
    kinds = [(junction.model, junction.nodes) for junction in made]
    tubs = sorted(nodes for model, nodes in kinds if model == "isolbox")
    wells = sorted(nodes for model, nodes in kinds if model == "ddnwpsub")
    assert tubs == sorted([["XDRIVER.T2", "VIN", "VSS"], ["XBUFFERS.XBOOTSTRAP_A.T2", "VIN", "VSS"],
                           ["XBUFFERS.XBOOTSTRAP_B.T2", "VIN", "VSS"]])
    # Ring 1, input pair 2, driver 2, phase generator 1, buffers 12
    expected = ([["XDRIVER.T1", "VSS"], ["XBUFFERS.XBOOTSTRAP_A.T1", "VSS"], ["XBUFFERS.XBOOTSTRAP_B.T1", "VSS"]]
                + [["VIN", "VSS"]] * 15)
    assert wells == sorted(expected)


def test_claims_of_the_stages(built):
    for name in (INPUT1, INPUT2):
        cell = clockgen.library_cells()[name]
        text, made = junctions.generate(str(built / f"{name}.gds"), name, cell.claims(), report=say)
        assert [(junction.model, junction.nodes) for junction in made] == [("ddnwpsub", ["VIN", "VSS"])]


def test_guard_ring_and_tub_tie(built):
    gds = str(built / "clockgen.gds")
    for command in (["irolatch.checks.guard_ring", gds, "--expect-tubs", "3"],
                    ["irolatch.checks.tub_tie", gds, "--net", "VIN", "--expect-tubs", "3"]):
        result = subprocess.run([sys.executable, "-m"] + command, cwd=ROOT, capture_output=True, text=True,
                                timeout=TIMEOUT)
        say(result.stdout.strip().splitlines()[-1] if result.stdout.strip() else "no output")
        assert result.returncode == 0, result.stdout + result.stderr


# ---------------------------------------------------------------- transient

def subcircuits():
    """The block's netlist and every netlist below it, by cell name."""
    stage = ring_oscillator.ring_stage()
    nor = ring_oscillator.StopNor()
    texts = {
        "clockgen": clockgen.netlist(),
        "ring_oscillator": ring_oscillator.netlist(),
        ring_oscillator.STAGE_CELL: si.netlist(stage, ring_oscillator.STAGE_CELL),
        ring_oscillator.NOR_CELL: ring_oscillator.nor_netlist(nor),
        "bootstrap": bootstrap.netlist(clockgen.driver_bootstrap(), "bootstrap"),
        "phase_generator": phase_generator.netlist(),
        "buffers": buffers.netlist(),
        buffers.BOOTSTRAP_CELL: bootstrap.netlist(buffers.final_bootstrap(), buffers.BOOTSTRAP_CELL),
    }
    for name, params in list(clockgen.own_stages().items()) + list(buffers.own_inverters().items()):
        texts[name] = si.netlist(params, name)
    return texts


def transient_deck(gds):
    """The block on the pump of clock_study.pump_parts at tt_27, STOP pulsed high and low again."""
    deck = clock_study.Deck("Clock generator block on the pump, STOP pulse", CORNER)
    for name, text in subcircuits().items():
        deck.subcircuit(name, text)
    on, off, edge = STOP_ON * PERIOD, STOP_OFF * PERIOD, PERIOD / 100
    deck.lines += [
        "Vvss vss 0 0",
        f"Vstop stop 0 pwl(0 0 {on:.6g} 0 {on + edge:.6g} {VIN} {off:.6g} {VIN} {off + edge:.6g} 0)",
        "Xdut vin stop clk clkb clkout vss clockgen",
        f"Cclkout clkout vss {clock_study.CLKOUT_LOAD:g}f",
    ]
    clock_study.pump_parts(deck, CORNER, 0.0, "twothirds")

    # Attach the block's tub and well junctions, measured on its layout
    ports = {port: port.lower() for port in clockgen.PORTS}
    claims = junctions.bind(clockgen.claims(), "xdut", ports)
    text, _ = junctions.generate(str(gds), "clockgen", claims)
    deck.junctions += [line for line in text.splitlines() if line.strip() and not line.startswith("*")]

    # Start the ring's first four nodes at alternate rails and the capacitor tops at their precharge levels
    deck.initial.update({"xdut.r1": 0.0, "xdut.xring.r2": VIN, "xdut.r3": 0.0, "xdut.xring.r4": VIN})
    for cell in ("xdut.xdriver", "xdut.xbuffers.xbootstrap_a", "xdut.xbuffers.xbootstrap_b"):
        deck.initial.update({f"{cell}.t1": VIN, f"{cell}.t2": 0.0})
    step = PERIOD / STEPS_PER_PERIOD
    control = [f"tran {step:.4g} {END * PERIOD:.4g} 0 {step:.4g}", "set wr_singlescale", "set wr_vecnames",
               "option numdgt=7", "wrdata waves.txt v(clk) v(clkb) v(xdut.r1) v(stop) v(vout)",
               "echo \"done = 1\""]
    return deck.text(control)


@pytest.fixture(scope="module")
def waves(built, tmp_path_factory):
    """Run the transient once on the block's schematic."""
    folder = tmp_path_factory.mktemp("clockgen_transient")
    say(f"running ngspice for {END} periods of {PERIOD * 1e9:.1f} ns in {folder}")
    output = spice.run(transient_deck(built / "clockgen.gds"), str(folder))
    spice.values(output, ["done"])
    columns = clock_study.read_waves(str(folder / "waves.txt"))
    say(f"read {len(columns['time'])} points up to {columns['time'][-1] * 1e6:.2f} us")
    return columns


def rising(waves, wave, start, end):
    return [t for t in clock_study.crossings(waves["time"], waves[wave], VIN / 2) if start <= t <= end]


def test_ring_runs_with_stop_low(waves):
    edges = rising(waves, "v(clk)", FIRST_COUNTED * PERIOD, STOP_ON * PERIOD)
    assert len(edges) >= 5, f"only {len(edges)} rising CLK edges before STOP rises"
    frequency = (len(edges) - 1) / (edges[-1] - edges[0])
    say(f"CLK at {frequency / 1e6:.2f} MHz over {len(edges) - 1} periods, the clock-path bench"
        f" {CLOCK_HZ / 1e6:.2f} MHz")
    assert CLOCK_HZ / FREQUENCY_FACTOR <= frequency <= CLOCK_HZ * FREQUENCY_FACTOR


def test_clocks_are_complementary(waves):
    """At the middle of every half period of CLK while the ring runs, CLKB is in the other state."""
    t = waves["time"]
    edges = sorted(clock_study.crossings(t, waves["v(clk)"], VIN / 2)
                   + clock_study.crossings(t, waves["v(clk)"], VIN / 2, rising=False))
    edges = [edge for edge in edges if FIRST_COUNTED * PERIOD <= edge <= STOP_ON * PERIOD]
    wrong = []
    for first, last in zip(edges, edges[1:]):
        moment = (first + last) / 2
        clk = clock_study.value_at(t, waves["v(clk)"], moment)
        clkb = clock_study.value_at(t, waves["v(clkb)"], moment)
        if (clk > VIN / 2) == (clkb > VIN / 2):
            wrong.append(f"{moment * 1e9:.0f} ns")
    say(f"CLKB opposite CLK at the middle of {len(edges) - 1} half periods, {len(wrong)} misses")
    assert len(edges) > 10 and wrong == []


def test_clocks_park_while_stop_is_high(waves):
    """CLK settles low and CLKB high within PARK_PERIODS periods of STOP rising, and both hold until STOP falls."""
    t = waves["time"]
    parked = (STOP_ON + PARK_PERIODS) * PERIOD
    window = clock_study.window(t, waves["v(clk)"], parked, STOP_OFF * PERIOD)
    clk_high = max(v for _, v in window)
    clkb_low = min(v for _, v in clock_study.window(t, waves["v(clkb)"], parked, STOP_OFF * PERIOD))
    say(f"from {PARK_PERIODS} periods after STOP rises until it falls: CLK at most {clk_high * 1e3:.1f} mV,"
        f" CLKB at least {clkb_low * 1e3:.1f} mV")
    assert clk_high < VIN / 2 and clkb_low > VIN / 2


def test_clocks_run_again_after_stop_falls(waves):
    edges = rising(waves, "v(clk)", STOP_OFF * PERIOD, END * PERIOD)
    first = (edges[0] - STOP_OFF * PERIOD) / PERIOD if edges else float("inf")
    say(f"{len(edges)} rising CLK edges after STOP falls, the first {first:.2f} periods after it")
    assert first <= PARK_PERIODS and len(edges) >= RESTART_EDGES

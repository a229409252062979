"""Ideal-clock pump bench."""

import math
import os
import re

import pytest

from irolatch import sizes, corners, ideal_pump, junctions, klayout_run, spice, study_decks
from irolatch.primitives import cts_pair

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
FREQUENCY = 10e6


def instance_lines(text, prefix):
    return [line.split() for line in text.splitlines() if line.lower().startswith(prefix)]


def parameters(words):
    return " ".join(word for word in words if "=" in word)


# Deck text

def test_deck_chains_three_stages_with_swapped_clocks():
    print("writing the deck at the pump's sizes")
    text = ideal_pump.deck(ideal_pump.Bench("tt_27", FREQUENCY))
    stages = {words[0]: words[1:] for words in instance_lines(text, "xstage")}
    assert sorted(stages) == ["xstage1", "xstage2", "xstage3"]
    assert stages["xstage1"][:4] == ["vin", "out1", "p1", "q1"]
    assert stages["xstage2"][:4] == ["out1", "out2", "p2", "q2"]
    assert stages["xstage3"][:4] == ["out2", "vout", "p3", "q3"]
    assert all(words[-1] == "cts_pair" and words[-2] == "0" for words in stages.values())

    print("checking the bottom plate of each pumping capacitor")
    (caps,) = instance_lines(text, "xcaps")
    ports = re.search(r"^\.subckt pump_caps (.*)$", text, re.MULTILINE).group(1).split()
    plates = dict(zip(ports, caps[1:-1]))
    expected = {1: ("clk", "clkb"), 2: ("clkb", "clk"), 3: ("clk", "clkb")}
    for stage, (p_clock, q_clock) in expected.items():
        print(f"stage {stage}: P on {plates[f'P{stage}_BOTTOM']}, Q on {plates[f'Q{stage}_BOTTOM']}")
        assert plates[f"P{stage}"] == f"p{stage}" and plates[f"Q{stage}"] == f"q{stage}"
        assert (plates[f"P{stage}_BOTTOM"], plates[f"Q{stage}_BOTTOM"]) == (p_clock, q_clock)
    units = len([line for line in text.splitlines() if line.startswith("XP1_")])
    assert units == ideal_pump.pump_cap()[2]


def test_deck_clocks_are_exact_complements():
    print("reading the clock sources at duty 0.45")
    text = ideal_pump.deck(ideal_pump.Bench("ss_0", 1e6, swing=0.38, duty=0.45))
    clk = re.search(r"^Vclk clk 0 PULSE\((.*)\)$", text, re.MULTILINE).group(1).split()
    clkb = re.search(r"^Vclkb clkb 0 PULSE\((.*)\)$", text, re.MULTILINE).group(1).split()
    assert clk[:2] == ["0", "0.38"] and clkb[:2] == ["0.38", "0"]
    assert clk[2:] == clkb[2:]
    delay, rise, fall, width, period = (float(value) for value in clk[2:])
    assert rise == fall == pytest.approx(ideal_pump.EDGE * 1e-6)
    assert width + rise == pytest.approx(0.45e-6)
    assert period == pytest.approx(1e-6)


@pytest.mark.parametrize("ring", ["VOUT", "OUT"])
def test_deck_attaches_every_tub_and_well_on_the_ring_net(ring):
    print(f"writing the deck with tub rings on {ring}")
    text = ideal_pump.deck(ideal_pump.Bench("tt_27", FREQUENCY, ring=ring))
    lines = instance_lines(text, "xjunction")
    tubs = [words for words in lines if "isolbox" in words]
    wells = [words for words in lines if "ddnwpsub" in words]
    assert len(tubs) == 6 and len(wells) == 6
    for stage in (1, 2, 3):
        ring_net = "vout" if ring == "VOUT" or stage == 3 else f"out{stage}"
        for bulk in ("bn1", "bn2"):
            nodes = [words[1:4] for words in tubs if words[1] == f"xstage{stage}.{bulk}"]
            print(f"stage {stage} {bulk}: {nodes}")
            assert nodes == [[f"xstage{stage}.{bulk}", ring_net, "0"]]
        for well in ("wp1", "wp2"):
            nodes = [words[1:3] for words in wells if words[1] == f"xstage{stage}.{well}"]
            assert nodes == [[f"xstage{stage}.{well}", "0"]]
        stage_line = next(words for words in instance_lines(text, f"xstage{stage} "))
        assert stage_line[5] == ring_net


def test_junction_figures_match_the_drawn_pair(tmp_path):
    print("drawing cts_pair at the pump's sizes")
    result = klayout_run.run(os.path.join(ROOT, "irolatch", "build.py"), {"out": tmp_path, "cells": "cts_pair"},
                             cwd=ROOT, timeout=600, capture=True)
    assert result.returncode == 0, result.stdout + result.stderr
    gds = str(tmp_path / "cts_pair.gds")

    print("measuring its tubs and n-wells with irolatch.junctions")
    layout, cell = junctions.read(gds, "cts_pair")
    regions = junctions.measure(layout, cell)
    nmos, pmos = study_decks.pump_switches()
    tub_figures = study_decks.tub_figures(nmos)
    well_figures = study_decks.well_figures(pmos)
    assert sorted(region.kind for region in regions) == ["isolbox", "isolbox", "nwell", "nwell"]
    for region in regions:
        width, height = region.size
        figures = tub_figures if region.kind == "isolbox" else well_figures
        print(f"{region.describe()}: {region.area:.4f} um2, {region.perimeter:.3f} um")
        assert (width, height) == (pytest.approx(figures["l"], abs=1e-6), pytest.approx(figures["w"], abs=1e-6))
        assert region.area == pytest.approx(figures["ab"], abs=1e-6)
        assert region.perimeter == pytest.approx(figures["pb"], abs=1e-6)
        if region.kind == "isolbox":
            assert region.inner_area == pytest.approx(figures["aw"], abs=1e-6)
            assert region.inner_perimeter == pytest.approx(figures["pw"], abs=1e-6)

    print("comparing the include's parameters with the deck's")
    claims = junctions.bind(cts_pair.claims(), "xdut", {port: port.lower() for port in cts_pair.PORTS})
    text, _ = junctions.generate(gds, "cts_pair", claims)
    drawn = {parameters(words) for words in instance_lines(text, "xcts_pair")}
    deck = {parameters(words) for words in instance_lines(ideal_pump.deck(ideal_pump.Bench("tt_27", FREQUENCY)), "xjunction")}
    assert drawn == deck


def test_swept_switches_keep_fingers_and_auxiliary_in_range():
    print("making the sweep's switches")
    expected = {10: max(sizes.CTS_NMOS_NG, 1), 20: max(sizes.CTS_NMOS_NG, 2), 30: max(sizes.CTS_NMOS_NG, 3),
                40: max(sizes.CTS_NMOS_NG, 4)}
    for width, fingers in expected.items():
        nmos, pmos = ideal_pump.swept_switches(width)
        assert (nmos.ng, pmos.ng) == (fingers, fingers)
        assert nmos.aux_w == pmos.aux_w == pytest.approx(width / 10)
        assert (nmos.l, pmos.l) == (sizes.CTS_NMOS_L, sizes.CTS_PMOS_L)
    cut = ideal_pump.cut_switches(ideal_pump.swept_switches(30), 0.1)
    assert [(switch.w, switch.aux_w, switch.ng) for switch in cut] == [(3.0, 3.0, 3), (3.0, 3.0, 3)]


# Settings

@pytest.mark.parametrize("change", [
    {"corner": "nokit"}, {"frequency": "10e6"}, {"frequency": 0.0}, {"frequency": math.nan},
    {"swing": -0.1}, {"duty": 1.0}, {"load": -1e-9}, {"start": "half"}, {"start": None},
    {"periods": 0}, {"periods": 10.5}, {"ring": "VSS"}, {"cap": (15.8, 15.8)}, {"switches": (None, None)},
])
def test_bench_refuses_a_missing_or_garbled_setting(change):
    print(f"making a bench with {change}")
    settings = dict(corner="tt_27", frequency=FREQUENCY)
    settings.update(change)
    with pytest.raises((ValueError, KeyError)):
        ideal_pump.Bench(**settings)


def test_initial_levels_scale_to_the_asked_output():
    print("reading the initial levels")
    levels = ideal_pump.Bench("ss_0", 1e6, start="twothirds").initial()
    assert levels["vout"] == pytest.approx(1.6 * 2 / 3)
    assert (levels["p1"], levels["q1"]) == (pytest.approx(0.4 * 2 / 3), pytest.approx(0.8 * 2 / 3))
    assert (levels["p2"], levels["q2"]) == (pytest.approx(1.2 * 2 / 3), pytest.approx(0.8 * 2 / 3))
    assert ideal_pump.Bench("ss_0", 1e6, start=0.9).initial()["vout"] == pytest.approx(0.9)
    assert ideal_pump.Bench("ss_0", 1e6, start="zero").initial() == {}


# Figures on made-up waves

def synthetic(bench, vout, wells=None, periods=None):
    """Columns of a made-up run, 40 points per period, every tub at 0 V unless given."""
    periods = periods or bench.periods
    count = 40 * periods
    time = [bench.period * index / 40 for index in range(count + 1)]
    columns = {"time": time, "v(vout)": [vout(t) for t in time]}
    for name in ("v(vin)", "v(out1)", "v(out2)", "v(clk)", "v(clkb)"):
        columns[name] = [0.4] * len(time)
    for name in ("i(vvin)", "i(vclk)", "i(vclkb)"):
        columns[name] = [-1e-6] * len(time)
    for _, node in ideal_pump.tub_nodes().values():
        columns[f"v({node})"] = [0.0] * len(time)
    for node, wave in (wells or {}).items():
        columns[f"v({node})"] = [wave(t) for t in time]
    return columns


def test_figures_of_a_steady_wave():
    bench = ideal_pump.Bench("tt_27", FREQUENCY, periods=30)
    print("reading figures of a flat 1.5 V output")
    result = ideal_pump.figures(synthetic(bench, lambda t: 1.5), bench, final=1.5)
    assert result["vout_v"] == pytest.approx(1.5)
    assert result["drift_mv"] == pytest.approx(0.0, abs=1e-9)
    assert result["pin_uw"] == pytest.approx(0.4)
    assert result["clock_uw"] == pytest.approx(0.8)
    assert result["switched_pf"] == pytest.approx(0.8e-6 / (0.16 * FREQUENCY) * 1e12)
    assert result["settle_us"] == pytest.approx(0.0)
    assert result["aborted"] is False and result["started"] == 1


def test_driven_charge_counts_only_what_leaves_the_sources():
    bench = ideal_pump.Bench("tt_27", FREQUENCY, periods=30)
    print("reading the driven charge of clocks that deliver 2 uA half the time and take 2 uA back")
    columns = synthetic(bench, lambda t: 1.5)
    period = bench.period
    delivering = [-2e-6 if (t % period) < period / 2 else 2e-6 for t in columns["time"]]
    columns["i(vclk)"] = delivering
    columns["i(vclkb)"] = [-value for value in delivering]
    result = ideal_pump.figures(columns, bench)
    # Each of the two sources delivers 2 uA for half a period, over a 0.4 V swing
    expected = 2 * 2e-6 * (period / 2) / 0.4 * 1e12
    assert result["driven_pf"] == pytest.approx(expected, rel=0.05)
    assert result["clock_uw"] == pytest.approx(0.0, abs=1e-9)


@pytest.mark.parametrize("level, started", [(1.2001, 1), (1.1999, 0)])
def test_started_just_past_three_vin(level, started):
    bench = ideal_pump.Bench("tt_27", FREQUENCY, periods=20)
    print(f"output peaking at {level} V")
    result = ideal_pump.figures(synthetic(bench, lambda t: level * min(1.0, t / 1e-6)), bench)
    assert result["started"] == started


@pytest.mark.parametrize("level, settled", [(0.9001, True), (0.8999, False)])
def test_settle_just_past_ninety_percent(level, settled):
    bench = ideal_pump.Bench("tt_27", FREQUENCY, periods=20)
    print(f"output reaching {level} of its final value")
    result = ideal_pump.figures(synthetic(bench, lambda t: level * min(1.0, t / 1e-6)), bench, final=1.0)
    assert (result["settle_us"] is not None) == settled
    if settled:
        assert result["settle_us"] == pytest.approx(0.9 / level, rel=1e-3)


@pytest.mark.parametrize("slope, direction", [(1.0, "rising"), (-1.0, "falling")])
def test_ripple_and_drift_in_both_directions(slope, direction):
    bench = ideal_pump.Bench("tt_27", FREQUENCY, periods=30)
    print(f"a {direction} ramp of 1 mV per period")
    result = ideal_pump.figures(synthetic(bench, lambda t: 1.0 + slope * 1e-3 * t * FREQUENCY), bench)
    assert result["ripple_mv"] == pytest.approx(10.0, rel=1e-6)
    assert result["drift_mv"] == pytest.approx(slope * 10.0, rel=1e-6)


@pytest.mark.parametrize("first, second", [(0.10, 0.05), (0.05, 0.10)])
def test_worst_forward_picks_the_larger_in_both_orders(first, second):
    bench = ideal_pump.Bench("tt_27", FREQUENCY, periods=20)
    print(f"stage 1 N1 forward {first} V, stage 3 N2 forward {second} V")
    wells = {"xstage1.bn1": lambda t: 1.0 + first, "xstage3.bn2": lambda t: 1.0 + second}
    result = ideal_pump.figures(synthetic(bench, lambda t: 1.0, wells), bench)
    assert result["worst_forward_mv"] == pytest.approx(1000 * max(first, second))
    assert result["worst_tub"] == ("s1.n1" if first > second else "s3.n2")
    assert result["forward_mv"]["s1.n2"] == pytest.approx(-1000.0)


@pytest.mark.parametrize("ring, worst", [("VOUT", "s3.n2"), ("OUT", "s1.n1")])
def test_worst_forward_measures_against_the_ring_net(ring, worst):
    bench = ideal_pump.Bench("tt_27", FREQUENCY, periods=20, ring=ring)
    print(f"tub rings on {ring}")
    wells = {"xstage1.bn1": lambda t: 0.6, "xstage2.bn1": lambda t: 0.5, "xstage3.bn2": lambda t: 1.5}
    columns = synthetic(bench, lambda t: 1.6, wells)
    columns["v(out2)"] = [0.45] * len(columns["time"])
    result = ideal_pump.figures(columns, bench)
    assert result["worst_tub"] == worst


@pytest.mark.parametrize("named, pick", [({"a": 1.0, "b": 2.0}, "b"), ({"a": 2.0, "b": 1.0}, "a")])
def test_largest_in_both_orders(named, pick):
    print(f"picking from {named}")
    assert ideal_pump.largest(named) == (pick, named[pick])


def test_largest_of_nothing_raises():
    with pytest.raises(ValueError):
        ideal_pump.largest({})


@pytest.mark.parametrize("vout, drift, end, verdict", [
    (1.0001, -0.99, 1.0, True), (1.0001, -1.01, 1.0, None), (0.9999, 0.99, 0.9999, False),
    (0.9999, 1.01, 0.9999, None), (0.99, 2.0, 1.0001, True), (0.99, 2.0, 0.9999, None),
])
def test_holds_just_past_each_threshold(vout, drift, end, verdict):
    print(f"mean {vout} V, drift {drift} mV, end {end} V")
    assert ideal_pump.holds({"vout_v": vout, "drift_mv": drift, "vout_end_v": end, "aborted": False}, 1.0) is verdict


def test_holds_refuses_a_run_without_figures():
    with pytest.raises(ValueError):
        ideal_pump.holds({"vout_v": None, "drift_mv": 0.0, "vout_end_v": 1.0}, 1.0)


def test_figures_refuse_a_run_that_stopped_short_without_an_abort():
    bench = ideal_pump.Bench("tt_27", FREQUENCY, periods=30)
    print("a table of 20 periods for a run of 30")
    with pytest.raises(spice.SimulationError, match="before its 30 periods"):
        ideal_pump.figures(synthetic(bench, lambda t: 1.5, periods=20), bench)


def test_figures_refuse_a_missing_column():
    bench = ideal_pump.Bench("tt_27", FREQUENCY, periods=20)
    columns = synthetic(bench, lambda t: 1.5)
    del columns["i(vclkb)"]
    with pytest.raises(spice.SimulationError, match="no column i\\(vclkb\\)"):
        ideal_pump.figures(columns, bench)


# Reading ngspice's output

@pytest.mark.parametrize("content, message", [
    (None, "no table"),
    ("", "no header"),
    ("time v(vout)\n0 1.0\n1e-9 1.0 2.0\n", "3 values for 2 columns"),
    ("time v(vout)\n0 1.0\n1e-9 volts\n", "not a number"),
    ("time v(vout)\n0 1.0\n1e-9 nan\n", "not finite"),
    ("time v(vout)\n0 1.0\n", "fewer than two"),
    ("time v(vout)\n1e-9 1.0\n0 1.0\n", "time does not rise"),
    ("time v(vout)\n1e-9 1.0\n1e-9 1.0\n", "fewer than two"),
])
def test_read_table_refuses_a_missing_or_garbled_table(tmp_path, content, message):
    path = tmp_path / "waves.txt"
    if content is not None:
        path.write_text(content)
    print(f"reading {content!r}")
    with pytest.raises(spice.SimulationError, match=message):
        ideal_pump.read_table(str(path))


@pytest.mark.parametrize("output, time", [
    ("doAnalyses: TRAN:  Timestep too small; time = 1.48e-05, timestep = 1.25e-20: trouble with node", 1.48e-05),
    ("doAnalyses: TRAN:  Timestep too small; initial timepoint: trouble with x", 0.0),
    ("tran simulation interrupted\n", None),
])
def test_abort_time_reads_ngspice(output, time):
    print(f"reading {output!r}")
    assert ideal_pump.abort_time(output) == time


def test_abort_time_without_a_time_raises():
    with pytest.raises(spice.SimulationError):
        ideal_pump.abort_time("tran simulation(s) aborted\n")


# Runs

def test_tt_run_reaches_its_output(tmp_path):
    print("running tt_27 at 10 MHz, no load, 60 periods from two thirds")
    result = ideal_pump.simulate("tt_27", FREQUENCY, periods=60, folder=str(tmp_path))
    print(ideal_pump.format_result(result))
    assert 1.4 <= result["vout_v"] <= 1.6
    assert result["aborted"] is False
    assert result["worst_forward_mv"] < 0

    print("checking that every junction node reaches a device")
    output = spice.run(ideal_pump.deck(ideal_pump.Bench("tt_27", FREQUENCY, periods=1)).replace(
        "set num_threads=1", "set num_threads=1\nlisting expand"), str(tmp_path / "listing"))
    text = ideal_pump.deck(ideal_pump.Bench("tt_27", FREQUENCY))
    lines = instance_lines(text, "xjunction")
    nodes = [word for words in lines for word in words[1:] if "." in word and "=" not in word]
    own = [words[0] for words in lines]
    assert junctions.unattached(output, nodes, own) == []


def test_stopped_clocks_give_no_rise(tmp_path):
    print("running tt_27 with the clocks stopped at 0 V, 60 periods from two thirds")
    result = ideal_pump.simulate("tt_27", FREQUENCY, swing=0.0, periods=60, folder=str(tmp_path))
    print(ideal_pump.format_result(result))
    start = 2 / 3 * 4 * corners.VIN
    assert result["vout_max_v"] <= start + 1e-3
    assert result["drift_mv"] <= 0
    assert result["started"] == 0
    assert result["switched_pf"] is None


def test_collapsing_pump_returns_its_abort(tmp_path):
    print("running the pump with CTS widths cut to a tenth at ss_0, 100 nA, 0.8 MHz")
    switches = ideal_pump.cut_switches(ideal_pump.pump_switches(), 0.1)
    result = ideal_pump.simulate("ss_0", 0.8e6, load=100e-9, start=0.9, periods=100, switches=switches,
                                 folder=str(tmp_path))
    print(ideal_pump.format_result(result))
    if not result["aborted"]:
        pytest.fail("the collapsing pump finished; this test needs a run that ngspice aborts")
    assert result["aborted_us"] == pytest.approx(result["end_us"], rel=1e-3)
    assert result["periods"] < 100
    assert result["vout_v"] is not None and result["vout_v"] < 0.9


def test_simulate_raises_on_a_broken_run(tmp_path, monkeypatch):
    print("running a deck with an unknown model")
    monkeypatch.setattr(ideal_pump, "deck", lambda bench: "* broken\nm1 d g s b nokit_nmos w=1u l=1u\n.op\n.end\n")
    with pytest.raises(spice.SimulationError):
        ideal_pump.simulate("tt_27", FREQUENCY, periods=2, folder=str(tmp_path))


def test_read_table_keeps_the_later_of_two_points_at_one_time(tmp_path):
    path = tmp_path / "waves.txt"
    path.write_text("time v(vout)\n0 1.0\n1e-9 1.0\n1e-9 2.0\n2e-9 2.0\n")
    print("reading a table with a breakpoint written twice")
    columns = ideal_pump.read_table(str(path))
    assert columns["time"] == [0.0, 1e-9, 2e-9]
    assert columns["v(vout)"] == [1.0, 2.0, 2.0]

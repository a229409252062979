"""Tests of the clock comparison's reader, table and hand calculation."""

import json
import os
import re
import shutil
import sys

import pytest

from irolatch import clock_comparison as cc

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases", "clock_comparison")
DECK = os.path.join(ROOT, "benches", "clock_comparison.sp")


def say(message):
    print(f"test_clock_comparison: {message}", flush=True)


def case(name):
    return os.path.join(CASES, name)


def template(name, **fields):
    with open(case(name)) as handle:
        return handle.read().format(**fields)


def write(path, text):
    os.makedirs(os.path.dirname(path), exist_ok=True)
    with open(path, "w") as handle:
        handle.write(text)


def deck_run(folder, bench, run, log_text):
    """One deck run as signoff leaves it, its log written 3 s after its deck."""
    path = os.path.join(folder, "spec", bench, run)
    write(os.path.join(path, "run.sp"), "* deck\n")
    write(os.path.join(path, "run.log"), log_text)
    os.utime(os.path.join(path, "run.sp"), (1000.0, 1000.0))
    os.utime(os.path.join(path, "run.log"), (1003.0, 1003.0))


def bench_log(vout, efficiency, dead, load, clock_vin=0.9):
    lines = "".join(f"{name} = {efficiency + offset:g}\n" for name, offset in
                    (("efficiency_vin_pct", 300), ("efficiency_vin_clocks_pct", 0), ("efficiency_vin_drivers_pct", -5)))
    return template("bench_log.txt", fclk_mhz=5.89958, vout_v=vout, ripple_mv=3.3, pin_uw=0.0003, clock_uw=0.07,
                    clock_vin_uw=clock_vin, efficiencies=lines if load else "", swing_v=0.396596, dead_share=dead,
                    load_a=load)


def build_tree(root, rising_corner="ss_0"):
    """A whole comparison folder from the case templates.

    The bench's VOUT and efficiency fall with the dead time at every corner
    but rising_corner, where they rise, so the best dead time is 0 at some
    corners and the largest at another."""
    manifest = json.load(open(case("runs.json")))
    for corner in cc.CORNERS:
        folder = os.path.join(root, cc.own_folder(corner, "steady_clock"))
        write(os.path.join(folder, "spec", "values.csv"), template("steady_clock.csv", corner=corner))
        deck_run(folder, "steady", corner, "vout_v = 1.43\nperiods = 52\n")
        deck_run(folder, "clock", corner, template("clock_log.txt", cross_pct=4.2))
        manifest["runs"].append({"name": cc.own_folder(corner, "steady_clock"), "benches": ["steady", "clock"],
                                 "command": "signoff sim", "seconds": 50.0, "status": 0})
        folder = os.path.join(root, cc.own_folder(corner, "load"))
        write(os.path.join(folder, "spec", "values.csv"), template("load.csv", corner=corner))
        deck_run(folder, "load", f"{corner}_iload_0.0", "vout_v = 1.43\nperiods = 52\n")
        deck_run(folder, "load", f"{corner}_iload_1e-07", "vout_v = 1.41\nperiods = 57\n")
        manifest["runs"].append({"name": cc.own_folder(corner, "load"), "benches": ["load"],
                                 "command": "signoff sim", "seconds": 40.0, "status": 0})
        for index, dead in enumerate(cc.DEAD_SHARES):
            step = index if corner == rising_corner else -index
            for load in (0.0, cc.LOAD_A):
                name = cc.bench_folder(corner, dead, load)
                deck_run(os.path.join(root, name), cc.BENCH, f"{corner}_dead_{dead}",
                         bench_log(1.48 + 0.01 * step, 60 + 5 * step, dead, load))
                manifest["runs"].append({"name": name, "benches": [cc.BENCH], "command": "signoff sim",
                                         "seconds": 5.0, "status": 0})
    hand = os.path.join(root, cc.bench_folder(cc.HAND_CORNER, 0.0, 0.0), "netlists", "cap_array.spice")
    os.makedirs(os.path.dirname(hand), exist_ok=True)
    shutil.copy(case(os.path.join("hand", "cap_array.spice")), hand)
    write(os.path.join(root, cc.MANIFEST), json.dumps(manifest))
    return manifest


# ---------------------------------------------------------------- values.csv

def test_reads_good_values(tmp_path):
    say("own-clock rows of a steady and clock run and of a load run at tt_27")
    write(tmp_path / "steady.csv", template("steady_clock.csv", corner="tt_27"))
    write(tmp_path / "load.csv", template("load.csv", corner="tt_27"))
    steady = cc.read_values(str(tmp_path / "steady.csv"))
    load = cc.read_values(str(tmp_path / "load.csv"))
    assert cc.pick(steady, "steady", "clock_frequency", "tt_27", None) == pytest.approx(5.89958)
    assert cc.pick(load, "load", "load_output", "tt_27", 0.0) == pytest.approx(1.43185)
    assert cc.pick(load, "load", "load_output", "tt_27", 100e-9) == pytest.approx(1.41366)
    assert cc.pick(load, "load", "efficiency", "tt_27", 100e-9) == pytest.approx(6.78786)


def test_missing_row_fails():
    say("a steady and clock run without clock_swing")
    values = cc.read_values(case("missing_row.csv"))
    with pytest.raises(cc.ComparisonError, match="has no row clock_swing at tt_27"):
        cc.pick(values, "missing_row.csv", "clock_swing", "tt_27", None)


def test_missing_corner_fails():
    say("a load run that holds ss_0 where tt_27 is asked for")
    values = cc.read_values(case("other_corner.csv"))
    with pytest.raises(cc.ComparisonError, match="has no row load_output at tt_27 iload=1e-07"):
        cc.pick(values, "other_corner.csv", "load_output", "tt_27", 100e-9)


def test_missing_load_fails():
    say("a steady and clock run asked for a row at a load that it has not run")
    values = cc.read_values(case("missing_row.csv"))
    with pytest.raises(cc.ComparisonError, match="has no row noload_output at tt_27 iload=1e-07"):
        cc.pick(values, "missing_row.csv", "noload_output", "tt_27", 100e-9)


@pytest.mark.parametrize("name, message", [
    ("garbled_value.csv", r"1\.41x66.*no number"),
    ("not_finite.csv", "not finite"),
    ("schematic.csv", "ran on the schematic netlist"),
    ("bad_header.csv", "does not start with the header"),
    ("conflicting.csv", "holds load_output at tt_27 iload=1e-07 twice"),
])
def test_garbled_values_fail(name, message):
    say(f"{name} must fail with '{message}'")
    with pytest.raises(cc.ComparisonError, match=message):
        cc.read_values(case(name))


def test_missing_values_file_fails(tmp_path):
    say("a run folder without spec/values.csv")
    with pytest.raises(cc.ComparisonError, match="values.csv is missing"):
        cc.read_values(str(tmp_path / "spec" / "values.csv"))


@pytest.mark.parametrize("where", ["tt_27 iload", "tt_27 iload=abc", ""])
def test_garbled_place_fails(where):
    say(f"a values.csv place {where!r}")
    with pytest.raises(cc.ComparisonError):
        cc.pick({("load_output", where): (1.4, "V")}, "values.csv", "load_output", "tt_27", 0.0)


# ---------------------------------------------------------------- bench logs

def test_reads_bench_log(tmp_path):
    say("a loaded bench run at a dead time of 5%")
    deck_run(str(tmp_path), cc.BENCH, "tt_27_dead_0.05", bench_log(1.4682, 39.3, 0.05, 1e-7))
    figures = cc.bench_figures(str(tmp_path), "tt_27", 0.05, 1e-7, 5.89958e6, 0.396596)
    assert figures["vout_v"] == pytest.approx(1.4682)
    assert figures["efficiency_vin_clocks_pct"] == pytest.approx(39.3)
    assert figures["periods"] == 45


def test_unsettled_bench_run_fails(tmp_path):
    say("a bench run that prints no output figure after 300 periods")
    deck_run(str(tmp_path), cc.BENCH, "tt_27_dead_0", open(case("unsettled_log.txt")).read())
    with pytest.raises(cc.ComparisonError, match="prints no fclk_mhz, vout_v.*did not settle"):
        cc.bench_figures(str(tmp_path), "tt_27", 0.0, 1e-7, 5.89958e6, 0.396596)


def test_unsettled_loaded_figures_fail(tmp_path):
    say("a loaded run that printed the no-load figures alone")
    text = template("bench_log.txt", fclk_mhz=5.89958, vout_v=1.4861, ripple_mv=3.3, pin_uw=0.04, clock_uw=0.165,
                    clock_vin_uw=1.06, efficiencies="", swing_v=0.396596, dead_share=0, load_a=1e-07)
    deck_run(str(tmp_path), cc.BENCH, "tt_27_dead_0", text)
    with pytest.raises(cc.ComparisonError, match="prints no efficiency_vin_pct"):
        cc.bench_figures(str(tmp_path), "tt_27", 0.0, 1e-7, 5.89958e6, 0.396596)


def test_garbled_bench_log_fails(tmp_path):
    say("a bench log whose vout_v reads 1.48.61")
    deck_run(str(tmp_path), cc.BENCH, "tt_27_dead_0", open(case("garbled_log.txt")).read())
    with pytest.raises(cc.ComparisonError, match="vout_v is '1.48.61', no number"):
        cc.bench_figures(str(tmp_path), "tt_27", 0.0, 1e-7, 5.89958e6, 0.396596)


@pytest.mark.parametrize("asked, message", [
    ({"dead": 0.02}, "dead_share 0.05, not the 0.02"),
    ({"swing": 0.38}, "swing_v 0.396596, not the 0.38"),
    ({"clock_hz": 6.2e6}, "fclk_mhz 5.89958, not the 6.2"),
    ({"load": 0.0}, "load_a 1e-07, not the 0"),
])
def test_bench_run_at_another_point_fails(tmp_path, asked, message):
    say(f"a bench run read as {asked}")
    deck_run(str(tmp_path), cc.BENCH, "tt_27_dead_0.05", bench_log(1.4682, 39.3, 0.05, 1e-7))
    point = {"dead": 0.05, "load": 1e-7, "clock_hz": 5.89958e6, "swing": 0.396596}
    point.update(asked)
    with pytest.raises(cc.ComparisonError, match=re.escape(message)):
        cc.bench_figures(str(tmp_path), "tt_27", point["dead"], point["load"], point["clock_hz"], point["swing"])


@pytest.mark.parametrize("swing, passes", [(0.3969, True), (0.3970, False), (0.3963, True), (0.3961, False)])
def test_swing_tolerance_edges(tmp_path, swing, passes):
    say(f"a run at 0.396596 V read as {swing} V, {'inside' if passes else 'just past'} 0.1%")
    deck_run(str(tmp_path), cc.BENCH, "tt_27_dead_0.05", bench_log(1.4682, 39.3, 0.05, 1e-7))
    if passes:
        cc.bench_figures(str(tmp_path), "tt_27", 0.05, 1e-7, 5.89958e6, swing)
    else:
        with pytest.raises(cc.ComparisonError, match="not the"):
            cc.bench_figures(str(tmp_path), "tt_27", 0.05, 1e-7, 5.89958e6, swing)


def test_missing_bench_run_fails(tmp_path):
    say("a bench folder that signoff left without a run")
    os.makedirs(tmp_path / "spec" / cc.BENCH)
    with pytest.raises(cc.ComparisonError, match="holds no run"):
        cc.bench_figures(str(tmp_path), "tt_27", 0.0, 1e-7, 5.89958e6, 0.396596)
    with pytest.raises(cc.ComparisonError, match="is missing"):
        cc.bench_figures(str(tmp_path / "nothing"), "tt_27", 0.0, 1e-7, 5.89958e6, 0.396596)


# ---------------------------------------------------------------- picks and status

@pytest.mark.parametrize("values, best", [
    ({0.0: 1.48, 0.1: 1.45}, 0.0),
    ({0.0: 1.45, 0.1: 1.48}, 0.1),
    ({0.1: 1.48, 0.0: 1.45}, 0.1),
    ({0.1: 1.45, 0.0: 1.48}, 0.0),
    ({0.05: 1.47, 0.0: 1.47, 0.1: 1.40}, 0.0),
])
def test_greatest_in_either_order(values, best):
    say(f"greatest of {values}")
    assert cc.greatest(values) == best


def test_greatest_of_nothing_fails():
    with pytest.raises(cc.ComparisonError, match="no values"):
        cc.greatest({})


@pytest.mark.parametrize("status, output, missed", [
    (0, "row load_output, met: 1.4 V\nNot a sign-off. Extracted netlists; runs in x\n", []),
    (0, "row ripple, missed: 77 mV\nNot a sign-off. Extracted netlists; runs in x\n", ["ripple"]),
    (1, "row input_power_typical, missed: 5.6 uW\nNot a sign-off. Extracted netlists; runs in x\n",
     ["input_power_typical"]),
])
def test_finished_runs_pass(status, output, missed):
    say(f"status {status} with missed rows {missed}")
    assert cc.accepted_status(status, output) == missed


@pytest.mark.parametrize("status, output", [
    (1, "row load_output, met: 1.4 V\nNot a sign-off. Extracted netlists; runs in x\n"),
    (1, "row ripple, missed: 77 mV\nTraceback (most recent call last):\n"),
    (2, "SIGNOFF ERROR: configuration cannot be read\n"),
    (0, ""),
])
def test_unfinished_runs_fail(status, output):
    say(f"status {status} with output {output[-40:]!r}")
    with pytest.raises(cc.ComparisonError, match=f"status {status}"):
        cc.accepted_status(status, output)


# ---------------------------------------------------------------- hand calculation

def test_bottom_plates_of_a_small_array():
    say("the small array: 30 fF between the clocks, 12 fF more on CLK and 11 fF on CLKB")
    between, rest = cc.bottom_plates(case("plates.spice"))
    assert between == pytest.approx(30e-15)
    assert rest["CLK"] == pytest.approx(12e-15)
    assert rest["CLKB"] == pytest.approx(11e-15)


def test_bottom_plates_missing_fails(tmp_path):
    with pytest.raises(cc.ComparisonError, match="is missing"):
        cc.bottom_plates(str(tmp_path / "cap_array.spice"))
    write(tmp_path / "empty.spice", ".subckt cap_array P1 P1_BOTTOM\nX0 P1 P1_BOTTOM cap_cmim\n.ends\n")
    with pytest.raises(cc.ComparisonError, match="holds no capacitance on the bottom plates"):
        cc.bottom_plates(str(tmp_path / "empty.spice"))


def hand_case():
    names = cc.BENCH_FIGURES + cc.LOAD_FIGURES
    noload = cc.read_printed(case(os.path.join("hand", "noload_log.txt")), names)
    loaded = cc.read_printed(case(os.path.join("hand", "load_log.txt")), names)
    return noload, loaded, cc.hand_calculation(noload, loaded, case(os.path.join("hand", "cap_array.spice")))


def test_flying_capacitance_by_hand():
    say("4 units of 15.8 um by 15.8 um at 1.5 fF/um2 and 0.04 fF/um")
    assert cc.flying_capacitance() == pytest.approx(4 * (1.5e-15 * 15.8 * 15.8 + 40e-18 * 4 * 15.8))
    assert cc.flying_capacitance() == pytest.approx(1.508e-12, rel=1e-3)


def test_clock_charge_against_hand_calculation():
    noload, loaded, hand = hand_case()
    say(f"tt_27, dead time 0, no load: {hand['clock_vin_uw']:.3f} uW by hand, {noload['clock_vin_uw']:.3f} uW"
        f" simulated, {hand['naive_uw']:.2f} uW with the flying capacitance alone")
    # Hold within 25%, which a factor of 2 either way fails
    assert hand["clock_vin_uw"] == pytest.approx(noload["clock_vin_uw"], rel=0.25)
    assert hand["simulated_clock_vin_uw"] == noload["clock_vin_uw"]
    # The flying capacitance alone, as if the top plates held still, is far off
    assert hand["naive_uw"] > 4 * noload["clock_vin_uw"]


def test_load_power_against_hand_calculation():
    noload, loaded, hand = hand_case()
    say(f"tt_27, dead time 0: 100 nA adds {hand['load_uw']:.4f} uW by hand,"
        f" {hand['simulated_load_uw']:.4f} uW simulated")
    assert hand["load_uw"] == pytest.approx(loaded["clock_uw"] - noload["clock_uw"], rel=0.25)


def test_hand_calculation_refuses_a_dead_time():
    noload, loaded, _ = hand_case()
    with pytest.raises(cc.ComparisonError, match="dead time of 0 only"):
        cc.hand_calculation(dict(noload, dead_share=0.05), loaded, case(os.path.join("hand", "cap_array.spice")))


# ---------------------------------------------------------------- table and picture

@pytest.mark.parametrize("rising", ["ss_0", "ff_75"])
def test_table_from_a_whole_folder(tmp_path, rising):
    say(f"a whole folder whose bench figures rise with the dead time at {rising} and fall elsewhere")
    build_tree(str(tmp_path / "runs"), rising)
    result = cc.collect(str(tmp_path / "runs"))
    assert cc.main(["--from", str(tmp_path / "runs"), "--table", str(tmp_path / "table.rst"),
                    "--picture", str(tmp_path / "picture.png")]) == 0
    text = open(tmp_path / "table.rst").read()
    first = text.splitlines()[0]
    say(f"first line: {first}")
    assert first.startswith(f".. Generated by {cc.GENERATOR} from ")
    assert "on commit 0123abc." in first
    best = text.split("Best dead time")[1].split("Hand calculation")[0]
    for corner in cc.CORNERS:
        expected = "dead time 10%" if corner == rising else "dead time 0%"
        row = best.split(f"* - {corner}")[1].split("* -")[0]
        assert row.count(expected) == 3, row
    assert len(result["runs"]) == 3 * (4 + 8)
    assert os.path.getsize(tmp_path / "picture.png") > 10000


def test_table_names_uncommitted_changes(tmp_path):
    manifest = build_tree(str(tmp_path))
    manifest["uncommitted"] = ["?? irolatch/clock_comparison.py"]
    write(os.path.join(tmp_path, cc.MANIFEST), json.dumps(manifest))
    text = cc.table(cc.collect(str(tmp_path)), "runs")
    assert "on commit 0123abc with uncommitted changes." in text.splitlines()[0]


@pytest.mark.parametrize("damage, message", [
    (lambda root: shutil.rmtree(os.path.join(root, cc.bench_folder("ff_75", 0.05, cc.LOAD_A))), "is missing"),
    (lambda root: os.remove(os.path.join(root, cc.own_folder("ss_0", "load"), "spec", "values.csv")), "is missing"),
    (lambda root: os.remove(os.path.join(root, cc.MANIFEST)), "runs.json is missing"),
    (lambda root: write(os.path.join(root, cc.own_folder("ff_75", "steady_clock"), "spec", "clock", "ff_75",
                                     "run.log"), "periods = 64\n"), "prints no cross_pct"),
    (lambda root: write(os.path.join(root, cc.MANIFEST), "{"), "cannot be read"),
    (lambda root: write(os.path.join(root, cc.own_folder("tt_27", "steady_clock"), "spec", "values.csv"),
                        open(case("missing_row.csv")).read()), "has no row clock_swing at tt_27"),
])
def test_damaged_folder_fails(tmp_path, capsys, damage, message):
    build_tree(str(tmp_path))
    damage(str(tmp_path))
    say(f"a damaged folder must fail with '{message}'")
    with pytest.raises(cc.ComparisonError, match=message):
        cc.collect(str(tmp_path))
    assert cc.main(["--from", str(tmp_path), "--table", str(tmp_path / "t.rst"),
                    "--picture", str(tmp_path / "p.png")]) == 1
    assert "clock comparison: FAILED" in capsys.readouterr().err
    assert not os.path.exists(tmp_path / "t.rst")


# ---------------------------------------------------------------- deck and include

def deck_values(dead, fclk=5.9e6):
    """The bench clocks' PULSE lines of the deck, evaluated at one dead time."""
    text = open(DECK).read()
    params = {}
    for name, value in re.findall(r"^\.param (\w+)=\{?([^}\s]+)\}?\s*$", text, re.MULTILINE):
        params[name] = value
    values = {"fclk": fclk, "dead": dead}
    for name in ("swing", "edge", "clock_start", "period"):
        expression = params[name].replace("n", "e-9") if name in ("edge", "clock_start") else params[name]
        values[name] = eval(expression, {}, values)
    pulses = {}
    for source in ("Vclk", "Vclkb"):
        line = re.search(rf"^{source} \S+ 0 pulse\((.*)\)\s*$", text, re.MULTILINE).group(1)
        words = re.findall(r"\{[^}]*\}|\S+", line)
        pulses[source] = [eval(word.strip("{}"), {}, values) for word in words]
    return values, pulses


def half_crossings(pulse):
    """Times of the first rise and fall of a PULSE through half its swing."""
    low, high, delay, rise, fall, width, _ = pulse
    first = delay + rise / 2
    second = delay + rise + width + fall / 2
    return (first, second) if high > low else (second, first)


@pytest.mark.parametrize("dead", [0.0, 0.02, 0.05, 0.10])
def test_deck_clocks_hold_the_dead_time(dead):
    values, pulses = deck_values(dead)
    clk_rise, clk_fall = half_crossings(pulses["Vclk"])
    clkb_rise, clkb_fall = half_crossings(pulses["Vclkb"])
    period = values["period"]
    say(f"dead time {dead:.0%}: CLKB falls at {clkb_fall * 1e9:.2f} ns, CLK rises at {clk_rise * 1e9:.2f} ns,"
        f" CLK falls at {clk_fall * 1e9:.2f} ns, CLKB rises at {clkb_rise * 1e9:.2f} ns")
    assert pulses["Vclk"][6] == pytest.approx(period) and pulses["Vclkb"][6] == pytest.approx(period)
    assert clk_rise - clkb_fall == pytest.approx(dead * period)
    assert clkb_rise - clk_fall == pytest.approx(dead * period)
    assert clk_fall - clk_rise == pytest.approx(clkb_fall + period - clkb_rise)
    assert pulses["Vclk"][0] == 0 and pulses["Vclkb"][0] == pytest.approx(values["swing"])


def test_include_holds_the_stages_and_array_alone():
    sys.path.insert(0, os.path.join(ROOT, "benches"))
    import clock_comparison_include as include
    parts = include.parts()
    say(f"parts: {[(instance, cell) for instance, cell, _ in parts]}")
    assert [cell for _, cell, _ in parts] == ["cts_pair", "cts_pair", "cts_pair", "cap_array"]
    plates = parts[-1][2]
    assert plates["P1_BOTTOM"] == "clk" and plates["Q1_BOTTOM"] == "clkb" and plates["P2_BOTTOM"] == "clkb"
    assert parts[0][2]["IN"] == "vin" and parts[2][2]["OUT"] == "vout" and parts[0][2]["P"] == "xdut.P1"


def test_include_without_layouts_fails(tmp_path, capsys):
    sys.path.insert(0, os.path.join(ROOT, "benches"))
    import clock_comparison_include as include
    assert include.main(["--gds", str(tmp_path), "--out", str(tmp_path / "out")]) == 1
    error = capsys.readouterr().err
    say(f"printed: {error.strip()}")
    assert "cts_pair.gds is missing" in error
    assert not os.path.exists(tmp_path / "out" / "junctions.spice")


@pytest.mark.parametrize("times, seconds", [
    ([(0.0, 20.0), (0.0, 50.0)], [20.0, 30.0]),
    ([(0.0, 50.0), (0.0, 20.0)], [30.0, 20.0]),
    ([(0.0, 20.0), (30.0, 45.0)], [20.0, 15.0]),
    ([(0.0, 12.0)], [12.0]),
])
def test_sequential_seconds_in_either_order(times, seconds):
    say(f"deck and log times {times}")
    assert cc.sequential_seconds(times) == pytest.approx(seconds)


def test_log_older_than_deck_fails():
    with pytest.raises(cc.ComparisonError, match="older than its deck"):
        cc.sequential_seconds([(10.0, 5.0)])


def test_include_refuses_a_part_that_the_pump_does_not_place():
    sys.path.insert(0, os.path.join(ROOT, "benches"))
    import clock_include
    import pump_include
    say("asking the pump's parts for a cell that it does not place")
    with pytest.raises(clock_include.IncludeError, match="pump places no missing_cell"):
        pump_include.parts(("cts_pair", "missing_cell"))

"""Tests of the clock-path study."""

import os

import pytest

from irolatch import clock_study as study

CASES = os.path.join(os.path.dirname(os.path.abspath(__file__)), "cases", "clock_study")
VIN = study.VIN
LOW, HIGH = 0.3e6, 60e6


def say(message):
    print(f"test_clock_study: {message}", flush=True)


def case(name):
    return os.path.join(CASES, name)


def square():
    columns = study.read_waves(case("square.txt"))
    return columns["time"], columns["v(r3)"]


def steps(levels, period=1e-6):
    """A wave of one period for each (low, high) pair, high from its rise and then low, with 1 ns edges."""
    times, values = [0.0], [levels[0][0]]
    for index, (low, high) in enumerate(levels):
        start = index * period
        times += [start + 0.25 * period, start + 0.25 * period + 1e-9,
                  start + 0.75 * period, start + 0.75 * period + 1e-9]
        values += [values[-1], high, high, low]
    return times, values


# ---------------------------------------------------------------- measurements

def test_frequency_and_duty_of_the_square_wave():
    say("measuring the 1 MHz square wave of 40% duty in square.txt")
    times, values = square()
    frequency = study.frequency(times, values)
    duty = study.duty(times, values)
    say(f"frequency {frequency:.6g} Hz, duty {duty:.6f}")
    assert frequency == pytest.approx(1e6, rel=1e-9)
    assert duty == pytest.approx(0.4, rel=1e-9)


def test_edges_and_levels_of_the_square_wave():
    say("measuring the 20 ns edges and the levels of square.txt")
    times, values = square()
    low, high = study.levels(times, values, values)
    rise, fall = study.edges(times, values, low, high)
    say(f"low {low:g} V, high {high:g} V, rise {rise:.4g} s, fall {fall:.4g} s")
    assert (low, high) == (0.0, pytest.approx(VIN))
    assert rise == pytest.approx(16e-9, rel=1e-6)
    assert fall == pytest.approx(16e-9, rel=1e-6)


def test_too_few_crossings_raise():
    say("measuring seven_periods.txt, which has 7 rising crossings where 8 are needed")
    columns = study.read_waves(case("seven_periods.txt"))
    with pytest.raises(study.MeasurementError, match="7 rising crossings"):
        study.frequency(columns["time"], columns["v(r3)"])
    with pytest.raises(study.MeasurementError, match="rising crossings"):
        study.duty(columns["time"], columns["v(r3)"])


@pytest.mark.parametrize("name, words", [
    ("garbled.txt", "not a number"),
    ("short_row.txt", "2 values for 3 columns"),
    ("backwards.txt", "time does not rise"),
    ("missing.txt", "no waveform file"),
])
def test_garbled_input_raises(name, words):
    say(f"reading {name}")
    with pytest.raises(study.MeasurementError, match=words):
        study.read_waves(case(name))


def test_a_flat_wave_raises():
    say("measuring a wave that never crosses VIN / 2")
    with pytest.raises(study.MeasurementError, match="0 rising crossings"):
        study.frequency([0.0, 1e-6, 2e-6], [0.0, 0.1, 0.0])


def test_mismatched_columns_raise():
    say("measuring 3 times against 2 values")
    with pytest.raises(study.MeasurementError, match="3 times for 2 values"):
        study.crossings([0.0, 1.0, 2.0], [0.0, 1.0], 0.5)


@pytest.mark.parametrize("order", ["worst first", "worst last"])
def test_levels_keep_the_worst_period_in_either_order(order):
    pairs = [(0.0, VIN)] * 10
    pairs[3] = (0.003, 0.395)       # the worst low and high, in counted period 1
    pairs[6] = (0.001, 0.399)
    if order == "worst last":
        pairs[3], pairs[6] = pairs[6], pairs[3]
    times, values = steps(pairs)
    say(f"{order}: periods 4 and 7 carry the uneven levels")
    low, high = study.levels(times, values, values)
    assert low == pytest.approx(0.003)
    assert high == pytest.approx(0.395)


@pytest.mark.parametrize("order", ["slow first", "slow last"])
def test_edges_keep_the_slowest_edge_in_either_order(order):
    times, values = steps([(0.0, VIN)] * 10)
    slow, fast = (3, 6) if order == "slow first" else (6, 3)
    # Stretch one rising edge to 21 ns and another to 11 ns
    times[1 + 4 * slow + 1] += 20e-9
    times[1 + 4 * fast + 1] += 10e-9
    say(f"{order}: one rising edge of 21 ns and one of 11 ns among 1 ns edges")
    rise, fall = study.edges(times, values, 0.0, VIN)
    assert rise == pytest.approx(0.8 * 21e-9, rel=1e-6)
    assert fall == pytest.approx(0.8 * 1e-9, rel=1e-6)


def test_integral_and_switched_capacitance():
    say("integrating a constant 1 uA over 5 us of 1 MHz at 0.4 V")
    times, current = [0.0, 10e-6], [1e-6, 1e-6]
    charge = study.integral(times, current, 2e-6, 7e-6)
    assert charge == pytest.approx(5e-12)
    assert study.switched_capacitance(charge, 5) == pytest.approx(2.5e-12)
    with pytest.raises(study.MeasurementError, match="no whole period"):
        study.switched_capacitance(charge, 0)
    with pytest.raises(study.MeasurementError, match="cannot integrate"):
        study.integral(times, current, 2e-6, 11e-6)


def test_load_charge_is_half_the_magnitude_over_whole_periods():
    say("a capacitor current of +1 uA then -1 uA over each 1 us period")
    times, current = [], []
    for index in range(4):
        times += [index * 1e-6, index * 1e-6 + 0.499e-6, index * 1e-6 + 0.5e-6, index * 1e-6 + 0.999e-6]
        current += [1e-6, 1e-6, -1e-6, -1e-6]
    charge = study.load_charge(times, [current], 0.0, 3e-6)
    assert charge == pytest.approx(1.5e-12, rel=2e-3)


# ---------------------------------------------------------------- choice

def ring_rows(slow, fast):
    return {"ss_0": {"frequency": slow}, "tt_27": {"frequency": (slow * fast) ** 0.5}, "ff_75": {"frequency": fast}}


@pytest.mark.parametrize("slow, fast, fits, words", [
    (1.001 * 1.25 * LOW, 0.999 * HIGH / 1.25, True, ""),
    (0.999 * 1.25 * LOW, 0.999 * HIGH / 1.25, False, "ss_0 ring"),
    (1.001 * 1.25 * LOW, 1.001 * HIGH / 1.25, False, "ff_75 ring"),
])
def test_ring_window_thresholds(slow, fast, fits, words):
    say(f"ring at {slow / 1e6:.5f} MHz at ss_0 and {fast / 1e6:.4f} MHz at ff_75 in a {LOW / 1e6:g} to {HIGH / 1e6:g} MHz window")
    ok, reason = study.ring_fits(ring_rows(slow, fast), LOW, HIGH)
    assert ok is fits
    assert words in reason


@pytest.mark.parametrize("order", ["least first", "least last"])
def test_choose_keeps_the_least_in_either_order(order):
    small = ring_rows(1e6, 20e6)
    small["ff_75"]["switched"] = 50e-15
    large = ring_rows(1e6, 20e6)
    large["ff_75"]["switched"] = 80e-15
    barred = ring_rows(0.1e6, 20e6)
    barred["ff_75"]["switched"] = 10e-15
    items = [("small", small), ("large", large), ("barred", barred)]
    if order == "least last":
        items.reverse()
    say(f"{order}: 50 fF and 80 fF fit, 10 fF is below the window")
    best, reasons = study.choose(dict(items), lambda rows: study.ring_fits(rows, LOW, HIGH),
                                 key=lambda rows: rows["ff_75"]["switched"])
    assert best == "small"
    assert list(reasons) == ["barred"]
    assert study.binding(reasons) == "ss_0 low end"


def test_choose_names_the_binding_constraint_when_nothing_fits():
    say("three rings, two too fast at ff_75 and one too slow at ss_0")
    candidates = {"a": ring_rows(1e6, 70e6), "b": ring_rows(1e6, 90e6), "c": ring_rows(0.2e6, 20e6)}
    best, reasons = study.choose(candidates, lambda rows: study.ring_fits(rows, LOW, HIGH), key=lambda rows: 0)
    assert best is None
    assert study.binding(reasons) == "ff_75 high end"


# ---------------------------------------------------------------- run

def test_short_ring_run_lies_near_the_hand_estimate(tmp_path):
    ring = study.Ring()
    say(f"running the tied ring {ring.label()} at tt_27 with its loads")
    result = study.run_ring(ring, study.Drive(), "tied", "tt_27", str(tmp_path))
    ratio = result["frequency"] / result["hand"]
    say(f"ring {result['frequency'] / 1e6:.3f} MHz, hand estimate {result['hand'] / 1e6:.3f} MHz"
        f" with k = {study.HAND_K:g}, ratio {ratio:.3f}, {result['seconds']:.1f} s")
    assert 0.5 < ratio < 2.0
    assert 0.3 < result["duty"] < 0.7
    assert result["switched"] > 0


# ---------------------------------------------------------------- path into the pump

PERIOD = 1e-6


def square_level(phase, duty, edge, low, high):
    """A square wave at one phase of its period, rising from the period's start."""
    if phase < edge:
        return low + (high - low) * phase / edge
    if phase < duty * PERIOD:
        return high
    if phase < duty * PERIOD + edge:
        return high - (high - low) * (phase - duty * PERIOD) / edge
    return low


def clocks(periods=12, duty=0.5, edge=10e-9, low=0.0, high=VIN, shift=0.0, dip=0.0):
    """Columns of CLK and CLKB on a 1 ns grid, and flat VOUT and supply currents.

    CLK rises at the start of each period and CLKB falls shift later. dip
    pulls CLK down by that much for 4 ns just after each fall, an overshoot
    that the settled levels must not take."""
    times = [index * 1e-9 for index in range(int(round(periods * PERIOD / 1e-9)) + 1)]
    clk, clkb = [], []
    for t in times:
        phase = t % PERIOD
        value = square_level(phase, duty, edge, low, high)
        if dip and 0 <= phase - duty * PERIOD - edge < 4e-9:
            value = low - dip
        clk.append(value)
        clkb.append(low + high - square_level((t - shift) % PERIOD, duty, edge, low, high))
    columns = {"time": times, "v(clk)": clk, "v(clkb)": clkb, "v(vout)": [1.5] * len(times)}
    for name in study.PATH_SUPPLIES:
        columns[f"i(v{name})"] = [-1e-6 if name == "vfinal" else 0.0] * len(times)
    columns["i(vvin)"] = [0.0] * len(times)
    columns["i(vsense_clk)"] = [0.0] * len(times)
    columns["i(vsense_clkb)"] = [0.0] * len(times)
    return columns


def test_path_figures_of_ideal_clocks():
    say("measuring 12 periods of 1 MHz cross clocks, 50% duty, 10 ns edges, 1 uA from vfinal")
    result = study.path_figures(clocks())
    say(f"frequency {result['frequency']:.6g} Hz, duty {result['duty_clk']:.4f}/{result['duty_clkb']:.4f},"
        f" edge {result['edge_clk']:.4f}, skew {result['skew']:.4f}, power {result['power']:.4g} W")
    assert result["frequency"] == pytest.approx(1e6, rel=1e-9)
    assert result["duty_clk"] == pytest.approx(0.5, abs=1e-9)
    assert result["duty_clkb"] == pytest.approx(0.5, abs=1e-9)
    assert result["edge_clk"] == pytest.approx(0.008, rel=1e-6)
    assert result["skew"] == pytest.approx(0.0, abs=1e-12)
    assert (result["low_clk"], result["high_clk"]) == (0.0, pytest.approx(VIN))
    assert result["vout"] == pytest.approx(1.5) and result["drift"] == pytest.approx(0.0, abs=1e-12)
    assert result["power"] == pytest.approx(VIN * 1e-6, rel=1e-9)
    assert result["path_switched"] == pytest.approx(1e-6 * PERIOD / VIN, rel=1e-9)


def test_path_figures_see_skew_and_ignore_an_overshoot():
    say("CLKB 30 ns late, and CLK dipping 50 mV below 0 V for 5 ns after each fall")
    result = study.path_figures(clocks(shift=30e-9, dip=0.05))
    say(f"skew {result['skew']:.4f}, settled low {result['low_clk']:.4f} V, lowest {result['min_clk']:.4f} V")
    assert result["skew"] == pytest.approx(0.03, rel=1e-6)
    assert result["low_clk"] == pytest.approx(0.0, abs=1e-12)
    assert result["min_clk"] == pytest.approx(-0.05)


def test_path_figures_raise_without_enough_periods():
    say("measuring 9 periods where 11 rising crossings are needed")
    with pytest.raises(study.MeasurementError, match="rising crossings"):
        study.path_figures(clocks(periods=9))


def test_path_figures_raise_on_a_missing_column():
    columns = clocks()
    del columns["i(vsense_clkb)"]
    say("measuring a table without the CLKB sense current")
    with pytest.raises(KeyError):
        study.path_figures(columns)


def test_a_repeated_last_time_point_is_read_once(tmp_path):
    say("reading a table whose last time is written twice, as ngspice does at a breakpoint")
    path = tmp_path / "waves.txt"
    path.write_text("time v(r3)\n0 0\n1e-7 0.1\n2e-7 0.2\n2e-7 0.3\n")
    columns = study.read_waves(str(path))
    assert columns["time"] == [0.0, 1e-7, 2e-7]
    assert columns["v(r3)"] == [0.0, 0.1, 0.3]


def passing_row(corner="tt_27", load=0.0):
    return {"corner": corner, "load": load, "low_clk": 0.0, "high_clk": VIN, "low_clkb": 0.0, "high_clkb": VIN,
            "duty_clk": 0.5, "duty_clkb": 0.5, "edge_clk": 0.01, "edge_clkb": 0.01, "skew": 0.01,
            "vout": 1.5 if not load else 1.2, "drift": 0.0, "power": 1e-6, "total_switched": 1.0e-12}


LIMIT = study.LEVEL_LIMIT


@pytest.mark.parametrize("corner, load, changes, words", [
    ("tt_27", 0.0, {}, None),
    ("tt_27", 0.0, dict(low_clk=LIMIT - 1e-4), None),
    ("tt_27", 0.0, dict(low_clk=LIMIT + 1e-4), "low level"),
    ("tt_27", 0.0, dict(low_clk=LIMIT + 1e-4, high_clk=VIN + 0.005), "low level"),
    ("tt_27", 0.0, dict(low_clkb=-LIMIT - 1e-4), "low level"),
    ("tt_27", 0.0, dict(high_clkb=VIN - LIMIT + 1e-4), None),
    ("tt_27", 0.0, dict(high_clkb=VIN - LIMIT - 1e-4), "high level"),
    ("tt_27", 0.0, dict(low_clk=0.0101, high_clk=VIN - 0.0101), "swing"),
    ("tt_27", 0.0, dict(duty_clk=0.4501), None),
    ("tt_27", 0.0, dict(duty_clk=0.4499), "duty"),
    ("tt_27", 0.0, dict(duty_clkb=0.5501), "duty"),
    ("tt_27", 0.0, dict(edge_clkb=0.0499), None),
    ("tt_27", 0.0, dict(edge_clkb=0.0501), "edge"),
    ("tt_27", 0.0, dict(skew=0.0501), "skew"),
    ("tt_27", 0.0, dict(power=3.499e-6), None),
    ("tt_27", 0.0, dict(power=3.501e-6), "input power"),
    ("ff_75", 0.0, dict(power=9.99e-6), None),
    ("ff_75", 0.0, dict(power=10.01e-6), "input power"),
    ("ss_0", 0.0, dict(power=50e-6), None),
    ("ff_75", 0.0, dict(total_switched=1.1999e-12), None),
    ("ff_75", 0.0, dict(total_switched=1.2001e-12), "total switched capacitance"),
    ("tt_27", 0.0, dict(total_switched=1.5e-12), None),
    ("ff_75", 100e-9, dict(total_switched=1.5e-12), None),
    ("ff_75", 0.0, dict(vout=1.3001), None),
    ("ss_0", 0.0, dict(vout=1.2999), "VOUT"),
    ("ss_0", 100e-9, dict(vout=1.0001), None),
    ("ss_0", 100e-9, dict(vout=0.9999), "VOUT"),
    ("ss_0", 100e-9, dict(drift=-0.0011), "not steady"),
    ("ss_0", 100e-9, dict(drift=0.005), None),
    ("tt_27", 0.0, dict(drift=0.0011), "not steady"),
    ("tt_27", 0.0, dict(drift=0.0009), None),
])
def test_judge_thresholds(corner, load, changes, words):
    row = dict(passing_row(corner, load), **changes)
    misses = study.judge(row)
    say(f"{corner} {load * 1e9:g} nA with {changes}: {misses or 'pass'}")
    if words is None:
        assert misses == []
    else:
        assert misses and any(words in miss for miss in misses)


@pytest.mark.parametrize("value", [None, "1.2e-12", float("nan"), True])
def test_judge_raises_without_a_total_figure(value):
    row = passing_row("ff_75")
    if value is None:
        del row["total_switched"]
    else:
        row["total_switched"] = value
    say(f"judging ff_75 with a total switched capacitance of {value!r}")
    with pytest.raises(study.MeasurementError, match="total switched capacitance"):
        study.judge(row)


def test_total_switched_capacitance_counts_the_pump_input():
    say("1 uA from vfinal and 0.5 uA from the pump's vin at 1 MHz")
    columns = clocks()
    columns["i(vvin)"] = [-0.5e-6] * len(columns["time"])
    result = study.path_figures(columns)
    say(f"total {result['total_switched'] * 1e15:.1f} fF, Pin / (VIN^2 f)"
        f" {result['power'] / (VIN ** 2 * result['frequency']) * 1e15:.1f} fF")
    assert result["total_switched"] == pytest.approx(1.5e-6 * PERIOD / VIN, rel=1e-9)
    assert result["total_switched"] == pytest.approx(result["power"] / (VIN ** 2 * result["frequency"]), rel=1e-9)


@pytest.mark.parametrize("order", ["worst first", "worst last"])
def test_worst_keeps_the_greatest_and_least_in_either_order(order):
    rows = [{"corner": "ss_0", "path_switched": 300e-15}, {"corner": "ff_75", "path_switched": 500e-15},
            {"corner": "tt_27", "path_switched": 400e-15}]
    if order == "worst last":
        rows.reverse()
    say(f"{order}: 300, 500 and 400 fF")
    assert study.worst(rows, "path_switched")[0]["corner"] == "ff_75"
    assert study.worst(rows, "path_switched", greatest=False)[0]["corner"] == "ss_0"


@pytest.mark.parametrize("rows, words", [
    ([], "no rows"),
    ([{"path_switched": 1e-15}, {"corner": "ss_0"}], "no number"),
    ([{"path_switched": "1e-15"}], "no number"),
    ([{"path_switched": float("nan")}], "no number"),
])
def test_worst_of_garbled_rows_raises(rows, words):
    say(f"picking the worst of {rows}")
    with pytest.raises(study.MeasurementError, match=words):
        study.worst(rows, "path_switched")


@pytest.mark.parametrize("changes, words", [
    (dict(buffer_stages=1), "even"),
    (dict(delay_stages=2), "odd"),
    (dict(buffer_stages=2.0), "even"),
])
def test_drive_rejects_wrong_stage_counts(changes, words):
    say(f"a drive with {changes}")
    with pytest.raises(ValueError, match=words):
        study.Drive(**changes)


def test_drive_changes_apply_to_the_chosen_path():
    say("changing final_cap and split_cells of the chosen path")
    drive = study.drive_changes("final_cap=5,split_cells=True")
    assert drive.final_cap == 5.0 and drive.split_cells is True
    assert drive.driver_cap == study.CHOSEN_DRIVE.driver_cap
    assert study.drive_changes("") == study.CHOSEN_DRIVE


@pytest.mark.parametrize("text, words", [
    ("final_capacitor=5", "unknown drive size"),
    ("final_cap=big", "needs a float"),
    ("buffer_stages=1.5", "needs a int"),
    ("split_cells=yes", "needs a bool"),
    ("buffer_stages=1", "even"),
])
def test_garbled_drive_changes_raise(text, words):
    say(f"changing the chosen path by {text!r}")
    with pytest.raises(ValueError, match=words):
        study.drive_changes(text)


def test_path_deck_places_one_cell_per_phase_and_the_pump():
    say("writing the chosen path deck at tt_27")
    text = study.path_deck(study.CHOSEN_RING, study.CHOSEN_DRIVE, study.CHOSEN_BODY, "tt_27", 0.0, "twothirds",
                           1e-6, 1e-9)
    lines = text.splitlines()
    cells = [line for line in lines if line.startswith("Xbootstrap_")]
    say(f"{len(cells)} last-stage cells, {sum(line.startswith('xstage') for line in lines)} pump stages")
    assert len(cells) == 2
    assert any(line.startswith("Xdriver_na drive_clk boost_na vfinal vss") for line in lines)
    assert any(line.startswith("Xdriver_pa drive_clk boostb_pa vfinal vss") for line in lines)
    assert sum(line.startswith("xstage") for line in lines) == 3
    assert any(line.startswith("Iload vout 0 0") for line in lines)
    assert "Vsense_clk drive_clk clk 0" in lines and "Vsense_clkb drive_clkb clkb 0" in lines


@pytest.mark.parametrize("corner, load, start, words", [
    ("nokit", 0.0, "twothirds", "nokit"),
    ("tt_27", -1e-9, "twothirds", "below its range"),
    ("tt_27", 1.001e-3, "twothirds", "above its range"),
    ("tt_27", "100n", "twothirds", "finite number"),
    ("tt_27", 0.0, "half", "start must be one of"),
    ("tt_27", 0.0, 1.5 * 4 * VIN * 1.001, "above its range"),
    ("tt_27", 0.0, None, "finite number"),
])
def test_pump_parts_refuse_a_garbled_setting(corner, load, start, words):
    say(f"placing the pump at {corner} with load {load!r} and start {start!r}")
    deck = study.Deck("pump parts", "tt_27")
    with pytest.raises((ValueError, KeyError), match=words):
        study.pump_parts(deck, corner, load, start)


def test_pump_parts_take_the_bench_limits():
    say("placing the pump at the largest load and start that the bench takes")
    deck = study.Deck("pump parts", "ss_0")
    study.pump_parts(deck, "ss_0", 1e-3, 1.5 * 4 * VIN)
    say(f"{len(deck.lines)} lines, {len(deck.junctions)} junctions, {len(deck.initial)} start levels")
    assert "Iload vout 0 0.001" in deck.lines
    assert deck.initial["vout"] == pytest.approx(1.5 * 4 * VIN)
    assert list(deck.subcircuits) == ["tub", "cts_pair", "pump_caps"]


def test_pump_parts_leave_the_deck_alone_on_a_garbled_start():
    say("placing the pump with a start it cannot take")
    deck = study.Deck("pump parts", "tt_27")
    with pytest.raises(ValueError, match="start must be one of"):
        study.pump_parts(deck, "tt_27", 0.0, "half")
    assert (deck.subcircuits, deck.lines, deck.junctions, deck.initial) == ({}, [], [], {})

"""Tests of the sizing code."""

import math
import os
import tomllib

import pytest

from irolatch import sizes, sizing, study_decks

HERE = os.path.dirname(os.path.abspath(__file__))
CASES = os.path.join(HERE, "cases", "sizing")


def say(message):
    print(f"test_sizing: {message}", flush=True)


def stub_corner(n_current=600e-9, p_current=450e-9, slope=0.032, cap=1.35e-12, parasitic=60e-15):
    """A corner with made-up currents and capacitances, for the model's hand checks.

    The currents are the switches' saturated currents at the lowest swing. The
    parasitic splits as node_parasitic adds it: 2 x 2 x cgs of four devices
    across P and Q, and cgd + cgb + csb of the same four to nodes that hold still."""
    corner = sizing.Corner("ss_0")
    corner.unit_cap = cap / sizing.CAP_UNITS
    drives = sizing.drives()
    for kind, current in (("n", n_current), ("p", p_current)):
        for index, drive in enumerate(drives):
            corner.devices[f"{kind}cur{index}"] = {"ids": current * math.exp((drive - drives[1]) / slope)}
        corner.devices[f"{kind}leak"] = {"ids": 1e-12}
    share = (parasitic - sizing.WIRE) / 4
    for name in ("nsw", "naux", "psw", "paux"):
        for state in ("on", "off"):
            corner.devices[f"{name}_{state}"] = {"cgs": share / 5, "cgd": share / 5, "cgb": share / 5,
                                                 "csb": share / 5, "cdb": 3e-15, "cgg": share}
    corner.junctions = {"tub": 40e-15, "well": 20e-15}
    return corner


def test_limits_read_the_specification():
    say("reading the load, power and settling rows of the specification")
    rows = sizing.limits()
    assert rows["load_output"] == pytest.approx(1.00)
    assert rows["input_power_fast_hot"] == pytest.approx(15e-6)
    assert rows["input_power_typical"] == pytest.approx(5e-6)
    assert rows["settling"] == pytest.approx(300e-6)


@pytest.mark.parametrize("case", ["missing.toml", "garbled.toml", "no_unit.toml", "no_bound.toml"])
def test_limits_refuse_a_bad_specification(case):
    say(f"refusing the specification {case}")
    with pytest.raises(sizing.SizingError):
        sizing.limits(os.path.join(CASES, case))


def test_node_parasitic_adds_its_parts():
    say("adding the node parasitic from its parts")
    corner = stub_corner(parasitic=60e-15)
    # Per device, off state only: 4 x cgs + cgd + cgb + csb = 7 shares of a fifth
    share = (60e-15 - sizing.WIRE) / 4
    assert sizing.node_parasitic(corner) == pytest.approx(4 * 7 * share / 5 + sizing.WIRE)


def test_output_equation_against_a_hand_calculation():
    say("checking eq. (1) against a hand calculation")
    corner = stub_corner(cap=1.35e-12)
    cp = sizing.node_parasitic(corner)
    # 0.40 + 3 x 0.40 x C / (C + Cp) - 3 x 100 nA / (2 x 1 MHz x (C + Cp))
    hand = 0.40 + 3 * 0.40 * 1.35e-12 / (1.35e-12 + cp) - 3 * 100e-9 / (2 * 1e6 * (1.35e-12 + cp))
    assert sizing.output(corner, 1e6, 0.40) == pytest.approx(hand, rel=1e-9)
    assert sizing.output(corner, 1e6, 0.40, load=0.0) == pytest.approx(0.40 + 1.2 * 1.35e-12 / (1.35e-12 + cp))


def test_required_current_against_a_hand_calculation():
    say("checking the weak-inversion transfer requirement against a hand calculation")
    corner = stub_corner(cap=1.35e-12, slope=0.032)
    # x = 100 nA / (2 x 0.8 MHz x 1.35 pF) = 46.3 mV, u = exp(x / 32 mV)
    x = 100e-9 / (2 * 0.8e6 * 1.35e-12)
    u = math.exp(x / 0.032)
    hand = 1.35e-12 * 0.032 * (u - 1 / u) / (2 * 0.5 / 0.8e6)
    assert sizing.required_current(corner, 0.8e6, "p", duty=0.5) == pytest.approx(hand, rel=1e-6)
    say("at a fast clock the requirement falls to I_L / (2 duty)")
    assert sizing.required_current(corner, 1e9, "p", duty=0.45) == pytest.approx(100e-9 / 0.9, rel=1e-3)


@pytest.mark.parametrize("stronger", ["n", "p"])
def test_current_margin_takes_the_weaker_switch(stronger):
    say(f"taking the weaker switch when the {stronger} switch is the stronger")
    strong, weak = 400e-9, 100e-9
    corner = stub_corner(n_current=strong if stronger == "n" else weak, p_current=weak if stronger == "n" else strong)
    margin = sizing.current_margin(corner, 1e6, sizing.VIN * sizing.SWING_MIN)
    drive = sizing.coupled_swing(corner, sizing.VIN * sizing.SWING_MIN)
    weaker = "p" if stronger == "n" else "n"
    expected = corner.on_current(weaker, drive) / sizing.required_current(corner, 1e6, weaker)
    assert margin == pytest.approx(expected, rel=1e-9)


def test_lowest_frequency_sits_just_at_the_margin():
    say("finding the lowest clock of the load row and checking just past it")
    corner = stub_corner()
    low, binds = sizing.lowest_frequency(corner, 1.0)
    assert binds in ("switch current", "output equation")
    swing = sizing.VIN * sizing.SWING_MIN
    if binds == "switch current":
        assert sizing.current_margin(corner, low, swing) >= sizing.CURRENT_MARGIN
        assert sizing.current_margin(corner, low * 0.99, swing) < sizing.CURRENT_MARGIN
    else:
        assert sizing.output(corner, low, swing) >= 1.0
        assert sizing.output(corner, low * 0.99, swing) < 1.0


def test_lowest_frequency_reports_no_frequency():
    say("reporting no frequency when the switches can never carry the load")
    corner = stub_corner(n_current=1e-12, p_current=1e-12)
    low, binds = sizing.lowest_frequency(corner, 1.0)
    assert low == math.inf and "no frequency" in binds


def candidate(width, window):
    switch = sizing.switch("p", width)
    return sizing.Candidate(switch, switch, {}, 1e6, "switch current", window * 1e6, window)


@pytest.mark.parametrize("order", ["narrow first", "wide first"])
def test_pick_takes_the_narrowest_near_the_widest_window(order):
    say(f"picking among candidates listed {order}")
    tried = [candidate(20, 100.0), candidate(30, 153.0), candidate(40, 160.0), candidate(50, 158.0)]
    if order == "wide first":
        tried.reverse()
    chosen, _ = sizing.pick(tried, 50.0)
    assert chosen.pmos.w == 30          # 153 is within 95% of 160, 100 is not


def test_pick_verdict_just_past_the_spread():
    needed = 60.0 * sizing.FREQUENCY_MARGIN ** 2
    say(f"judging windows just either side of {needed:.4g}")
    assert sizing.pick([candidate(20, needed * 1.001)], 60.0)[1] == "met"
    assert sizing.pick([candidate(20, needed * 0.999)], 60.0)[1].startswith("not met")


def test_pick_refuses_nothing_to_pick():
    say("refusing an empty or hopeless candidate list")
    with pytest.raises(sizing.SizingError):
        sizing.pick([], 60.0)
    with pytest.raises(sizing.SizingError):
        sizing.pick([candidate(20, 0.0)], 60.0)


def test_alpha_against_a_hand_calculation():
    say("checking alpha of eq. (5) and the bulk step against a hand calculation")
    corner = stub_corner()
    corner.devices["nsw_off"].update(csb=2e-15, cgb=1e-15, cdb=3e-15)
    corner.devices["naux_off"].update(csb=0.5e-15, cgb=0.1e-15, cdb=0.2e-15)
    parts = sizing.alpha(corner, "n")
    assert parts["alpha"] == pytest.approx((2.5 + 40) / (1.1 + 3), rel=1e-9)
    step = sizing.bulk_step(parts, 0.4, -0.4)
    assert step == pytest.approx(0.4 * (2.5 - 1.1) / (2.5 + 1.1 + 3 + 40), rel=1e-9)


def test_settling_model_final_value_and_sense():
    say("settling model: final value near the no-load output, slower with weaker switches")
    corner = stub_corner()
    intact, final = sizing.settling(corner, 1e6)
    assert final == pytest.approx(sizing.output(corner, 1e6, sizing.VIN, load=0.0), abs=0.01)
    weak = stub_corner(n_current=60e-9, p_current=45e-9)
    tenth, _ = sizing.settling(weak, 1e6)
    assert tenth > intact > 0


def test_switch_fingers_and_auxiliary():
    say("drawing switches in fingers of at most 5 um with a tenth-width auxiliary device")
    for width, fingers, aux in ((10, 2, 1.0), (15, 3, 1.5), (30, 6, 3.0), (2.5, 1, 0.3), (80, 16, 5.0)):
        switch = sizing.switch("p", width, 0.26)
        assert (switch.ng, switch.aux_w, switch.l, switch.aux_l) == (fingers, aux, 0.26, 0.26), width
    with pytest.raises(sizing.SizingError):
        sizing.switch("n", 0.3)


def test_render_writes_a_generated_file(tmp_path):
    say("rendering a sizes file and reading it back")
    chosen = sizing.Candidate(sizing.switch("n", 15, 0.35), sizing.switch("p", 30, 0.26), {}, 0.6e6, "switch current",
                              100e6, 166)
    clock = sizing.Clock({"ss_0": 1e6, "tt_27": 10e6, "ff_75": 60e6}, {}, {})
    design = {"tub_ring": "OUT", "clock_sizes": [("RING_LENGTH", 0.13, "channel length, um")]}
    text = sizing.render(chosen, clock, design, (0.6e6, 100e6), {"vout_v_tt_27": 1.55},
                         (12e-12, 1.1704, 0.05, 0.02, 12.5e3))
    assert text.startswith('"""Pump sizes."""\n\n# Generated by `make sizes`')
    space = {}
    exec(compile(text, "sizes.py", "exec"), space)
    assert (space["CTS_NMOS_W"], space["CTS_NMOS_L"], space["CTS_PMOS_NG"], space["TUB_RING"]) == (15, 0.35, 6, "OUT")
    assert space["CLOCK_LOW_HZ"] == 0.6e6 and space["PREDICTIONS"]["vout_v_tt_27"] == 1.55
    assert (space["RESERVOIR_PF"], space["THRESHOLD_V"], space["PARKED_DROOP_MV_US"]) == (12.0, 1.17, 12.5)


def test_unknown_corner_fails():
    say("refusing a corner that the specification does not have")
    with pytest.raises(KeyError):
        sizing.measure("nokit_0", {"a": (sizing.switch("n", 1.0), sizing.switch("p", 10.0))}, "/nonexistent")


def test_slope_refuses_a_current_that_does_not_rise():
    say("refusing switch currents that fall with the gate drive")
    corner = stub_corner()
    corner.devices["pcur2"]["ids"] = corner.devices["pcur1"]["ids"] * 2
    with pytest.raises(sizing.SizingError):
        corner.slope("p")


def test_cut_keeps_fingers_and_auxiliary():
    say("cutting a switch to a tenth of its width only")
    part = sizing.switch("p", 10.0, 0.26)
    tenth = study_decks.cut(part, 0.1)
    assert (tenth.w, tenth.ng, tenth.aux_w, tenth.l, tenth.model) == (1.0, 2, 1.0, 0.26, "sg13_lv_pmos")


@pytest.mark.parametrize("factor, holds", [(1.001, True), (0.999, False)])
def test_margins_just_past_the_margin(factor, holds):
    say(f"placing the ring {factor} times the margin inside each end of the window")
    window = (1e6, 100e6)
    frequency = {"ss_0": 1e6 * sizing.FREQUENCY_MARGIN * factor, "ff_75": 100e6 / sizing.FREQUENCY_MARGIN / factor}
    above, below = sizing.margins(window, frequency)
    assert (above >= sizing.FREQUENCY_MARGIN) == holds
    assert (below >= sizing.FREQUENCY_MARGIN) == holds


def test_committed_window_holds_the_ring():
    window = (sizes.CLOCK_LOW_HZ, sizes.CLOCK_HIGH_HZ)
    above, below = sizing.margins(window, sizing.CLOCK.frequency)
    say(f"committed window {window[0] / 1e6:g} to {window[1] / 1e6:g} MHz, ring margins {above:.3g} and {below:.3g}")
    assert above >= sizing.FREQUENCY_MARGIN and below >= sizing.FREQUENCY_MARGIN


def test_clock_rows_take_the_sizing_bounds():
    say("reading the clockgen rows of signoff/pump.toml against irolatch/sizes.py")
    with open(os.path.join(sizing.ROOT, "signoff", "pump.toml"), "rb") as handle:
        rows = {row["name"]: row for row in tomllib.load(handle).get("spec", [])}
    expected = {
        "clock_frequency": (sizes.CLOCK_LOW_HZ / 1e6, sizes.CLOCK_HIGH_HZ / 1e6),
        "clock_swing": (100 * sizes.CLOCK_SWING_MIN / sizing.VIN, None),
        "clock_duty": (100 * sizes.CLOCK_DUTY_MIN, 100 * sizes.CLOCK_DUTY_MAX),
        "clock_duty_b": (100 * sizes.CLOCK_DUTY_MIN, 100 * sizes.CLOCK_DUTY_MAX),
        "clock_parked": (1, None),
    }
    for name, (low, high) in expected.items():
        row = rows[name]
        say(f"{name}: min {row.get('min')} max {row.get('max')}, sizes give {low} and {high}")
        assert row["cell"] == "clockgen"
        assert row.get("min") == pytest.approx(low)
        assert (row.get("max") is None) if high is None else row["max"] == pytest.approx(high)


def test_predicted_switched_capacitance_within_the_budget():
    from irolatch import clock_study

    predicted = sizes.PREDICTIONS["switched_pf_ff_75"] * 1e-12
    budget = clock_study.TOTAL_SWITCHED_MAX["ff_75"]
    say(f"predicted switched capacitance at ff_75 {predicted * 1e12:.3f} pF against the plan's {budget * 1e12:.2f} pF")
    assert predicted <= budget


class FakeCorner:
    """A corner with a fixed pumping capacitor, for the loop's sizing."""

    name = "ff_0"
    pump_cap = 1.5e-12


@pytest.fixture
def fixed_pump(monkeypatch):
    """A pump of 1.50 V open-circuit output and no node parasitic."""
    monkeypatch.setattr(sizing, "output", lambda corner, frequency, swing, load=0.0: 1.50)
    monkeypatch.setattr(sizing, "node_parasitic", lambda corner: 0.0)
    return FakeCorner()


def test_loop_droop_matches_a_hand_calculation():
    periods = sizing.RESTART_PERIODS + 1
    say(f"drooping 100 nA for {periods:g} periods of 1 us from 10 pF")
    assert sizing.loop_droop(1e6, 10e-12) == pytest.approx(100e-9 * periods * 1e-6 / 10e-12)


def test_droop_budget_matches_a_hand_calculation():
    periods = sizing.RESTART_PERIODS + 1
    say(f"letting VOUT fall from 1.165 V to the band's bottom in {periods:g} periods of 1 us")
    assert sizing.droop_budget(1.165, 1e6) == pytest.approx((1.165 - sizing.BAND_LOW) / (periods * 1e-6))


@pytest.mark.parametrize("threshold, frequency", [(sizing.BAND_LOW, 1e6), (sizing.BAND_HIGH, 1e6), (1.165, 0.0)])
def test_droop_budget_refuses_a_threshold_outside_the_band_or_no_clock(threshold, frequency):
    say(f"asking for a droop budget at {threshold} V and {frequency} Hz")
    with pytest.raises(sizing.SizingError, match="no droop budget"):
        sizing.droop_budget(threshold, frequency)


def test_loop_rise_matches_a_hand_calculation(fixed_pump):
    periods = sizing.BURST_EDGES + sizing.PARK_RISES
    say(f"pumping {periods} periods of 1 pF transfer into 10 pF from 0.30 V below the open-circuit output")
    expected = 0.30 * (1 - (10 / 11) ** periods)
    assert sizing.loop_rise(fixed_pump, 1.20, 10e-12) == pytest.approx(expected)


def test_regulation_takes_the_smallest_reservoir_within_the_budget(fixed_pump):
    reservoir, threshold, rise, droop = sizing.regulation(fixed_pump, 1.5e6)
    say(f"reservoir {reservoir * 1e12:g} pF, threshold {threshold:.4f} V, rise {rise * 1e3:.1f} mV, droop {droop * 1e3:.1f} mV")
    assert rise + droop <= sizing.LOOP_BUDGET
    assert threshold < 1.20
    # Check the peak and trough margins are equal
    assert (sizing.BAND_HIGH - threshold - rise) == pytest.approx(threshold - droop - sizing.BAND_LOW, abs=1e-4)
    # Check one picofarad less misses the budget
    smaller = reservoir - sizing.RESERVOIR_STEP + sizing.LOAD_CAP
    assert sizing.loop_rise(fixed_pump, threshold, smaller) + sizing.loop_droop(1.5e6, smaller) > sizing.LOOP_BUDGET


def test_regulation_fails_when_no_reservoir_holds_the_band(fixed_pump, monkeypatch):
    say("asking for a loop budget of 1 mV, which no reservoir up to 200 pF meets")
    monkeypatch.setattr(sizing, "LOOP_BUDGET", 0.001)
    with pytest.raises(sizing.SizingError, match="no reservoir"):
        sizing.regulation(fixed_pump, 1.5e6)

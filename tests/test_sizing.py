"""Tests of the sizing code."""

import math
import os

import pytest

from irolatch import sizing
from irolatch.primitives import switch as sw

HERE = os.path.dirname(os.path.abspath(__file__))
CASES = os.path.join(HERE, "cases", "sizing")


def say(message):
    print(f"test_sizing: {message}", flush=True)


def stub_corner(n_per_um=20e-9, p_per_um=15e-9, slope=0.032, cap=1.35e-12, parasitic=40e-15):
    """A corner with made-up currents and capacitances, for the model's hand checks."""
    corner = sizing.Corner("ss_0")
    corner.unit_cap = cap / sizing.CAP_UNITS
    low = sizing.VIN * sizing.SWING_MIN
    for kind, per_um in (("n", n_per_um), ("p", p_per_um)):
        corner.current[kind] = {
            sizing.VIN: per_um * math.exp((sizing.VIN - low) / slope),
            low: per_um,
            low - 0.02: per_um * math.exp(-0.02 / slope),
        }
        corner.leak[kind] = 1e-14
    # Spread the parasitic over the eight device entries that node_parasitic adds
    share = (parasitic - sizing.WIRE) / 8
    for name in ("nsw", "naux", "psw", "paux"):
        for state in ("on", "off"):
            corner.devices[f"{name}_{state}"] = {"cgg": share, "csb": share if state == "off" else 0.0,
                                                 "cgb": 1e-15, "cdb": 3e-15}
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
    corner = stub_corner(parasitic=40e-15)
    assert sizing.node_parasitic(corner) == pytest.approx(40e-15)


def test_output_equation_by_hand():
    say("checking eq. (1) against a hand calculation")
    corner = stub_corner(cap=1.35e-12, parasitic=40e-15)
    # 0.40 + 3 x 0.40 x 1.35 / 1.39 - 3 x 100 nA / (2 x 1 MHz x 1.39 pF)
    hand = 0.40 + 3 * 0.40 * 1.35 / 1.39 - 3 * 100e-9 / (2 * 1e6 * 1.39e-12)
    assert sizing.output(corner, 1e6, 0.40) == pytest.approx(hand, rel=1e-9)
    assert sizing.output(corner, 1e6, 0.40, load=0.0) == pytest.approx(0.40 + 1.2 * 1.35 / 1.39, rel=1e-9)


def test_required_current_by_hand():
    say("checking the weak-inversion transfer requirement by hand")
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
    strong, weak = 40e-9, 10e-9
    corner = stub_corner(n_per_um=strong if stronger == "n" else weak, p_per_um=weak if stronger == "n" else strong)
    margin = sizing.current_margin(corner, 1e6, 10, 10, sizing.VIN * sizing.SWING_MIN)
    drive = sizing.coupled_swing(corner, sizing.VIN * sizing.SWING_MIN)
    weaker = "p" if stronger == "n" else "n"
    expected = corner.on_current(weaker, 10, drive) / sizing.required_current(corner, 1e6, weaker)
    assert margin == pytest.approx(expected, rel=1e-9)


def test_lowest_frequency_sits_just_at_the_margin():
    say("finding the lowest clock of the load row and checking just past it")
    corner = stub_corner()
    low, binds = sizing.lowest_frequency(corner, 30, 30, 1.0)
    assert binds in ("switch current", "output equation")
    swing = sizing.VIN * sizing.SWING_MIN
    if binds == "switch current":
        assert sizing.current_margin(corner, low, 30, 30, swing) >= sizing.CURRENT_MARGIN
        assert sizing.current_margin(corner, low * 0.99, 30, 30, swing) < sizing.CURRENT_MARGIN
    else:
        assert sizing.output(corner, low, swing) >= 1.0
        assert sizing.output(corner, low * 0.99, swing) < 1.0


def test_lowest_frequency_reports_no_frequency():
    say("reporting no frequency when the switches can never carry the load")
    corner = stub_corner(n_per_um=1e-12, p_per_um=1e-12)
    low, binds = sizing.lowest_frequency(corner, 10, 10, 1.0)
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


def test_alpha_by_hand():
    say("checking alpha of eq. (5) and the bulk step by hand")
    corner = stub_corner()
    corner.devices["nsw_off"].update(csb=2e-15, cgb=1e-15, cdb=3e-15)
    corner.devices["naux_off"].update(csb=0.5e-15, cgb=0.1e-15)
    parts = sizing.alpha(corner, "n")
    assert parts["alpha"] == pytest.approx((2.5 + 40) / (1.1 + 3), rel=1e-9)
    step = sizing.bulk_step(parts, 0.4, -0.4)
    assert step == pytest.approx(0.4 * (2.5 - 1.1) / (2.5 + 1.1 + 3 + 40), rel=1e-9)


def test_settling_model_final_value_and_sense():
    say("settling model: final value near the no-load output, slower with weaker switches")
    corner = stub_corner()
    intact, final = sizing.settling(corner, 1e6, 30, 30)
    assert final == pytest.approx(sizing.output(corner, 1e6, sizing.VIN, load=0.0), abs=0.01)
    tenth, _ = sizing.settling(corner, 1e6, 3, 3)
    assert tenth > intact > 0


def test_switch_fingers_and_auxiliary():
    say("drawing switches in fingers of at most 5 um with a tenth-width auxiliary device")
    for width, fingers, aux in ((10, 2, 1.0), (15, 3, 1.5), (30, 6, 3.0), (2.5, 1, 0.3), (80, 16, 5.0)):
        switch = sizing.switch("p", width)
        assert (switch.ng, switch.aux_w) == (fingers, aux), width
    with pytest.raises(sizing.SizingError):
        sizing.switch("n", 0.3)


def test_render_writes_a_generated_file(tmp_path):
    say("rendering a sizes file and reading it back")
    chosen = sizing.Candidate(sizing.switch("n", 15), sizing.switch("p", 30), {}, 0.6e6, "switch current", 100e6, 166)
    clock = sizing.Clock({"ss_0": 1e6, "tt_27": 10e6, "ff_75": 60e6}, {}, {})
    design = {"tub_ring": "OUT", "clock_sizes": [("RING_LENGTH", 0.13, "channel length, um")]}
    text = sizing.render(chosen, clock, design, (0.6e6, 100e6), {"vout_v_tt_27": 1.55})
    assert text.startswith('"""Pump sizes."""\n\n# Generated by `make sizes`')
    space = {}
    exec(compile(text, "sizes.py", "exec"), space)
    assert (space["CTS_NMOS_W"], space["CTS_PMOS_NG"], space["TUB_RING"]) == (15, 6, "OUT")
    assert space["CLOCK_LOW_HZ"] == 0.6e6 and space["PREDICTIONS"]["vout_v_tt_27"] == 1.55


def test_unknown_corner_fails():
    say("refusing a corner that the specification does not have")
    with pytest.raises(KeyError):
        sizing.characterise("nokit_0", "/nonexistent")

"""Sizing predictions against one simulation each."""

import pytest

from irolatch import corners, ideal_pump, sizes, sizing
from irolatch.primitives import cts_pair

# A prediction within 40% of its simulation. A factor of 2 or a swapped sense falls outside.
TOLERANCE = 0.4
VIN = corners.VIN


def say(message):
    print(f"test_sizing_predictions: {message}", flush=True)


def close(predicted, simulated, what):
    say(f"{what}: predicted {predicted:.4g}, simulated {simulated:.4g}")
    assert simulated != 0, f"{what}: the simulation gave zero"
    assert abs(predicted / simulated - 1) <= TOLERANCE, f"{what}: predicted {predicted:.4g}, simulated {simulated:.4g}"


def predicted(key):
    if key not in sizes.PREDICTIONS:
        raise KeyError(f"irolatch/sizes.py predicts no {key}")
    return sizes.PREDICTIONS[key]


def switches():
    return cts_pair.default_switches()


def test_close_judges_just_past_the_tolerance():
    say("judging predictions just inside and just outside the tolerance")
    close(1.39, 1.0, "inside")
    for value in (1.41, 0.59):
        with pytest.raises(AssertionError):
            close(value, 1.0, "outside")
    with pytest.raises(AssertionError):
        close(1.0, 0.0, "zero")


@pytest.fixture(scope="module")
def slow_corner(tmp_path_factory):
    folder = tmp_path_factory.mktemp("slow")
    say("measuring the pump's switches at ss_0")
    return sizing.measure("ss_0", {"pump": switches()}, str(folder))["pump"]


@pytest.fixture(scope="module")
def stage_run(slow_corner, tmp_path_factory):
    say("running one latched stage at ss_0 at the window's lowest clock")
    nmos, pmos = switches()
    return sizing.stage_check(slow_corner, nmos, pmos, sizes.CLOCK_LOW_HZ, str(tmp_path_factory.mktemp("stage")))


@pytest.mark.parametrize("kind", ["n", "p"])
def test_bulk_step_of_a_single_stage(kind, stage_run):
    name = {"n": "NMOS body", "p": "PMOS n-well"}[kind]
    predicted_step, simulated_step = stage_run[f"{kind}_predicted"], stage_run[f"{kind}_simulated"]
    say(f"{name} step at turn-off: predicted {predicted_step * 1e3:.2f} mV, simulated {simulated_step * 1e3:.2f} mV")
    # The q-side and gate-side terms nearly cancel for the NMOS, so allow 10 mV as well,
    # a third of either term alone, which a factor of 2 in one of them would exceed
    assert abs(predicted_step - simulated_step) <= max(TOLERANCE * abs(simulated_step), 0.010), name


def test_body_follows_q_while_on(stage_run):
    say(f"NMOS body against Q at the end of its on phase: {stage_run['n_on_error'] * 1e3:.3f} mV")
    assert abs(stage_run["n_on_error"]) < 0.005


def test_swing_division_of_a_single_stage(slow_corner, stage_run):
    c = slow_corner.pump_cap
    parasitic = sizing.node_parasitic(slow_corner)
    simulated_loss = 1 - stage_run["p_edge_step"] / stage_run["clock_edge_step"]
    close(parasitic / (c + parasitic), simulated_loss, "share of the clock swing lost at a pump node")


def test_ring_frequency_slow_cold(tmp_path):
    from irolatch import clock_study

    say("running the chosen ring at ss_0 with the driver's input stage and CLKOUT buffer as load")
    result = clock_study.run_ring(clock_study.CHOSEN_RING, clock_study.CHOSEN_DRIVE, clock_study.CHOSEN_BODY,
                                  "ss_0", str(tmp_path))
    close(predicted("fclk_mhz_ss_0"), result["frequency"] / 1e6, "ring frequency at ss_0, MHz")


def test_pump_switched_capacitance(tmp_path):
    frequency = predicted("clock_mhz_tt_27") * 1e6
    say(f"running the ideal-clock pump at tt_27, {frequency / 1e6:.3g} MHz, no load")
    result = ideal_pump.simulate("tt_27", frequency, periods=60, folder=str(tmp_path))
    close(predicted("pump_switched_pf_tt_27"), result["driven_pf"], "pump switched capacitance, pF")


def test_pump_power_fast_hot(tmp_path):
    frequency = predicted("clock_mhz_ff_75") * 1e6
    say(f"running the ideal-clock pump at ff_75, {frequency / 1e6:.3g} MHz, no load")
    result = ideal_pump.simulate("ff_75", frequency, periods=80, folder=str(tmp_path))
    # Count the clocks as CMOS drivers on VIN would draw, VIN times the charge that leaves them
    drivers = result["driven_pf"] * 1e-12 * VIN * VIN * frequency * 1e6
    close(predicted("pump_pin_uw_ff_75"), result["pin_uw"] + drivers, "pump input power, uW")


def test_whole_pump_power_typical(tmp_path):
    from irolatch import clock_study

    say("running the clock path into the pump at tt_27, no load, for the whole pump's input power")
    result = clock_study.run_path("tt_27", 0.0, str(tmp_path))
    close(predicted("pin_uw_tt_27"), result["power"] * 1e6, "whole pump input power at tt_27, uW")


def test_noload_output(tmp_path):
    frequency = predicted("clock_mhz_tt_27") * 1e6
    say(f"running the ideal-clock pump at tt_27, {frequency / 1e6:.3g} MHz, no load, for its output")
    result = ideal_pump.simulate("tt_27", frequency, periods=60, folder=str(tmp_path))
    # Compare the gain over VIN, 5% apart, since the shortfall from 4 VIN is small
    gain = predicted("vout_v_tt_27") - VIN
    say(f"no-load output: predicted {predicted('vout_v_tt_27'):.4g} V, simulated {result['vout_v']:.4g} V")
    assert abs(gain / (result["vout_v"] - VIN) - 1) <= 0.05


def test_load_output_slow_cold(tmp_path):
    frequency = predicted("clock_mhz_ss_0") * 1e6
    say(f"running the ideal-clock pump at ss_0, {frequency / 1e6:.3g} MHz, 100 nA from 0.9 V")
    result = ideal_pump.simulate("ss_0", frequency, load=sizing.LOAD, start=0.9, periods=150, folder=str(tmp_path))
    ideal = predicted("noload_ideal_v_ss_0")
    close(ideal - predicted("load_vout_v_ss_0"), ideal - result["vout_v"], "output drop at 100 nA, V")


@pytest.mark.parametrize("duty", [sizing.DUTY_MIN, sizing.DUTY_MAX])
def test_worst_clock_holds_the_load_row(duty, tmp_path):
    frequency, swing = sizes.CLOCK_LOW_HZ, sizes.CLOCK_SWING_MIN
    say(f"running the worst clock at ss_0: {frequency / 1e6:.3g} MHz, {swing:.3g} V swing, duty {duty}")
    result = ideal_pump.simulate("ss_0", frequency, swing=swing, duty=duty, load=sizing.LOAD, start=0.9,
                                 periods=150, folder=str(tmp_path))
    say(f"worst clock: VOUT {result['vout_v']:.4g} V, drift {result['drift_mv']:.3g} mV over 10 periods")
    assert not result["aborted"]
    assert result["vout_v"] >= sizing.limits()["load_output"]
    assert result["drift_mv"] > -ideal_pump.STEADY_MV


@pytest.mark.parametrize("cut", [1, 10])
def test_settling_slow_cold(cut, tmp_path):
    frequency = predicted("clock_mhz_ss_0") * 1e6
    key = "settle_us_ss_0" if cut == 1 else "settle_tenth_us_ss_0"
    pair = ideal_pump.cut_switches(switches(), 1 / cut) if cut > 1 else switches()
    say(f"running the steady pump at ss_0, {frequency / 1e6:.3g} MHz, CTS widths cut by {cut}, for its final value")
    steady = ideal_pump.simulate("ss_0", frequency, periods=120, switches=pair, folder=str(tmp_path / "steady"))
    final = steady["vout_v"]
    say(f"running a start from zero to 90% of {final:.4g} V")
    result = ideal_pump.simulate("ss_0", frequency, start="zero", periods=int(400e-6 * frequency),
                                 switches=pair, final=final, stop_above=final * ideal_pump.SETTLE,
                                 folder=str(tmp_path / "start"))
    assert result["settle_us"] is not None, "the pump did not reach 90% of its final value"
    close(predicted(key), result["settle_us"], f"settling time with CTS cut by {cut}, us")

"""Tests of the start-up rule."""

import pytest

import test_pump_benches as benches
from irolatch import spice

CORNER = "tt_27"
START_LEVEL = 1.2       # 3 VIN at 0.40 V, V
START_PERIODS = 500     # the deck's bound on the 3 VIN crossing

LOAD = "Cload vout 0 1p"

# Take the fixture that checks for built layouts
built = benches.built

# Stop the run once started is decided. These cases judge that figure alone,
# and a slow pump's final value would hold the run to its 1000 periods.
STOP_AT_STARTED = ("    if start_decided = 1\n      if settle_decided = 1\n        break\n      end\n    end\n",
                   "    if start_decided = 1\n      break\n    end\n")


def say(message):
    print(f"test_startup_rule: {message}", flush=True)


def crossing(figures):
    """Clock periods from the start-up run's start to the 3 VIN crossing."""
    return figures["start_us"] * figures["fclk_mhz"]


@pytest.fixture(scope="module")
def quick_crossing(built, tmp_path_factory):
    """Crossing of the pump with its bench load of 1 pF at tt_27, in periods."""
    say("running the pump with 1 pF at tt_27 to find its crossing of 3 VIN")
    figures = benches.run("startup", CORNER, tmp_path_factory.mktemp("quick"), [STOP_AT_STARTED])
    assert figures["started"] == 1
    say(f"VOUT crossed 3 VIN after {crossing(figures):.1f} periods with 1 pF")
    return crossing(figures)


def test_stalled_pump_is_decided_early(built, tmp_path):
    say("loading VOUT with 800 kOhm at tt_27, so that the pump settles just under 3 VIN")
    figures = benches.run("startup", CORNER, tmp_path, [(LOAD, LOAD + "\nRload vout 0 800k")])
    assert figures["started"] == 0
    assert figures["final_v"] < START_LEVEL
    assert "start_us" not in figures
    assert figures["periods"] < START_PERIODS


def test_slow_pump_is_decided_started(quick_crossing, tmp_path):
    say("loading VOUT with 30 pF at tt_27, so that the pump reaches 3 VIN late but within 500 periods")
    figures = benches.run("startup", CORNER, tmp_path, [(LOAD, "Cload vout 0 30p"), STOP_AT_STARTED])
    assert figures["started"] == 1

    # Check the crossing is late
    slow = crossing(figures)
    say(f"VOUT crossed 3 VIN after {slow:.1f} periods with 30 pF, {quick_crossing:.1f} with 1 pF")
    assert 4 * quick_crossing < slow < START_PERIODS


def test_crossing_just_past_the_period_bound_is_not_started(quick_crossing, tmp_path):
    periods = int(quick_crossing) - 2
    say(f"lowering the period bound from 500 to {periods} at tt_27, just before the crossing with 1 pF")
    bound = ("  let start_periods = 500\n", f"  let start_periods = {periods}\n")
    figures = benches.run("startup", CORNER, tmp_path, [bound, STOP_AT_STARTED])
    assert figures["started"] == 0
    assert "start_us" not in figures


def test_crossing_just_inside_the_period_bound_is_started(quick_crossing, tmp_path):
    periods = int(quick_crossing) + 2
    say(f"lowering the period bound from 500 to {periods} at tt_27, just after the crossing with 1 pF")
    bound = ("  let start_periods = 500\n", f"  let start_periods = {periods}\n")
    figures = benches.run("startup", CORNER, tmp_path, [bound, STOP_AT_STARTED])
    assert figures["started"] == 1


def test_garbled_deck_fails(built, tmp_path):
    say("garbling the pump's call in the start-up deck, which ngspice must refuse")
    garbled = ("xdut vin vout stop clkout 0 pump", "xdut vin vout stop clkout 0 pump ((( )")
    with pytest.raises(spice.SimulationError):
        benches.run("startup", CORNER, tmp_path, [garbled])


def test_missing_deck_fails(built, tmp_path):
    say("running a start-up deck that does not exist")
    with pytest.raises(FileNotFoundError, match="startup_missing"):
        benches.run("startup_missing", CORNER, tmp_path)

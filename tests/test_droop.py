"""Tests of the parked-droop bench."""

import os
import sys

import pytest

from irolatch import sizes
from test_pump_benches import GDS, HERE, patched_cells, run

BENCHES = os.path.join(os.path.dirname(HERE), "benches")
BOTH_LOW = os.path.join(HERE, "faults", "clocks_parked_low.patch")
BOTH_LOW_LINE = "XPARK_HIGH B STOPB VIN VIN sg13_lv_pmos"
CORNER = "tt_27"
VIN = 0.40
LOAD = 100e-9

if BENCHES not in sys.path:
    sys.path.insert(0, BENCHES)
import regulation_include  # noqa: E402


def say(message):
    print(f"test_droop: {message}", flush=True)


def bench(folder, load=0.0, more=(), cells=None):
    """Run the droop bench at tt_27 on the schematic pump in one folder."""
    os.makedirs(folder, exist_ok=True)
    with open(os.path.join(folder, "regulation.spice"), "w") as handle:
        handle.write(regulation_include.include())
    changes = [(".include $ROOT/build/pump_bench/regulation.spice", ".include regulation.spice"),
               # Override the load after the deck's default, as signoff's at = {iload = ...} does
               (".param iload=0\n", f".param iload=0\n.param iload={load:g}\n"),
               *more]
    return run("droop", CORNER, str(folder), changes, cells=cells)


@pytest.fixture(scope="module")
def built():
    if not os.path.isdir(GDS):
        pytest.fail(f"{GDS} is missing; run make gds first")


@pytest.fixture(scope="module")
def intact(built, tmp_path_factory):
    say("parking the intact pump from the band top with no load")
    return bench(tmp_path_factory.mktemp("droop_intact"))


def test_parked_pump_holds_clk_low_and_clkb_high(intact):
    say(f"CLK up to {intact['clk_top_v']} V, CLKB down to {intact['clkb_bottom_v']} V, droop {intact['droop_mv_us']} mV/us")
    assert intact["parked"] == 1
    assert intact["clk_top_v"] < 0.1 * VIN and intact["clkb_bottom_v"] > 0.9 * VIN
    assert abs(intact["droop_mv_us"]) < sizes.PARKED_DROOP_MV_US


def test_both_clocks_low_droops_far_faster(intact, tmp_path):
    say("parking a copy whose clock generator holds CLK and CLKB both low (design review, L1)")
    cells = patched_cells(tmp_path, BOTH_LOW, BOTH_LOW_LINE)
    faulted = bench(tmp_path / "run", cells=cells)
    say(f"both low: CLKB down to {faulted['clkb_bottom_v']} V, droop {faulted['droop_mv_us']} mV/us"
        f" against {intact['droop_mv_us']} mV/us intact")
    assert faulted["parked"] == 0 and faulted["clkb_bottom_v"] < 0.1 * VIN
    assert faulted["droop_mv_us"] > 100 * max(abs(intact["droop_mv_us"]), 0.01)


def test_loaded_droop_matches_a_hand_calculation(intact, tmp_path):
    loaded = bench(tmp_path, LOAD)
    # The load drains the reservoir and the 1 pF load, and the pump's output
    # node adds its own capacitance, so the droop lies below I / C and above
    # I over C with 3 pF more. The leakage of the no-load run adds to it.
    total = sizes.RESERVOIR_PF * 1e-12 + 1e-12
    high = 1e-3 * LOAD / total + max(intact["droop_mv_us"], 0)
    low = 1e-3 * LOAD / (total + 3e-12)
    say(f"100 nA: droop {loaded['droop_mv_us']:.4f} mV/us, hand {low:.4f} to {high:.4f} mV/us")
    assert loaded["parked"] == 1
    assert low < loaded["droop_mv_us"] < high
    # Check the figure per period against the one per microsecond
    per_period = loaded["droop_mv_us"] / loaded["fclk_mhz"]
    assert loaded["droop_mv_period"] == pytest.approx(per_period, rel=1e-3)
    assert loaded["park_peak_v"] >= loaded["park_v"] - 0.01


def test_ring_that_never_runs_prints_no_droop(built, tmp_path):
    say("holding STOP high from the start, so the ring gives no period to count the window in")
    figures = bench(tmp_path, more=[("Vhold hold 0 pwl(0 1 1n 1 2n 0)", "Vhold hold 0 1")])
    assert "droop_mv_us" not in figures and "parked" not in figures
    assert figures["periods"] == 0


def test_rows_take_the_budget_of_the_sizes():
    import tomllib

    with open(os.path.join(os.path.dirname(HERE), "signoff", "pump.toml"), "rb") as handle:
        rows = {row["name"]: row for row in tomllib.load(handle)["spec"]}
    for name in ("parked_droop", "parked_droop_load"):
        say(f"row {name}: at most {rows[name]['max']} mV/us against {sizes.PARKED_DROOP_MV_US} in irolatch/sizes.py")
        assert rows[name]["max"] == sizes.PARKED_DROOP_MV_US

"""Tests of the cold-start bench."""

import os
import re
import sys

import pytest

from irolatch import sizes, spice
from test_pump_benches import FIGURE, HERE, run
from test_regulation import LIBRARY, built, printed  # noqa: F401

BENCHES = os.path.join(os.path.dirname(HERE), "benches")
CORNER = "tt_27"
BAND_LOW = 1.14
BAND_HIGH = 1.26

if BENCHES not in sys.path:
    sys.path.insert(0, BENCHES)
import regulation_include  # noqa: E402


def say(message):
    print(f"test_cold_start: {message}", flush=True)


def bench(folder, library=LIBRARY, more=()):
    """Run the cold-start bench at tt_27 on the schematic pump in one folder."""
    os.makedirs(folder, exist_ok=True)
    with open(os.path.join(folder, "regulation.spice"), "w") as handle:
        handle.write(regulation_include.include())
    changes = [(".include $ROOT/build/pump_bench/regulation.spice", ".include regulation.spice"),
               ("$ROOT/build/controller/burst_controller.so", str(library)),
               *more]
    return run("cold_start", CORNER, str(folder), changes)


# Write the waveform of the cold-start run
WAVES = [("    echo \"band_us = $&band_us\"\n",
          "    echo \"band_us = $&band_us\"\n    set wr_singlescale\n    set wr_vecnames\n"
          "    option numdgt=12\n    wrdata waves.txt v(vout)\n")]


@pytest.fixture(scope="module")
def cold(built, tmp_path_factory):
    folder = tmp_path_factory.mktemp("cold_start")
    say("stepping VIN from zero with the controller on VIN and the reservoir in place")
    return folder, bench(folder, more=WAVES)


def test_cold_start_enters_the_band_and_parks(cold):
    folder, figures = cold
    log = printed(folder)
    start = re.search(r"cold-start run from VIN at (\S+) V with VOUT at (\S+) V and OUT1 at (\S+) V", log)
    assert start, "the bench printed no start of its cold-start run"
    levels = [abs(float(level)) for level in start.groups()]
    say(f"start levels {levels}, band entry {figures.get('band_us')} us, peak {figures.get('peak_v')} V")
    assert max(levels) < 1e-3
    assert figures["started"] == 1
    assert 0 < figures["band_us"] < 1e3
    assert sizes.THRESHOLD_V < figures["peak_v"] < BAND_HIGH
    assert "reached" not in log


def test_entry_is_the_first_sample_in_the_band(cold):
    folder, figures = cold
    with open(folder / "waves.txt") as handle:
        handle.readline()
        rows = [[float(word) for word in line.split()] for line in handle if line.strip()]
    # Find the first sample in the band, against the entry printed in six digits
    first = next(t for t, v in rows if v >= BAND_LOW)
    say(f"first sample at or above {BAND_LOW} V at {1e6 * first:.4f} us, printed entry {figures['band_us']} us")
    assert 1e6 * first == pytest.approx(figures["band_us"], rel=2e-5)


def test_stop_held_high_never_starts(built, tmp_path):
    say("holding STOP at VIN through the cold-start run, as a controller that powers up parked would (second review, S1)")
    figures = bench(tmp_path, more=[("alter @vhold[pwl] = [ 0 0 1 0 ]", "alter @vhold[pwl] = [ 0 1 1 1 ]")])
    assert figures["started"] == 0
    assert "band_us" not in figures and "peak_v" not in figures
    assert "STOP rose before VOUT entered the band" in printed(tmp_path)


def test_missing_library_prints_no_figures(built, tmp_path):
    missing = tmp_path / "no_such_controller.so"
    say(f"running the bench with the controller library {missing}, which does not exist")
    with pytest.raises(spice.SimulationError, match="exited 1"):
        bench(tmp_path, library=missing)
    log = printed(tmp_path)
    assert "no controller library" in log
    assert not FIGURE.findall(log), f"figures printed: {FIGURE.findall(log)}"

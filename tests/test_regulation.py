"""Tests of the regulation bench."""

import os
import re
import shutil
import subprocess
import sys

import pytest

from irolatch import controller, sizes, spice
from test_pump_benches import FIGURE, inside, read_waves, run

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
BENCHES = os.path.join(ROOT, "benches")
GDS = os.path.join(ROOT, "build", "gds")
LIBRARY = os.path.join(ROOT, "build", "controller", "burst_controller.so")
NO_RESTART = os.path.join(HERE, "faults", "controller_no_restart.patch")
DECK = os.path.join(BENCHES, "regulation.sp")
CORNER = "tt_27"
VIN = 0.40
BAND_LOW = 1.14
LOAD = 100e-9

if BENCHES not in sys.path:
    sys.path.insert(0, BENCHES)
import regulation_include  # noqa: E402


def say(message):
    print(f"test_regulation: {message}", flush=True)


def deck_text():
    with open(DECK) as handle:
        return handle.read()


def changes(folder, load=0.0, library=LIBRARY, more=(), reservoir_pf=None):
    """Deck changes for a run in one folder: the loop include there, a controller library and the load."""
    with open(os.path.join(folder, "regulation.spice"), "w") as handle:
        handle.write(regulation_include.include(reservoir_pf))
    return [(".include $ROOT/build/pump_bench/regulation.spice", ".include regulation.spice"),
            ("$ROOT/build/controller/burst_controller.so", str(library)),
            # Override the load after the deck's default, as signoff's at = {iload = ...} does
            (".param iload=0\n", f".param iload=0\n.param iload={load:g}\n"),
            *more]


def bench(folder, load=0.0, library=LIBRARY, more=(), reservoir_pf=None, corner=CORNER):
    os.makedirs(folder, exist_ok=True)
    return run("regulation", corner, str(folder), changes(str(folder), load, library, more, reservoir_pf))


def printed(folder):
    with open(os.path.join(folder, "ngspice.log")) as handle:
        return handle.read()


@pytest.fixture(scope="module")
def built():
    if not os.path.isdir(GDS):
        pytest.fail(f"{GDS} is missing; run make gds first")
    if not os.path.isfile(LIBRARY):
        pytest.fail(f"{LIBRARY} is missing; run make controller first")


# Write the waveform and the pin_uw window of the loaded run
WAVES = [("    echo \"pin_uw = $&pin_uw\"\n",
          "    echo \"pin_uw = $&pin_uw\"\n"
          "    echo \"window_from = $&park_second\"\n"
          "    echo \"window_to = $&park_last\"\n"
          "    set wr_singlescale\n    set wr_vecnames\n    option numdgt=12\n"
          "    wrdata waves.txt v(vout) v(stop) i(vin) v(clkout)\n")]


@pytest.fixture(scope="module")
def no_load(built, tmp_path_factory):
    folder = tmp_path_factory.mktemp("regulation_no_load")
    say("running the regulation bench with no load")
    return bench(folder)


@pytest.fixture(scope="module")
def loaded(built, tmp_path_factory):
    folder = tmp_path_factory.mktemp("regulation_loaded")
    say("running the regulation bench at 100 nA with its waveform written")
    return folder, bench(folder, LOAD, more=WAVES)


@pytest.fixture(scope="module")
def no_restart_library(tmp_path_factory):
    """The controller with the no-restart fault, built from a patched copy of rtl/."""
    folder = tmp_path_factory.mktemp("controller_no_restart")
    shutil.copytree(os.path.join(ROOT, "rtl"), folder / "rtl")
    say(f"applying {os.path.relpath(NO_RESTART, ROOT)} to a copy of rtl/ in {folder}")
    result = subprocess.run(["patch", "-p1", "--force", "-d", str(folder), "-i", NO_RESTART],
                            capture_output=True, text=True, timeout=60)
    assert result.returncode == 0, result.stdout + result.stderr
    return controller.build(folder / "rtl" / "burst_controller.v", folder / "library")


def rising(time, values, level):
    """Times at which values cross a level upward, interpolated."""
    found = []
    for index in range(1, len(time)):
        if values[index - 1] < level <= values[index]:
            share = (level - values[index - 1]) / (values[index] - values[index - 1])
            found.append(time[index - 1] + share * (time[index] - time[index - 1]))
    return found


def charge(time, current, start, stop):
    """Integral of a current between two times, by trapezoids with the ends interpolated."""
    points = inside(time, current, start, stop)
    return sum((t1 - t0) * (i0 + i1) / 2 for (t0, i0), (t1, i1) in zip(points, points[1:]))


# Stand-in pump for the pick: VOUT from a PWL source, CLKOUT from a pulse that STOP parks
PERIOD = 150e-9


def stand_in_vout(peaks, troughs):
    """PWL points of VOUT: a rise from 1.07 V, then a burst and a park for each peak."""
    threshold = sizes.THRESHOLD_V
    points = [(0.0, 1.07)]
    moment = 1.9e-6
    points.append((moment, threshold))
    for index, peak in enumerate(peaks):
        points.append((moment + 0.6e-6, peak))
        moment += 4.6e-6
        points.append((moment, threshold))
        trough = troughs[index] if index < len(troughs) else min(troughs)
        points.append((moment + 0.2e-6, trough))
        moment += 0.4e-6
        points.append((moment, threshold))
    return points


def stand_in_changes(peaks, troughs):
    """Deck changes that put the stand-in in the pump's place."""
    pwl = " ".join(f"{time:.6g} {volts:.6g}" for time, volts in stand_in_vout(peaks, troughs))
    pump = ("Vstand_in vout 0 pwl(" + pwl + ")\n"
            f"Vring ring 0 pulse(0 1 0 1n 1n {PERIOD / 2 - 1e-9:.6g} {PERIOD:.6g})\n"
            "Bclkout clkout 0 V = V(vin) * V(ring) * (V(stop) < V(vin) / 2)")
    text = deck_text()
    found = [(line, "* initial condition of the pump left out") for line in text.splitlines() if line.startswith(".ic ")]
    assert found, "the deck has no .ic lines"
    return found + [("xdut vin vout stop clkout 0 pump", pump),
                    (".include $ROOT/build/pump_bench/junctions.spice", "* junctions of the pump left out")]


def test_include_holds_the_sizes():
    text = regulation_include.include()
    say(f"include: {text.splitlines()[-1]}")
    assert text.startswith("* Regulation bench loop: generated by benches/regulation_include.py")
    assert f"reservoir={sizes.RESERVOIR_PF:g}p" in text
    assert f"threshold={sizes.THRESHOLD_V:g}" in text


def test_deck_takes_the_loop_from_the_include():
    text = deck_text()
    assert ".include $ROOT/build/pump_bench/regulation.spice" in text
    assert f"{sizes.THRESHOLD_V:g}" not in text and f"{sizes.RESERVOIR_PF:g}p" not in text


@pytest.mark.parametrize("peaks, troughs", [
    ((1.190, 1.205, 1.198, 1.192), (1.150, 1.158, 1.154)),
    ((1.190, 1.192, 1.198, 1.205), (1.158, 1.154, 1.150)),
], ids=["highest_first", "highest_last"])
def test_pick_takes_the_highest_peak_and_the_lowest_trough(built, tmp_path, peaks, troughs):
    say(f"stand-in pump at 100 nA with peaks {peaks} and troughs {troughs}")
    figures = bench(tmp_path, LOAD, more=stand_in_changes(peaks, troughs))
    assert figures.get("bursts") == 3
    assert figures["peak_v"] == pytest.approx(max(peaks), abs=1e-4)
    assert figures["trough_v"] == pytest.approx(min(troughs), abs=1e-4)


def test_no_load_regulates(no_load):
    figures = no_load
    say(f"no load: peak {figures.get('peak_v')} V, trough {figures.get('trough_v')} V,"
        f" restart {figures.get('restart_ns')} ns, turn {figures.get('turn_ns')} ns")
    assert figures["bursts"] == 1
    assert sizes.THRESHOLD_V < figures["peak_v"] < 1.5
    # With no load only leakage drains VOUT, so the trough lies under the threshold by the restart's dip
    assert figures["trough_v"] == pytest.approx(sizes.THRESHOLD_V - 1e-3 * figures["dip_mv"], abs=1e-4)
    period_ns = 1e3 / figures["fclk_mhz"]
    assert 0 < figures["restart_ns"] < figures["turn_ns"] < 5 * period_ns


def test_no_load_trough_predicts_the_loaded_trough(no_load, loaded):
    # Apply the no-load run's rule to 100 nA: the load's droop over the latency, and the same dip
    _, load_figures = loaded
    droop = LOAD / ((sizes.RESERVOIR_PF + 1) * 1e-12)
    hand = sizes.THRESHOLD_V - droop * 1e-9 * no_load["turn_ns"] - 1e-3 * no_load["dip_mv"]
    say(f"hand: {droop * 1e-3:.3f} mV per us over {no_load['turn_ns']:.1f} ns and a dip of {no_load['dip_mv']:.3f} mV"
        f" give {hand:.5f} V against the loaded run's trough of {load_figures['trough_v']:.5f} V")
    # The rule may lie low, the safe side, by the dip's rise with VOUT
    assert -1e-3 < hand - load_figures["trough_v"] < 0.2e-3
    assert load_figures["trough_v"] < no_load["trough_v"] < sizes.THRESHOLD_V


def test_loaded_run_judges_three_bursts(loaded):
    folder, figures = loaded
    say(f"100 nA: peak {figures.get('peak_v')} V, trough {figures.get('trough_v')} V,"
        f" {figures.get('pin_uw')} uW, cycle {figures.get('cycle_us')} us")
    assert figures["bursts"] == 3
    assert figures["trough_v"] < sizes.THRESHOLD_V < figures["peak_v"]
    log = printed(folder)
    assert "reached the bound" not in log and "no restart" not in log


def test_input_power_against_the_waveform_and_a_hand_calculation(loaded):
    folder, figures = loaded
    columns = read_waves(folder / "waves.txt")
    time, stop, current = columns["time"], columns["v(stop)"], columns["i(vin)"]
    start, end = figures["window_from"], figures["window_to"]

    # Find the burst cycles, from one STOP rise to the next, in the deck's window
    rises = [moment for moment in rising(time, stop, VIN / 2) if start - 2e-9 <= moment <= end + 2e-9]
    assert len(rises) == 3, f"STOP rises in the window: {rises}"
    cycles = list(zip(rises, rises[1:]))
    charges = [-charge(time, current, first, second) for first, second in cycles]
    rate = len(cycles) / (rises[-1] - rises[0])
    hand = 1e6 * VIN * sum(charges) / len(charges) * rate
    say(f"waveform: {[f'{1e12 * q:.4f}' for q in charges]} pC per burst at {rate * 1e-3:.3f} bursts per ms,"
        f" {hand:.4f} uW against {figures['pin_uw']:.4f} uW")
    assert abs(hand / figures["pin_uw"] - 1) < 0.03

    # Every coulomb at VOUT draws four from VIN through three stages, so the load alone takes 4 VIN I
    floor = 1e6 * 4 * VIN * LOAD
    say(f"hand: the load alone draws {floor:.4f} uW through the pump, against {figures['pin_uw']:.4f} uW")
    assert floor < figures["pin_uw"]


def test_efficiency_ripple_and_pumped_periods_against_the_waveform(loaded):
    folder, figures = loaded
    columns = read_waves(folder / "waves.txt")
    time, vout, clock = columns["time"], columns["v(vout)"], columns["v(clkout)"]
    start, end = figures["window_from"], figures["window_to"]

    # Recompute the mean VOUT, the output power and the efficiency over the window
    points = inside(time, vout, start, end)
    mean = sum((t1 - t0) * (v0 + v1) / 2 for (t0, v0), (t1, v1) in zip(points, points[1:])) / (end - start)
    efficiency = 100 * LOAD * mean / (1e-6 * figures["pin_uw"])
    say(f"waveform: mean VOUT {mean:.5f} V, efficiency {efficiency:.3f}% against {figures['efficiency_pct']:.3f}%")
    assert mean == pytest.approx(figures["vout_mean_v"], abs=1e-4)
    assert efficiency == pytest.approx(figures["efficiency_pct"], rel=1e-3)
    # Check it under the ideal three-stage pump's VOUT / (4 VIN)
    assert efficiency < 100 * mean / (4 * VIN)

    # Count CLKOUT rises in the two burst cycles, and the ripple from the second park on
    rises = [moment for moment in rising(time, clock, VIN / 2) if start < moment <= end]
    steady = [v for t, v in zip(time, vout) if t >= start]
    ripple = 1e3 * (max(steady) - min(steady))
    say(f"waveform: {len(rises)} CLKOUT rises in two cycles, ripple {ripple:.3f} mV against {figures['ripple_mv']:.3f} mV")
    assert figures["pumped_periods"] == pytest.approx(len(rises) / 2, abs=0.5)
    assert ripple == pytest.approx(figures["ripple_mv"], abs=0.05)


def test_loaded_run_ends_on_a_park_shorter_than_the_settling_window(built, tmp_path):
    say("running the bench at ss_0 and 100 nA, where a park lasts about 3 periods, under the 5 of the settling window")
    figures = bench(tmp_path, LOAD, corner="ss_0")
    assert figures["bursts"] >= 3
    assert BAND_LOW < figures["trough_v"] < sizes.THRESHOLD_V < figures["peak_v"]
    assert "reached the bound" not in printed(tmp_path)


def test_run_below_the_band_prints_no_peak_or_trough(built, tmp_path):
    say("enlarging the reservoir to 1 nF, so that VOUT stays under 1.14 V, with a bound of 40 CLKOUT rises")
    figures = bench(tmp_path, LOAD, more=[("set max_rises = 400", "set max_rises = 40")], reservoir_pf=1000)
    assert "peak_v" not in figures and "trough_v" not in figures and "pin_uw" not in figures
    log = printed(tmp_path)
    assert "bound of 40" in log
    levels = [float(level) for level in re.findall(r"regulation bench: at \S+ s VOUT (\S+) V", log)]
    say(f"VOUT at the pauses: {levels}")
    assert levels and max(levels) < BAND_LOW


@pytest.mark.parametrize("load", [0.0, LOAD], ids=["no_load", "100nA"])
def test_controller_that_never_restarts_prints_no_trough(built, no_restart_library, tmp_path, load):
    say(f"running the bench with the no-restart controller at {load * 1e9:g} nA")
    figures = bench(tmp_path, load, library=no_restart_library)
    assert "trough_v" not in figures
    assert figures.get("bursts") == 0
    assert "no restart within 5 periods" in printed(tmp_path)


def test_missing_library_prints_no_figures(built, tmp_path):
    missing = tmp_path / "no_such_controller.so"
    say(f"running the bench with the controller library {missing}, which does not exist")
    with pytest.raises(spice.SimulationError, match="exited 1"):
        bench(tmp_path, library=missing)
    log = printed(tmp_path)
    assert "no controller library" in log
    assert not FIGURE.findall(log), f"figures printed: {FIGURE.findall(log)}"


def test_build_fails_on_a_verilog_error(tmp_path):
    source = tmp_path / "broken.v"
    source.write_text("module broken (input A, output B);\n    assign B = A &;\nendmodule\n")
    say(f"building {source}, which holds a syntax error")
    with pytest.raises(controller.BuildError, match="Verilator failed"):
        controller.build(source, tmp_path / "library")
    assert not (tmp_path / "library" / "broken.so").exists()

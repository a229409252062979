"""Tests of the pump benches."""

import os
import re
import shutil
import subprocess
import sys

import pytest

from irolatch import corners, library, sizes, spice
from irolatch.blocks import pump

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
BENCHES = os.path.join(ROOT, "benches")
GDS = os.path.join(ROOT, "build", "gds")
FIGURE = re.compile(r"^(\w+) = (\S+)$", re.MULTILINE)


def say(message):
    print(f"test_pump_benches: {message}", flush=True)


def cells_text():
    """The pump's schematic with every library cell, as signoff would include them."""
    lines = [pump.netlist().rstrip("\n")]
    for name, cell in library.CELLS.items():
        if name != pump.NAME:
            lines.append(cell.netlist().rstrip("\n"))
    return "\n".join(lines) + "\n"


def junction_text():
    """The benches' junction include, measured on the built layouts."""
    if BENCHES not in sys.path:
        sys.path.insert(0, BENCHES)
    import pump_include

    text, count = pump_include.include(GDS)
    say(f"{count} junctions from {GDS}")
    return text


def deck(bench, corner, changes=()):
    """One bench deck at one corner on the schematic pump, with lines replaced as (old, new)."""
    with open(os.path.join(BENCHES, f"{bench}.sp")) as handle:
        text = handle.read()
    for old, new in changes:
        assert old in text, f"{bench}.sp has no line {old!r}"
        text = text.replace(old, new)
    text = text.replace(".include $ROOT/build/pump_bench/junctions.spice", ".include junctions.spice")
    header = f"* {bench} at {corner}\n" + corners.corner(corner).header() + ".include cells.spice\n"
    return header + text.split("\n", 1)[1]


def patched_cells(folder, patch, expect):
    """The schematic of every library cell from a copy of irolatch/ with a fault patch applied.

    expect is a line that the patched netlists must hold, so that a patch that
    no longer lands fails the case instead of simulating the intact pump."""
    copy = os.path.join(folder, "tree")
    files = subprocess.run(["git", "ls-files"], cwd=ROOT, capture_output=True, text=True, check=True).stdout.split()
    for name in files:
        if name.startswith("irolatch/"):
            os.makedirs(os.path.dirname(os.path.join(copy, name)), exist_ok=True)
            shutil.copyfile(os.path.join(ROOT, name), os.path.join(copy, name))
    say(f"applying {os.path.relpath(patch, ROOT)} in {copy}")
    subprocess.run(["patch", "-p1", "-d", copy, "-i", patch], check=True, capture_output=True, text=True)
    cells = os.path.join(copy, "cells")
    subprocess.run([sys.executable, "-m", "irolatch.netlists", cells], cwd=copy, check=True, capture_output=True)
    text = "".join(open(os.path.join(cells, name)).read() for name in sorted(os.listdir(cells)))
    if expect not in text:
        pytest.fail(f"the netlists patched by {os.path.basename(patch)} hold no line {expect!r}")
    return text


def cut_switches(text):
    """The schematic with the pump's charge-transfer switches at a tenth of their width, auxiliary devices kept."""
    switches = {("tub", "XMSW"): (sizes.CTS_NMOS_W, "sg13_lv_nmos"),
                ("cts_pair", "XP1SW"): (sizes.CTS_PMOS_W, "sg13_lv_pmos"),
                ("cts_pair", "XP2SW"): (sizes.CTS_PMOS_W, "sg13_lv_pmos")}
    lines, cell, cut = [], None, 0
    for line in text.splitlines():
        words = line.split()
        if words and words[0].lower() == ".subckt":
            cell = words[1]
        elif (cell, words[0] if words else "") in switches:
            width, model = switches[(cell, words[0])]
            old = f"{model} w={width:g}u"
            assert old in line, f"switch line {line!r} has no {old}"
            line = line.replace(old, f"{model} w={width / 10:g}u")
            cut += 1
        lines.append(line)
    assert cut == len(switches), f"cut {cut} switches of {len(switches)}"
    return "\n".join(lines) + "\n"


def run(bench, corner, folder, changes=(), cells=None):
    """Run one bench and return its printed figures."""
    os.makedirs(folder, exist_ok=True)
    with open(os.path.join(folder, "cells.spice"), "w") as handle:
        handle.write(cells_text() if cells is None else cells)
    with open(os.path.join(folder, "junctions.spice"), "w") as handle:
        handle.write(junction_text())
    say(f"running {bench} at {corner} in {folder}")
    output = spice.run(deck(bench, corner, changes), str(folder))
    figures = {name: float(value) for name, value in FIGURE.findall(output)}
    for line in output.splitlines():
        if "bench:" in line and ("no " in line or "stops" in line or "reached" in line or "final value" in line):
            say(line.strip())
    say(f"figures {figures}")
    return figures


@pytest.fixture(scope="module")
def built():
    if not os.path.isdir(GDS):
        pytest.fail(f"{GDS} is missing; run make gds first")


def test_deck_refuses_a_missing_line():
    with pytest.raises(AssertionError, match="has no line"):
        deck("steady", "tt_27", [("Vnothing", "")])


def test_steady_with_the_clocks_stopped_prints_no_output(built, tmp_path):
    say("holding STOP high in the steady bench, so the clocks never run (design review, finding O3)")
    figures = run("steady", "tt_27", tmp_path, [("Vstop stop 0 pwl(0 {vdd} 1n {vdd} 2n 0)", "Vstop stop 0 {vdd}")])
    assert "vout_v" not in figures and "pin_uw" not in figures


def test_startup_decides_started_on_a_low_final_value(built, tmp_path):
    say("loading the start-up bench with 1.2 MOhm so that the final value lies between 1.20 V and 1.33 V"
        " (second review, case 4)")
    figures = run("startup", "tt_27", tmp_path, [("Cload vout 0 1p", "Cload vout 0 1p\nRlow vout 0 1.2meg")])
    assert 1.20 < figures["final_v"] < 1.333
    assert figures["started"] == 1
    assert figures["settle_us"] > 0
    assert figures["settle_us"] < figures["start_us"]


def test_slowed_pump_fails_the_settling_row_by_value(built, tmp_path):
    say("slowing the start-up bench with 1 nF at VOUT at ss_0, whose 1000 periods reach past 330 us"
        " (design review, finding O4)")
    figures = run("startup", "ss_0", tmp_path, [("Cload vout 0 1p", "Cload vout 0 1n")])
    assert "settle_us" in figures, "the slowed pump printed no settle_us"
    assert figures["settle_us"] > 300
    assert figures["started"] == 0


def test_load_bench_decides_a_collapsing_pump_without_an_abort(built, tmp_path):
    say("cutting every charge-transfer switch to a tenth of its width in the load bench at ss_0"
        " (third review, R2)")
    figures = run("load", "ss_0", tmp_path, cells=cut_switches(cells_text()))
    assert "vout_v" in figures, "the collapsing pump printed no vout_v"
    assert figures["vout_v"] < 1.00


WAVES = [("  echo \"efficiency_pct = $&efficiency_pct\"\n",
          "  echo \"efficiency_pct = $&efficiency_pct\"\n"
          "  echo \"window_from = $&window_middle\"\n"
          "  echo \"window_to = $&window_end\"\n"
          "  set wr_singlescale\n  set wr_vecnames\n  option numdgt=12\n"
          "  wrdata waves.txt v(vout) i(vin) v(clkout)\n")]


def read_waves(path):
    """Columns of a wrdata table with one time scale, by name."""
    with open(path) as handle:
        names = handle.readline().split()
        rows = [[float(word) for word in line.split()] for line in handle if line.strip()]
    assert rows, f"{path} holds no rows"
    return {name: [row[index] for row in rows] for index, name in enumerate(names)}


def inside(time, values, start, stop):
    """Samples strictly inside a window, with the values at its ends interpolated."""
    def at(moment):
        for index in range(1, len(time)):
            if time[index] >= moment:
                share = (moment - time[index - 1]) / (time[index] - time[index - 1])
                return values[index - 1] + share * (values[index] - values[index - 1])
        raise AssertionError(f"the table ends before {moment}")
    points = [(t, v) for t, v in zip(time, values) if start < t < stop]
    return [(start, at(start))] + points + [(stop, at(stop))]


def test_load_measures_against_the_waveform_and_a_hand_calculation(built, tmp_path):
    say("running the load bench at tt_27 with its waveform written, and the steady bench for the no-load power")
    load = run("load", "tt_27", tmp_path / "load", WAVES)
    steady = run("steady", "tt_27", tmp_path / "steady")
    columns = read_waves(tmp_path / "load" / "waves.txt")
    time, vout, current, clock = (columns[name] for name in ("time", "v(vout)", "i(vin)", "v(clkout)"))
    start, stop = load["window_from"], load["window_to"]

    # Count CLKOUT rises through VIN / 2 in the window, which the deck takes as whole periods
    rises = [t for t, a, b in zip(time[1:], clock, clock[1:]) if a < 0.2 <= b and start - 1e-12 < t <= stop + 1e-9]
    period = (stop - start) / (len(rises))
    say(f"waveform: {len(rises)} CLKOUT rises in the window, {1e-6 / period:.4f} MHz against {load['fclk_mhz']:.4f} MHz")
    assert abs(1e-6 / period / load["fclk_mhz"] - 1) < 0.01

    # Recompute the ripple and the input power from the samples
    window = inside(time, vout, start, stop)
    ripple = 1e3 * (max(v for _, v in window) - min(v for _, v in window))
    samples = inside(time, current, start, stop)
    charge = sum((t1 - t0) * (i0 + i1) / 2 for (t0, i0), (t1, i1) in zip(samples, samples[1:]))
    power = -0.4 * charge / (stop - start)
    efficiency = 100 * load["vout_v"] * 100e-9 / power
    say(f"waveform: ripple {ripple:.3f} mV against {load['ripple_mv']:.3f} mV,"
        f" efficiency {efficiency:.3f}% against {load['efficiency_pct']:.3f}%")
    assert abs(ripple / load["ripple_mv"] - 1) < 0.02
    assert abs(efficiency / load["efficiency_pct"] - 1) < 0.02

    # Hand calculation: each of the four charge transfers from VIN to VOUT carries the load current
    hand_power = steady["pin_uw"] * 1e-6 + 4 * 0.4 * 100e-9
    hand = 100 * load["vout_v"] * 100e-9 / hand_power
    say(f"hand: {steady['pin_uw']:.4f} uW at no load plus 4 VIN I_load gives {hand:.3f}%"
        f" against {load['efficiency_pct']:.3f}%")
    assert abs(hand / load["efficiency_pct"] - 1) < 0.25

    # Hand calculation: the output's droop between transfers, 100 nA for half a period into 1 pF,
    # is a lower bound of the ripple, which the clock edges' charge sharing raises further
    droop = 1e3 * 100e-9 / (2 * load["fclk_mhz"] * 1e6 * 1e-12)
    say(f"hand: droop between transfers {droop:.3f} mV against a ripple of {load['ripple_mv']:.3f} mV")
    assert droop < load["ripple_mv"]

"""Tests of the pump benches."""

import os
import re
import sys

import pytest

from irolatch import corners, library, spice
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


def run(bench, corner, folder, changes=()):
    """Run one bench and return its printed figures."""
    os.makedirs(folder, exist_ok=True)
    with open(os.path.join(folder, "cells.spice"), "w") as handle:
        handle.write(cells_text())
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


def test_slowed_pump_fails_the_settling_row(built, tmp_path):
    say("slowing the start-up bench with 1 nF at VOUT (design review, finding O4)")
    figures = run("startup", "tt_27", tmp_path, [("Cload vout 0 1p", "Cload vout 0 1n")])
    assert figures.get("settle_us", float("inf")) > 300

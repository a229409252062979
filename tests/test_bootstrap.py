"""Tests of the bootstrap cell."""

import os
import re
import subprocess
import sys

import pytest

from irolatch import junctions, kit, klayout_run, sizes, spice
from irolatch.primitives import bootstrap

import check_cases

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
CASES = os.path.join(HERE, "cases", "bootstrap")
TIMEOUT = 600
VIN = 0.4

# Accepted range of every parameter as (minimum, maximum), um
RANGES = {
    "cap_w": (bootstrap.MIN_CAP, bootstrap.MAX_CAP),
    "cap_l": (bootstrap.MIN_CAP, bootstrap.MAX_CAP),
    "nmos_w": (bootstrap.MIN_WIDTH, bootstrap.MAX_WIDTH),
    "pmos_w": (bootstrap.MIN_WIDTH, bootstrap.MAX_WIDTH),
    "length": (bootstrap.MIN_LENGTH, bootstrap.MAX_LENGTH),
}


def say(message):
    print(f"test_bootstrap: {message}", flush=True)


def bad_values():
    """One case of each kind of bad value for every parameter."""
    cases = []
    for field, (low, high) in RANGES.items():
        cases += [
            (field, -1.0, "is negative"),
            (field, round(low + 0.002, 6), "off the 0.005 um grid"),
            (field, round(low - 0.005, 6), f"below the minimum of {low} um"),
            (field, round(high + 0.005, 6), f"above the maximum of {high} um"),
            (field, "1.0", "must be a number of um"),
            (field, True, "must be a number of um"),
        ]
    return cases


@pytest.mark.parametrize("field, value, words", bad_values())
def test_rejects_bad_parameters(field, value, words):
    say(f"rejecting {field} = {value!r}, expecting '{words}'")
    with pytest.raises(kit.ParameterError, match=re.escape(words)) as error:
        bootstrap.Bootstrap(**{field: value})
    assert field in str(error.value)


def test_accepts_the_range_ends_and_the_pump_sizes():
    say("accepting the pump sizes and every size of the size list")
    pump = bootstrap.Bootstrap()
    assert (pump.cap_w, pump.cap_l, pump.nmos_w, pump.pmos_w, pump.length) == (
        sizes.BOOT_CAP_W, sizes.BOOT_CAP_L, sizes.BOOT_NMOS_W, sizes.BOOT_PMOS_W, sizes.BOOT_LENGTH)
    for suffix, size in bootstrap.SIZE_LIST.items():
        say(f"accepting bootstrap_{suffix} {size}")
        bootstrap.Bootstrap(*size)
    for field, (low, high) in RANGES.items():
        for value in (low, high):
            bootstrap.Bootstrap(**{field: value})


def netlist_body(params=None, name="bootstrap"):
    lines = bootstrap.netlist(params, name).splitlines()
    assert lines[0] == f".subckt {name} IN INB OUT OUTB VIN VSS"
    assert lines[-1] == f".ends {name}"
    return {line.split()[0]: line.split()[1:] for line in lines[1:-1]}


def test_netlist_devices_and_connections():
    say("writing the netlist at the pump's sizes")
    body = netlist_body()
    assert sorted(body) == ["XCB1", "XCB2", "XNB1", "XNB2", "XNB3", "XPB1", "XPB2", "XPB3"]

    # Check plates, top plate first
    cap = [f"w={sizes.BOOT_CAP_W:g}u", f"l={sizes.BOOT_CAP_L:g}u"]
    assert body["XCB1"] == ["T1", "IN", "cap_cmim"] + cap
    assert body["XCB2"] == ["T2", "IN", "cap_cmim"] + cap

    # Check drain, gate, source and body of every device
    expected = {
        "XPB1": ("VIN", "OUT", "T1", "T1", "sg13_lv_pmos"),    # precharges T1 to VIN while OUT is low
        "XPB2": ("OUT", "INB", "T1", "T1", "sg13_lv_pmos"),    # passes the boosted T1 to OUT
        "XNB2": ("OUT", "INB", "VSS", "VSS", "sg13_lv_nmos"),  # resets OUT while IN is low
        "XNB1": ("VSS", "OUTB", "T2", "T2", "sg13_lv_nmos"),   # precharges T2 to 0 while IN is high
        "XNB3": ("OUTB", "INB", "T2", "T2", "sg13_lv_nmos"),   # passes the lowered T2 to OUTB
        "XPB3": ("OUTB", "INB", "VIN", "VIN", "sg13_lv_pmos"), # resets OUTB to VIN while IN is high
    }
    for device, nets in expected.items():
        say(f"{device}: {' '.join(body[device])}")
        assert tuple(body[device][:5]) == nets, device
        width = sizes.BOOT_NMOS_W if nets[4] == "sg13_lv_nmos" else sizes.BOOT_PMOS_W
        assert body[device][5:] == [f"w={width:g}u", f"l={sizes.BOOT_LENGTH:g}u", "ng=1"], device


def test_netlist_takes_each_width_by_kind():
    params = bootstrap.Bootstrap(*bootstrap.SIZE_LIST["size1"])
    say(f"writing the netlist at {params}")
    body = netlist_body(params, "bootstrap_size1")
    assert body["XCB1"][3:] == ["w=5.135u", "l=12.07u"]
    assert body["XCB2"][3:] == ["w=5.135u", "l=12.07u"]
    for device in ("XNB1", "XNB2", "XNB3"):
        assert body[device][5:] == ["w=0.745u", "l=0.165u", "ng=1"], device
    for device in ("XPB1", "XPB2", "XPB3"):
        assert body[device][5:] == ["w=2.315u", "l=0.165u", "ng=1"], device


def test_netlist_carries_no_multiplier():
    say("looking for m= in every library netlist")
    for name, cell in bootstrap.library_cells().items():
        for line in cell.netlist().splitlines():
            assert not any(word.lower().startswith("m=") for word in line.split()), f"{name}: {line}"


def test_library_cells():
    cells = bootstrap.library_cells()
    say(f"library cells {sorted(cells)}")
    assert sorted(cells) == ["bootstrap", "bootstrap_final", "bootstrap_max", "bootstrap_min", "bootstrap_size1",
                             "bootstrap_size2", "bootstrap_size3"]
    assert [name for name, cell in cells.items() if cell.picture] == ["bootstrap", "bootstrap_final"]
    say("checking that the last-stage cell takes the FINAL sizes")
    text = cells["bootstrap_final"].netlist()
    assert f"w={sizes.FINAL_CAP_W:g}u l={sizes.FINAL_CAP_L:g}u" in text
    assert f"w={sizes.FINAL_BOOT_W:g}u l={sizes.FINAL_BOOT_LENGTH:g}u" in text
    for cell in cells.values():
        assert cell.ports == ("IN", "INB", "OUT", "OUTB", "VIN", "VSS")
        assert (cell.tubs, cell.ring_net) == (1, "VIN")


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    """Draw every bootstrap library cell once."""
    out = tmp_path_factory.mktemp("bootstrap_gds")
    names = ",".join(bootstrap.library_cells())
    say(f"drawing {names} into {out}")
    result = klayout_run.run(os.path.join(ROOT, "irolatch", "build.py"), {"out": out, "cells": names},
                             cwd=ROOT, timeout=TIMEOUT, capture=True)
    assert result.returncode == 0, result.stdout + result.stderr
    return out


@pytest.mark.parametrize("name", list(bootstrap.library_cells()))
def test_layout_lies_on_the_grid(built, name):
    off, size, corner = check_cases.off_grid(built / f"{name}.gds")
    say(f"{name}: {size[0]:.3f} x {size[1]:.3f} um, {len(off)} points off the {kit.GRID} um grid")
    assert corner == (0, 0)
    assert off == []


@pytest.mark.parametrize("name", list(bootstrap.library_cells()))
def test_claims_cover_the_tub_and_both_wells(built, name):
    cell = bootstrap.library_cells()[name]
    text, made = junctions.generate(str(built / f"{name}.gds"), name, cell.claims(), report=say)
    assert [(junction.model, junction.nodes) for junction in made] == [
        ("isolbox", ["T2", "VIN", "VSS"]),
        ("ddnwpsub", ["T1", "VSS"]),
        ("ddnwpsub", ["VIN", "VSS"]),
    ]


@pytest.mark.parametrize("name", list(bootstrap.library_cells()))
def test_guard_ring_and_tub_tie(built, name):
    gds = str(built / f"{name}.gds")
    for command in (["irolatch.checks.guard_ring", gds, "--expect-tubs", "1"],
                    ["irolatch.checks.tub_tie", gds, "--net", "VIN", "--expect-tubs", "1"]):
        result = subprocess.run([sys.executable, "-m"] + command, cwd=ROOT, capture_output=True, text=True,
                                timeout=TIMEOUT)
        say(result.stdout.strip().splitlines()[-1] if result.stdout.strip() else "no output")
        assert result.returncode == 0, result.stdout + result.stderr


def run_ngspice(deck, folder):
    """Run one deck of tests/cases/bootstrap in a folder with the kit's set-up; return its output."""
    say(f"running ngspice on {deck} in {folder}")
    return spice.run(os.path.join(CASES, deck), str(folder))


def test_junction_include_reaches_the_internal_nets(built, tmp_path):
    cell = bootstrap.library_cells()["bootstrap"]
    claims = junctions.bind(cell.claims(), "xdut", {port: port.lower() for port in cell.ports})
    text, made = junctions.generate(str(built / "bootstrap.gds"), "bootstrap", claims, report=say)
    nodes = [node for junction in made for node in junction.nodes]
    say(f"junction nodes {nodes}")
    assert nodes == ["xdut.T2", "vin", "vss", "xdut.T1", "vss", "vin", "vss"]
    (tmp_path / "junctions.spice").write_text(text)
    (tmp_path / "bootstrap.spice").write_text(cell.netlist())
    output = run_ngspice("junctions.cir", tmp_path)
    assert junctions.unattached(output, nodes, [junction.name for junction in made]) == []


def test_transient_swing(tmp_path):
    (tmp_path / "bootstrap.spice").write_text(bootstrap.netlist())
    output = run_ngspice("transient.cir", tmp_path)
    levels = spice.values(output, ["out_high", "out_low", "outb_high", "outb_low"])
    for name, value in levels.items():
        say(f"{name} = {value:.4f} V ({value / VIN:.3f} VIN)")
    limits = {
        "out_high": ("above", 1.6 * VIN),
        "out_low": ("below", 0.1 * VIN),
        "outb_high": ("above", 0.9 * VIN),
        "outb_low": ("below", -0.6 * VIN),
    }
    missed = [f"{name} = {levels[name]:.4f} V, expected {sense} {limit:.3f} V"
              for name, (sense, limit) in limits.items()
              if (levels[name] <= limit if sense == "above" else levels[name] >= limit)]
    assert missed == [], "; ".join(missed)

"""Tests of the guard-ring geometry check."""

import os
import random
import subprocess
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
if ROOT not in sys.path:
    sys.path.insert(0, ROOT)

from irolatch import klayout_run  # noqa: E402
from irolatch.checks import guard_ring  # noqa: E402

import check_cases  # noqa: E402

GENERATOR = os.path.join(ROOT, "tests", "cases", "guard_ring", "make_cases.py")
KLAYOUT_TIME = 300    # s, build of the real tub
CHECK_TIME = 120      # s, one run of the check as a command


cases = check_cases.load("guard_ring")


def check(capsys, *arguments):
    """Run the check in this process and return its exit code and output."""
    return check_cases.run(guard_ring.main, "guard_ring", capsys, *arguments)


last_line = check_cases.last_line


def command(*arguments, cwd=ROOT):
    """Run the check as a command and return its exit code and output."""
    return check_cases.command("irolatch.checks.guard_ring", *arguments, timeout=CHECK_TIME, cwd=cwd)


def test_closed_ring_passes(tmp_path, capsys):
    code, output = check(capsys, cases.write("ring", tmp_path))
    assert code == 0
    assert "nBuLay 1 box (0.000, 0.000; 6.000, 8.000) um, closed ring yes, net VSS, distance 0.700 um" in output
    assert "worst distance 0.700 um" in output
    assert last_line(output) == "guard ring: PASS"


@pytest.mark.parametrize("layer", ["Activ", "pSD", "GatPoly"])
def test_slit_of_one_grid_step_fails(tmp_path, capsys, layer):
    code, output = check(capsys, cases.write(f"slit_{layer.lower().replace('gatpoly', 'gate')}", tmp_path))
    assert code == 1
    assert "closed ring no" in output
    assert last_line(output).startswith("guard ring: FAIL: ")
    assert last_line(output).endswith("nBuLay 1 has no closed p+ ring")


def test_ring_at_limit_passes(tmp_path, capsys):
    code, output = check(capsys, cases.write("at_limit", tmp_path))
    assert code == 0
    assert "distance 2.000 um" in output
    assert guard_ring.DISTANCE_LIMIT == 2.0
    assert last_line(output) == "guard ring: PASS"


def test_ring_past_limit_fails(tmp_path, capsys):
    code, output = check(capsys, cases.write("past_limit", tmp_path))
    assert code == 1
    assert "distance 2.005 um" in output
    assert last_line(output).endswith("nBuLay 1 ring is 2.005 um away, over the 2.000 um limit")


def test_limit_option_moves_the_limit(tmp_path, capsys):
    path = cases.write("at_limit", tmp_path)
    code, output = check(capsys, path, "--limit", "1.995")
    assert code == 1
    assert "over the 1.995 um limit" in last_line(output)
    code, output = check(capsys, path, "--limit", "2.5")
    assert code == 0


@pytest.mark.parametrize("name, worst", [("pair_first_nearer", 2), ("pair_second_nearer", 1)])
def test_pair_reports_worst_tub(tmp_path, capsys, name, worst):
    path = cases.write(name, tmp_path)
    code, output = check(capsys, path, "--expect-tubs", "2")
    assert code == 0
    assert "distance 0.700 um" in output
    assert f"worst distance 1.500 um at {path} nBuLay {worst}, limit 2.000 um" in output
    assert last_line(output) == "guard ring: PASS"


@pytest.mark.parametrize("name, far", [("pair_first_far", 1), ("pair_second_far", 2)])
def test_pair_fails_on_far_tub(tmp_path, capsys, name, far):
    path = cases.write(name, tmp_path)
    code, output = check(capsys, path)
    assert code == 1
    assert f"worst distance 2.500 um at {path} nBuLay {far}," in output
    assert last_line(output) == f"guard ring: FAIL: {path} nBuLay {far} ring is 2.500 um away, over the 2.000 um limit"


@pytest.mark.parametrize("name, net", [("label_none", "$1"), ("label_vdd", "VDD"), ("pair_subcell_label", "$1")])
def test_ring_off_vss_fails(tmp_path, capsys, name, net):
    code, output = check(capsys, cases.write(name, tmp_path))
    assert code == 1
    assert f"net {net} (not VSS)" in output
    assert f"nBuLay 1 ring is on net {net}, not VSS" in last_line(output)


def test_label_on_pin_layer_passes(tmp_path, capsys):
    code, output = check(capsys, cases.write("label_pin_layer", tmp_path))
    assert code == 0
    assert "net VSS" in output


def test_cell_without_tub(tmp_path, capsys):
    path = cases.write("no_tub", tmp_path)
    code, output = check(capsys, path)
    assert code == 0
    assert "note: " in output and "has no nBuLay" in output
    code, output = check(capsys, path, "--expect-tubs", "1")
    assert code == 1
    assert last_line(output) == f"guard ring: FAIL: {path} has 0 nBuLay regions, 1 expected"


def test_wrong_tub_count_fails(tmp_path, capsys):
    code, output = check(capsys, cases.write("ring", tmp_path), "--expect-tubs", "2")
    assert code == 1
    assert "has 1 nBuLay region, 2 expected" in last_line(output)


def test_missing_file_fails(tmp_path, capsys):
    path = tmp_path / "absent.gds"
    code, output = check(capsys, path)
    assert code == 1
    assert last_line(output) == f"guard ring: FAIL: {path} does not exist"


def test_empty_file_fails(tmp_path, capsys):
    path = tmp_path / "empty.gds"
    path.write_bytes(b"")
    code, output = check(capsys, path)
    assert code == 1
    assert last_line(output) == f"guard ring: FAIL: {path} is empty"


def test_garbled_file_fails(tmp_path, capsys):
    path = tmp_path / "garbled.gds"
    path.write_bytes(bytes(random.Random(13).randrange(256) for _ in range(4096)))
    code, output = check(capsys, path)
    assert code == 1
    assert last_line(output).startswith(f"guard ring: FAIL: {path} cannot be read")


def test_truncated_file_fails(tmp_path, capsys):
    whole = cases.write("ring", tmp_path)
    path = tmp_path / "truncated.gds"
    with open(whole, "rb") as stream:
        data = stream.read()
    path.write_bytes(data[: len(data) // 2])
    code, output = check(capsys, path)
    assert code == 1
    assert last_line(output).startswith(f"guard ring: FAIL: {path} cannot be read")


def test_bad_file_among_good_fails(tmp_path, capsys):
    good = cases.write("ring", tmp_path)
    code, output = check(capsys, good, tmp_path / "absent.gds")
    assert code == 1
    assert "nBuLay 1 box" in output
    assert last_line(output).endswith("absent.gds does not exist")


def test_missing_cell_fails(tmp_path, capsys):
    path = cases.write("ring", tmp_path)
    code, output = check(capsys, path, "--cell", "nocell")
    assert code == 1
    assert last_line(output) == f"guard ring: FAIL: {path} has no cell named nocell"
    code, output = check(capsys, path, "--cell", "single")
    assert code == 0


def test_two_top_cells_fail(tmp_path, capsys):
    layout = cases.db.Layout()
    layout.dbu = cases.DBU
    cases.single(layout)
    cases.no_tub(layout)
    path = tmp_path / "two_tops.gds"
    layout.write(str(path))
    code, output = check(capsys, path)
    assert code == 1
    assert "has 2 top cells (plain, single), name one with --cell" in last_line(output)


def test_cell_without_any_cell_fails(tmp_path, capsys):
    layout = cases.db.Layout()
    path = tmp_path / "no_cells.gds"
    layout.write(str(path))
    code, output = check(capsys, path)
    assert code == 1
    assert last_line(output) == f"guard ring: FAIL: {path} has no top cell"


@pytest.mark.parametrize("arguments", [[], ["x.gds", "--limit", "-1"], ["x.gds", "--limit", "nan"],
                                       ["x.gds", "--expect-tubs", "-1"], ["x.gds", "--expect-tubs", "two"]])
def test_bad_arguments_fail(capsys, arguments):
    with pytest.raises(SystemExit) as stop:
        guard_ring.main(arguments)
    output = capsys.readouterr().out
    print(output, flush=True)
    assert stop.value.code == 1
    assert last_line(output).startswith("guard ring: FAIL: ")


def test_command_line_exit_codes(tmp_path):
    passing = cases.write("ring", tmp_path)
    failing = cases.write("slit_activ", tmp_path)
    code, output = command(passing)
    assert code == 0 and last_line(output) == "guard ring: PASS"
    code, output = command(passing, failing)
    assert code == 1 and last_line(output) == f"guard ring: FAIL: {failing} nBuLay 1 has no closed p+ ring"


def test_generator_writes_every_case(tmp_path, capsys):
    folder = tmp_path / "cases"
    print(f"test: running {GENERATOR} {folder}", flush=True)
    result = subprocess.run([sys.executable, GENERATOR, str(folder)], capture_output=True, text=True, timeout=CHECK_TIME)
    print(result.stdout + result.stderr, flush=True)
    assert result.returncode == 0
    for name, (_, expected) in cases.CASES.items():
        code, output = check(capsys, folder / f"{name}.gds")
        assert code == expected, f"case {name} gave exit {code}, expected {expected}"


def test_real_tub_passes(tmp_path):
    # Build the tub with the kit's PCells
    folder = tmp_path / "gds"
    print(f"test: building the tub into {folder}", flush=True)
    result = klayout_run.run(os.path.join(ROOT, "irolatch", "build.py"), {"out": folder, "cells": "tub"},
                             cwd=ROOT, timeout=KLAYOUT_TIME, capture=True)
    print(result.stdout + result.stderr, flush=True)
    assert result.returncode == 0, "the tub build failed"
    path = folder / "tub.gds"
    assert path.is_file(), "the tub build wrote no tub.gds"

    # Check it as a command
    code, output = command(str(path), "--expect-tubs", "1")
    assert code == 0
    assert "closed ring yes, net VSS, distance 0.700 um" in output
    assert last_line(output) == "guard ring: PASS"

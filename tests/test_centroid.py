"""Tests of the common-centroid check."""

import os
import random
import subprocess
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
if ROOT not in sys.path:
    sys.path.insert(0, ROOT)

from irolatch import klayout_run  # noqa: E402
from irolatch.checks import centroid  # noqa: E402

import check_cases  # noqa: E402

GENERATOR = os.path.join(ROOT, "tests", "cases", "centroid", "make_cases.py")
KLAYOUT_TIME = 300    # s, build of the real array
CHECK_TIME = 120      # s, one run of the check as a command


cases = check_cases.load("centroid")


def check(capsys, *arguments):
    """Run the check in this process and return its exit code and output."""
    return check_cases.run(centroid.main, "centroid", capsys, *arguments)


def check_case(capsys, tmp_path, name, *arguments):
    return check(capsys, cases.write(name, tmp_path), "--expect-capacitors", "6", *arguments)


last_line = check_cases.last_line


def command(*arguments):
    """Run the check as a command and return its exit code and output."""
    return check_cases.command("irolatch.checks.centroid", *arguments, timeout=CHECK_TIME)


def test_centred_array_passes(tmp_path, capsys):
    code, output = check_case(capsys, tmp_path, "centred")
    assert code == 0
    assert "cell array, 24 MIM units, centre (22.00000, 14.00000) um" in output
    assert "P1: 4 units, 64.000 um2, centroid (22.00000, 14.00000) um, offset 0.00000 um" in output
    assert "bottom plate labels, not judged: P1_BOTTOM" in output
    assert last_line(output) == "centroid: PASS: 6 capacitors, worst offset 0.00000 um at P1, tolerance 0.00500 um"


def test_default_tolerance_is_one_grid_step():
    print("reading the default tolerance", flush=True)
    assert centroid.TOLERANCE == 0.005


@pytest.mark.parametrize("name, offset", [("inside_tolerance", "0.00375"), ("at_tolerance", "0.00500")])
def test_unit_moved_within_tolerance_passes(tmp_path, capsys, name, offset):
    code, output = check_case(capsys, tmp_path, name)
    assert code == 0
    assert "P2: 4 units, 64.000 um2, centroid (" in output
    assert last_line(output) == f"centroid: PASS: 6 capacitors, worst offset {offset} um at P2, tolerance 0.00500 um"


def test_unit_moved_past_tolerance_fails(tmp_path, capsys):
    code, output = check_case(capsys, tmp_path, "past_tolerance")
    assert code == 1
    assert "offset 0.00625 um (dx 0.00625, dy 0.00000)" in output
    assert last_line(output) == ("centroid: FAIL: P2 centroid is 0.00625 um from the centre, "
                                 "over the 0.00500 um tolerance")


@pytest.mark.parametrize("name, worst, other", [("q1_worse", "Q1", "P2"), ("p2_worse", "P2", "Q1")])
def test_worse_of_two_is_named(tmp_path, capsys, name, worst, other):
    code, output = check_case(capsys, tmp_path, name)
    assert code == 1
    assert f"worst offset 0.01250 um at {worst}, tolerance 0.00500 um" in output
    assert f"failing: {other} centroid is 0.00750 um from the centre" in output
    assert last_line(output) == (f"centroid: FAIL: {worst} centroid is 0.01250 um from the centre, "
                                 "over the 0.00500 um tolerance (and 1 more)")


def test_worse_of_two_is_named_on_a_pass(tmp_path, capsys):
    code, output = check_case(capsys, tmp_path, "q1_worse_inside")
    assert code == 0
    assert last_line(output) == "centroid: PASS: 6 capacitors, worst offset 0.00250 um at Q1, tolerance 0.00500 um"


def test_tolerance_option_moves_the_limit(tmp_path, capsys):
    path = cases.write("inside_tolerance", tmp_path)
    code, output = check(capsys, path, "--expect-capacitors", "6", "--tolerance", "0.0035")
    assert code == 1
    assert last_line(output).endswith("P2 centroid is 0.00375 um from the centre, over the 0.00350 um tolerance")
    code, output = check(capsys, cases.write("past_tolerance", tmp_path), "--expect-capacitors", "6",
                         "--tolerance", "0.01")
    assert code == 0


def test_unit_without_label_fails(tmp_path, capsys):
    code, output = check_case(capsys, tmp_path, "unlabelled")
    assert code == 1
    assert last_line(output).startswith(
        "centroid: FAIL: MIM unit at (16.000, 16.000; 20.000, 20.000) um reaches no label")


def test_unit_with_two_labels_fails(tmp_path, capsys):
    code, output = check_case(capsys, tmp_path, "two_labels")
    assert code == 1
    assert last_line(output).startswith(
        "centroid: FAIL: MIM unit at (16.000, 16.000; 20.000, 20.000) um reaches 2 labels (P2, Q1)")


def test_label_without_unit_fails(tmp_path, capsys):
    code, output = check_case(capsys, tmp_path, "stray_label")
    assert code == 1
    assert last_line(output) == "centroid: FAIL: label STRAY at (-5.000, 1.000) um on TopMetal1 reaches no MIM unit"


def test_labels_reached_through_metal5_and_metal4_pass(tmp_path, capsys):
    code, output = check_case(capsys, tmp_path, "deep_labels")
    assert code == 0
    assert "P3: 4 units" in output and "Q3: 4 units" in output


def test_array_without_bottom_label_passes(tmp_path, capsys):
    code, output = check_case(capsys, tmp_path, "no_bottom_label")
    assert code == 0
    assert "bottom plate labels" not in output


@pytest.mark.parametrize("expected", ["5", "7"])
def test_wrong_capacitor_count_fails(tmp_path, capsys, expected):
    path = cases.write("centred", tmp_path)
    code, output = check(capsys, path, "--expect-capacitors", expected)
    assert code == 1
    assert last_line(output) == f"centroid: FAIL: {path} has 6 capacitors, {expected} expected"


def test_cell_without_mim_fails(tmp_path, capsys):
    path = cases.write("no_mim", tmp_path)
    code, output = check(capsys, path, "--expect-capacitors", "6")
    assert code == 1
    assert last_line(output) == f"centroid: FAIL: {path} has no MIM in cell plates"


def test_missing_file_fails(tmp_path, capsys):
    path = tmp_path / "absent.gds"
    code, output = check(capsys, path, "--expect-capacitors", "6")
    assert code == 1
    assert last_line(output) == f"centroid: FAIL: {path} does not exist"


def test_empty_file_fails(tmp_path, capsys):
    path = tmp_path / "empty.gds"
    path.write_bytes(b"")
    code, output = check(capsys, path, "--expect-capacitors", "6")
    assert code == 1
    assert last_line(output) == f"centroid: FAIL: {path} is empty"


def test_garbled_file_fails(tmp_path, capsys):
    path = tmp_path / "garbled.gds"
    path.write_bytes(bytes(random.Random(17).randrange(256) for _ in range(4096)))
    code, output = check(capsys, path, "--expect-capacitors", "6")
    assert code == 1
    assert last_line(output).startswith(f"centroid: FAIL: {path} cannot be read")


def test_missing_cell_fails(tmp_path, capsys):
    path = cases.write("centred", tmp_path)
    code, output = check(capsys, path, "--expect-capacitors", "6", "--cell", "nocell")
    assert code == 1
    assert last_line(output) == f"centroid: FAIL: {path} has no cell named nocell"
    code, output = check(capsys, path, "--expect-capacitors", "6", "--cell", "array")
    assert code == 0


@pytest.mark.parametrize("arguments", [[], ["x.gds"], ["x.gds", "--expect-capacitors", "0"],
                                       ["x.gds", "--expect-capacitors", "six"],
                                       ["x.gds", "--expect-capacitors", "6", "--tolerance", "-1"],
                                       ["x.gds", "--expect-capacitors", "6", "--tolerance", "nan"]])
def test_bad_arguments_fail(capsys, arguments):
    with pytest.raises(SystemExit) as stop:
        centroid.main(arguments)
    output = capsys.readouterr().out
    print(output, flush=True)
    assert stop.value.code == 1
    assert last_line(output).startswith("centroid: FAIL: ")


def test_command_line_exit_codes(tmp_path):
    passing = cases.write("centred", tmp_path)
    failing = cases.write("past_tolerance", tmp_path)
    code, output = command(passing, "--expect-capacitors", "6")
    assert code == 0 and last_line(output).startswith("centroid: PASS: ")
    code, output = command(failing, "--expect-capacitors", "6")
    assert code == 1 and last_line(output).startswith("centroid: FAIL: P2 centroid is 0.00625 um")


def test_generator_writes_every_case(tmp_path, capsys):
    folder = tmp_path / "cases"
    print(f"test: running {GENERATOR} {folder}", flush=True)
    result = subprocess.run([sys.executable, GENERATOR, str(folder)], capture_output=True, text=True, timeout=CHECK_TIME)
    print(result.stdout + result.stderr, flush=True)
    assert result.returncode == 0
    for name, (_, expected) in cases.CASES.items():
        code, output = check(capsys, folder / f"{name}.gds", "--expect-capacitors", "6")
        assert code == expected, f"case {name} gave exit {code}, expected {expected}"


def test_real_cap_array_passes(tmp_path):
    folder = tmp_path / "gds"
    print(f"test: drawing cap_array into {folder}", flush=True)
    result = klayout_run.run(os.path.join(ROOT, "irolatch", "build.py"), {"out": folder, "cells": "cap_array"},
                             cwd=ROOT, timeout=KLAYOUT_TIME, capture=True)
    print(result.stdout + result.stderr, flush=True)
    assert result.returncode == 0, "the cap_array build failed"
    path = folder / "cap_array.gds"
    assert path.is_file(), "the build wrote no cap_array.gds"
    code, output = command(str(path), "--expect-capacitors", "6")
    assert code == 0
    assert "24 MIM units" in output
    assert last_line(output) == "centroid: PASS: 6 capacitors, worst offset 0.00000 um at P1, tolerance 0.00500 um"

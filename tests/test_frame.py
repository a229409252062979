"""Command-line frame of the own checks."""

import pytest

from irolatch.checks import frame


def collect():
    lines = []
    return lines, lines.append


def test_verdict_passes_without_problems():
    print("judging no problems")
    lines, say = collect()
    assert frame.verdict(say, [], "PASS: 2 rings") == 0
    assert lines == ["PASS: 2 rings"]


def test_verdict_names_the_first_problem_and_counts_the_rest():
    print("judging two problems")
    lines, say = collect()
    assert frame.verdict(say, ["ring 1 open", "ring 2 open"]) == 1
    assert lines[-1] == "FAIL: ring 1 open (and 1 more)"
    assert lines[:2] == ["failing: ring 1 open", "failing: ring 2 open"]


def test_guarded_fails_on_a_crash_and_a_missing_module():
    print("running a check that crashes, then one without klayout")
    lines, say = collect()
    assert frame.guarded(say, lambda: 1 / 0) == 1
    assert lines[-1].startswith("FAIL: the check crashed (ZeroDivisionError")
    assert frame.guarded(say, lambda: 0, "No module named 'klayout'") == 1
    assert lines[-1] == "FAIL: the klayout Python module is missing (No module named 'klayout')"
    assert frame.guarded(say, lambda: 0) == 0


def test_parser_errors_fail_with_exit_1():
    print("parsing a missing argument")
    lines, say = collect()
    parser = frame.Parser(say, prog="check")
    parser.add_argument("file")
    with pytest.raises(SystemExit) as stop:
        parser.parse_args([])
    assert stop.value.code == 1
    assert lines[-1].startswith("FAIL:")


def test_counted_adds_the_plural():
    print("counting rings")
    assert frame.counted(1, "ring") == "1 ring"
    assert frame.counted(3, "ring") == "3 rings"

"""KLayout runs in private temporary folders."""

import concurrent.futures
import os

import pytest

from irolatch import klayout_run

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
BUILD = os.path.join(ROOT, "irolatch", "build.py")
BUILDS_AT_ONCE = 6
CELLS = "tub,cts_pair,tub_size1,cts_pair_size3"


def test_each_run_gets_its_own_empty_folder():
    print("opening two private temporary folders")
    with klayout_run.private_tmpdir({"TMPDIR": "/tmp"}) as first, klayout_run.private_tmpdir({"TMPDIR": "/tmp"}) as second:
        assert first["TMPDIR"] != second["TMPDIR"]
        assert os.listdir(first["TMPDIR"]) == []
        kept = first["TMPDIR"]
    assert not os.path.exists(kept)


def test_kit_environment_points_at_the_kit():
    print("setting KLAYOUT_PATH from PDK_ROOT")
    environment = klayout_run.kit_environment({"PDK_ROOT": "/somewhere"})
    assert environment["KLAYOUT_PATH"] == "/somewhere/ihp-sg13g2/libs.tech/klayout"


@pytest.mark.parametrize("argv", [[], ["irolatch/build.py", "out"], ["irolatch/build.py", "=x"]])
def test_main_refuses_bad_arguments(argv, capsys):
    print(f"running with {argv}")
    assert klayout_run.main(argv) == 2
    assert "klayout run:" in capsys.readouterr().out


def test_main_fails_on_a_missing_script(tmp_path):
    print("running a script that does not exist")
    assert klayout_run.main([str(tmp_path / "none.py")]) != 0


def test_builds_started_at_once_all_pass(tmp_path):
    print(f"starting {BUILDS_AT_ONCE} builds of {CELLS} at once")

    def build(index):
        out = tmp_path / f"gds{index}"
        result = klayout_run.run(BUILD, {"out": out, "cells": CELLS}, cwd=ROOT, timeout=600, capture=True)
        return index, result.returncode, result.stdout + result.stderr, out

    with concurrent.futures.ThreadPoolExecutor(BUILDS_AT_ONCE) as pool:
        results = list(pool.map(build, range(BUILDS_AT_ONCE)))
    for index, code, text, out in results:
        print(f"build {index} exited {code}")
        assert code == 0, text
        for name in CELLS.split(","):
            assert (out / f"{name}.gds").stat().st_size > 0

"""The NMOS-only case of the auxiliary bulk ties on VSS, run outside CI."""

import os
import subprocess
import sys

import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(os.path.dirname(HERE))
TESTS = os.path.dirname(HERE)
for folder in (ROOT, TESTS):
    if folder not in sys.path:
        sys.path.insert(0, folder)

import test_pump_benches as benches  # noqa: E402

PATCH = os.path.join(TESTS, "faults", "aux_bulk_ground_nmos.patch")
CORNERS = ("ss_0", "tt_27")


def say(message):
    print(f"test_aux_bulk_nmos: {message}", flush=True)


def patched_cells(folder):
    """The schematic of every library cell from a copy of the tree with the patch applied."""
    copy = os.path.join(folder, "tree")
    files = subprocess.run(["git", "ls-files"], cwd=ROOT, capture_output=True, text=True, check=True).stdout.split()
    for name in files:
        if name.startswith("irolatch/"):
            os.makedirs(os.path.dirname(os.path.join(copy, name)), exist_ok=True)
            with open(os.path.join(ROOT, name), "rb") as source, open(os.path.join(copy, name), "wb") as target:
                target.write(source.read())
    say(f"applying {os.path.relpath(PATCH, ROOT)} in {copy}")
    subprocess.run(["patch", "-p1", "-d", copy, "-i", PATCH], check=True, capture_output=True, text=True)
    cells = os.path.join(copy, "cells")
    subprocess.run([sys.executable, "-m", "irolatch.netlists", cells], cwd=copy, check=True, capture_output=True)
    text = "".join(open(os.path.join(cells, name)).read() for name in sorted(os.listdir(cells)))
    if "XN1 IN Q P VSS BN1 VOUT VSS tub" not in text:
        pytest.fail("the patched cts_pair does not tie the NMOS auxiliary device to VSS")
    return text


@pytest.mark.parametrize("corner", CORNERS)
def test_nmos_ties_on_ground_fail_self_start(benches_built, tmp_path, corner):
    say(f"running the start-up deck at {corner} on the schematic with the NMOS auxiliary ties on VSS")
    figures = benches.run("startup", corner, tmp_path / "run", cells=patched_cells(tmp_path))
    assert figures["started"] == 0, f"the pump still started, final value {figures.get('final_v')} V"


@pytest.fixture
def benches_built():
    if not os.path.isdir(benches.GDS):
        pytest.fail(f"{benches.GDS} is missing; run make gds first")

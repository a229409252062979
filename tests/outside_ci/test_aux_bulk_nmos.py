"""The NMOS-only case of the auxiliary bulk ties on VSS, run outside CI."""

import os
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
EXPECT = "XN1 IN Q P VSS BN1 VOUT VSS tub"


def say(message):
    print(f"test_aux_bulk_nmos: {message}", flush=True)


@pytest.mark.parametrize("corner", CORNERS)
def test_nmos_ties_on_ground_fail_self_start(benches_built, tmp_path, corner):
    say(f"running the start-up deck at {corner} on the schematic with the NMOS auxiliary ties on VSS")
    figures = benches.run("startup", corner, tmp_path / "run",
                           cells=benches.patched_cells(tmp_path, PATCH, EXPECT))
    assert figures["started"] == 0, f"the pump still started, final value {figures.get('final_v')} V"


@pytest.fixture
def benches_built():
    if not os.path.isdir(benches.GDS):
        pytest.fail(f"{benches.GDS} is missing; run make gds first")

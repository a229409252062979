"""The corner crossings of the pump and its clock generator, run outside CI."""

import os
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
if ROOT not in sys.path:
    sys.path.insert(0, ROOT)

from irolatch import crossings  # noqa: E402

CONFIG = crossings.read_config(crossings.CONFIG, ROOT)
CASES = [(crossing, bench, row.name) for crossing, bench in crossings.plan(CONFIG)
         for row in crossings.rows_of(CONFIG, bench)]


def say(message):
    print(f"test_crossing_runs: {message}", flush=True)


@pytest.fixture(scope="module")
def judged(tmp_path_factory):
    """Judgments of each bench at each crossing, each run once for the module."""
    root = str(tmp_path_factory.mktemp("crossings"))
    done = {}

    def get(crossing, bench):
        if (crossing, bench) not in done:
            say(f"running bench {bench} at {crossing} into {root}")
            record = crossings.run_one(crossing, bench, root, crossings.CONFIG)
            # Take 1 as a finished run with missed rows, since the row under test judges the figure
            if record["exit_code"] not in (0, 1):
                pytest.fail(f"signoff sim of {bench} at {crossing} ended with code {record['exit_code']}")
            path = os.path.join(crossings.run_folder(root, crossing, bench), "spec", "values.csv")
            done[(crossing, bench)] = crossings.judge(CONFIG, crossing, bench, crossings.read_values(path), path)
        return done[(crossing, bench)]

    return get


@pytest.mark.parametrize("crossing, bench, row", CASES, ids=["-".join(case) for case in CASES])
def test_crossing_row_holds(judged, crossing, bench, row):
    items = [item for item in judged(crossing, bench) if item.row.name == row]
    assert items, f"row {row} was not judged at {crossing}"
    for item in items:
        value = "none" if item.value is None else f"{item.value:.6g}"
        say(f"{item.where} {row}: {item.row.quantity} {value} {item.row.unit}, {item.row.limit_text()}, {item.status}")
    missed = [item for item in items if not item.met]
    assert not missed, f"{row} at {crossing}: {missed[0].status}, {missed[0].value} {missed[0].row.unit}"

"""Shared fixtures of the own tests."""

import os
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

import listed_misses  # noqa: E402


def pytest_collection_modifyitems(config, items):
    """Expect each case that signoff/pending lists as a miss to fail.

    The mark is strict, so a listed case that passes fails the run and its
    row has to leave the list."""
    misses = listed_misses.read()
    for item in items:
        key = misses.get(item.nodeid)
        if key:
            item.add_marker(pytest.mark.xfail(reason=f"listed miss {key} in signoff/pending", strict=True))


@pytest.fixture(scope="session")
def built_gds(tmp_path_factory):
    """Draw every library cell once into a session folder."""
    from irolatch import klayout_run

    out = tmp_path_factory.mktemp("gds")
    print(f"fixture: drawing the library cells into {out}", flush=True)
    result = klayout_run.run(os.path.join(ROOT, "irolatch", "build.py"), {"out": out}, cwd=ROOT,
                             timeout=1200, capture=True)
    assert result.returncode == 0, result.stdout + result.stderr
    return out

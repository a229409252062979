"""Shared fixtures of the own tests."""

import os
import subprocess
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)


@pytest.fixture(scope="session")
def built_gds(tmp_path_factory):
    """Draw every library cell once into a session folder."""
    out = tmp_path_factory.mktemp("gds")
    environment = dict(os.environ)
    environment.setdefault("PDK_ROOT", "/opt/pdk")
    environment["KLAYOUT_PATH"] = os.path.join(environment["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout")
    print(f"fixture: drawing the library cells into {out}", flush=True)
    result = subprocess.run(["klayout", "-zz", "-r", os.path.join(ROOT, "irolatch", "build.py"), "-rd", f"out={out}"],
                            cwd=ROOT, env=environment, capture_output=True, text=True, timeout=600)
    assert result.returncode == 0, result.stdout + result.stderr
    return out

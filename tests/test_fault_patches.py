"""Tests of the planted-fault patches that no fault entry runs."""

import os
import re
import subprocess
import tomllib

import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
FAULTS = os.path.join(HERE, "faults")
CASES = os.path.join(HERE, "cases", "faults")
CONFIG = os.path.join(ROOT, "signoff", "pump.toml")


def say(message):
    print(f"test_fault_patches: {message}", flush=True)


def entry_patches():
    """Patches that the fault entries of signoff/pump.toml name."""
    with open(CONFIG, "rb") as handle:
        config = tomllib.load(handle)
    return {os.path.normpath(os.path.join(ROOT, fault["patch"])) for fault in config.get("fault", []) if "patch" in fault}


def loose_patches():
    """Patches in tests/faults that no fault entry runs."""
    named = entry_patches()
    return sorted(os.path.join(FAULTS, name) for name in os.listdir(FAULTS)
                  if name.endswith(".patch") and os.path.join(FAULTS, name) not in named)


def check(path):
    """Raise unless the patch says it is a test bug and applies to the tree."""
    with open(path) as handle:
        first = handle.readline()
    if not re.match(r"Deliberate test bug", first, re.IGNORECASE):
        raise ValueError(f"{path} does not begin with 'Deliberate test bug'")
    result = subprocess.run(["patch", "-p1", "--dry-run", "--force", "-d", ROOT, "-i", path],
                            capture_output=True, text=True, timeout=60)
    if result.returncode != 0:
        raise ValueError(f"{path} does not apply: {result.stdout.strip()} {result.stderr.strip()}")


def test_the_nmos_only_case_is_a_loose_patch():
    assert os.path.join(FAULTS, "aux_bulk_ground_nmos.patch") in loose_patches()


@pytest.mark.parametrize("path", loose_patches(), ids=os.path.basename)
def test_loose_patch_applies(path):
    say(f"applying {os.path.relpath(path, ROOT)} in a dry run")
    check(path)


def test_garbled_patch_fails():
    with pytest.raises(ValueError, match="does not apply"):
        check(os.path.join(CASES, "garbled.patch"))


def test_patch_without_its_warning_fails():
    with pytest.raises(ValueError, match="Deliberate test bug"):
        check(os.path.join(CASES, "unmarked.patch"))


def test_missing_patch_fails():
    with pytest.raises(FileNotFoundError):
        check(os.path.join(CASES, "missing.patch"))

"""Test cases that signoff/pending lists as misses."""

import os
import re

PENDING = os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "signoff", "pending")
CASE = re.compile(r"\bcase (tests/[\w/.-]+\.py::\w+(?:\[[^\]\s]+\])?)")


class PendingError(ValueError):
    """A pending list whose miss rows cannot be read."""


def read(path=PENDING):
    """Map each test id named by a miss row to the row's key."""
    if not os.path.isfile(path):
        raise PendingError(f"{path} does not exist")
    misses = {}
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            key = line.split(maxsplit=1)[0] if line.strip() else ""
            if not key.startswith("miss:") or key == "miss:*":
                continue
            cases = CASE.findall(line)
            if not cases:
                raise PendingError(f"{path}:{number}: row {key} names no case tests/FILE.py::TEST")
            for case in cases:
                if case in misses:
                    raise PendingError(f"{path}:{number}: case {case} is listed twice")
                misses[case] = key
    return misses

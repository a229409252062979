"""Reader of signoff's spec/values.csv."""

import csv
import math
import os

HEADER = ["row", "where", "value", "unit", "netlist"]


class ValuesError(ValueError):
    """A values.csv that is missing or cannot be read line by line."""


def read_lines(path):
    """Every line of a values.csv as a dict of its columns, its value a finite float and its line number."""
    if not os.path.isfile(path):
        raise ValuesError(f"{path} is missing")
    with open(path, newline="") as handle:
        lines = list(csv.reader(handle))
    if not lines or lines[0] != HEADER:
        raise ValuesError(f"{path} does not start with the header {','.join(HEADER)}")
    entries = []
    for number, words in enumerate(lines[1:], start=2):
        # Skip blank lines, which the csv module reads as empty
        if not words:
            continue
        if len(words) != len(HEADER):
            raise ValuesError(f"{path} line {number} has {len(words)} fields, not {len(HEADER)}")
        entry = dict(zip(HEADER, words))
        try:
            value = float(entry["value"])
        except ValueError:
            raise ValuesError(f"{path} line {number}: value {entry['value']!r} is no number") from None
        if not math.isfinite(value):
            raise ValuesError(f"{path} line {number}: value {entry['value']!r} is not finite")
        entry["value"], entry["line"] = value, number
        entries.append(entry)
    return entries

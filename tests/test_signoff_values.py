"""Tests of the values.csv reader."""

import os

import pytest

from irolatch import signoff_values


def say(message):
    print(f"test_signoff_values: {message}", flush=True)


def values_file(tmp_path, lines):
    path = os.path.join(tmp_path, "values.csv")
    with open(path, "w") as handle:
        handle.write("\n".join(lines) + "\n")
    return path


def test_reads_every_line(tmp_path):
    path = values_file(tmp_path, ["row,where,value,unit,netlist", "noload_output,tt_27,1.4606,V,layout", "",
                                  "load_output,ss_0 iload=1e-07,1.35859,V,layout"])
    entries = signoff_values.read_lines(path)
    say(f"read {entries}")
    assert [(entry["row"], entry["where"], entry["value"], entry["line"]) for entry in entries] == [
        ("noload_output", "tt_27", 1.4606, 2), ("load_output", "ss_0 iload=1e-07", 1.35859, 4)]
    assert entries[0]["unit"] == "V" and entries[0]["netlist"] == "layout"


@pytest.mark.parametrize("lines, words", [
    (["row,where,value", "noload_output,tt_27,1.4"], "does not start with the header"),
    ([], "does not start with the header"),
    (["row,where,value,unit,netlist", "noload_output,tt_27,1.4,V"], "line 2 has 4 fields"),
    (["row,where,value,unit,netlist", "noload_output,tt_27,1.4x,V,layout"], "value '1.4x' is no number"),
    (["row,where,value,unit,netlist", "noload_output,tt_27,inf,V,layout"], "value 'inf' is not finite"),
])
def test_garbled_file_fails(tmp_path, lines, words):
    say(f"{lines} must fail with '{words}'")
    with pytest.raises(signoff_values.ValuesError, match=words):
        signoff_values.read_lines(values_file(tmp_path, lines))


def test_missing_file_fails(tmp_path):
    with pytest.raises(signoff_values.ValuesError, match="nokit.csv is missing"):
        signoff_values.read_lines(os.path.join(tmp_path, "nokit.csv"))

"""Tests of the datasheet tables and plots."""

import os

import pytest

from irolatch import datasheet

HERE = os.path.dirname(os.path.abspath(__file__))
CASES = os.path.join(HERE, "cases", "datasheet")
CONFIG = os.path.join(CASES, "config.toml")
VALUES = os.path.join(CASES, "values.csv")
RUN = "the test run of tests/cases/datasheet"
MINIMUM = {"name": "output", "min": 1.2, "max": None}
MAXIMUM = {"name": "power", "min": None, "max": 5.0}
BAND = {"name": "peak", "min": 1.14, "max": 1.26}


def say(message):
    print(f"test_datasheet: {message}", flush=True)


def values_file(tmp_path, lines):
    path = tmp_path / "values.csv"
    path.write_text("\n".join(lines) + "\n")
    return str(path)


@pytest.mark.parametrize("order", [(1.25, 1.41), (1.41, 1.25)])
def test_worst_of_a_lower_limit_is_the_least(order):
    assert datasheet.worst(MINIMUM, list(order)) == 1.25


@pytest.mark.parametrize("order", [(4.9, 2.0), (2.0, 4.9)])
def test_worst_of_an_upper_limit_is_the_greatest(order):
    assert datasheet.worst(MAXIMUM, list(order)) == 4.9


@pytest.mark.parametrize("order", [(1.25, 1.16), (1.16, 1.25)])
def test_worst_of_a_band_is_nearest_an_edge(order):
    assert datasheet.worst(BAND, list(order)) == 1.25


def test_value_just_past_a_limit_misses():
    assert datasheet.margin(MINIMUM, 1.1999) < 0 < datasheet.margin(MINIMUM, 1.2001)
    assert datasheet.margin(MAXIMUM, 5.0001) < 0 < datasheet.margin(MAXIMUM, 4.9999)


def test_table_gives_each_corner_its_worst_and_the_samples_apart():
    corners, rows = datasheet.read_config(CONFIG)
    values = datasheet.read_values(VALUES)
    lines = datasheet.table_rows(rows, values, corners)
    say(f"table lines {lines}")
    assert lines[0] == ["Row", "Limit", "Unit", "tt_27", "ss_0", "Monte Carlo", "Worst", "Status"]
    mc = next(line for line in lines if line[0] == "no-load output of every sample")
    assert mc[5] == "1.36 (2 samples)" and mc[6] == "1.36" and mc[7] == "met"
    peak = next(line for line in lines if line[0] == "peak of VOUT under regulation")
    assert peak[3] == "1.25" and peak[4] == "1.23"


def test_missed_row_reads_missed(tmp_path):
    corners, rows = datasheet.read_config(CONFIG)
    text = open(VALUES).read().replace("input_power,ss_0,2.2", "input_power,ss_0,5.01")
    values = datasheet.read_values(values_file(tmp_path, text.splitlines()))
    line = next(line for line in datasheet.table_rows(rows, values, corners) if line[0] == "input power at no load")
    assert line[6] == "5.01" and line[7] == "missed"


def test_row_without_values_fails(tmp_path):
    corners, rows = datasheet.read_config(CONFIG)
    lines = [line for line in open(VALUES).read().splitlines() if not line.startswith("input_power")]
    values = datasheet.read_values(values_file(tmp_path, lines))
    with pytest.raises(datasheet.DatasheetError, match="row input_power has no value"):
        datasheet.table_rows(rows, values, corners)


@pytest.mark.parametrize("lines, words", [
    (["row,where,value", "noload_output,tt_27,1.4"], "does not start with the header"),
    (["row,where,value,unit,netlist", "noload_output,tt_27,1.4,V"], "has 4 fields"),
    (["row,where,value,unit,netlist", "noload_output,tt_27,high,V,layout"], "is no number"),
    (["row,where,value,unit,netlist", "noload_output,tt_27,nan,V,layout"], "not finite"),
    (["row,where,value,unit,netlist", "noload_output,tt 27!,1.4,V,layout"], "is no corner"),
    (["row,where,value,unit,netlist"], "holds no values"),
])
def test_garbled_values_fail(tmp_path, lines, words):
    with pytest.raises(datasheet.DatasheetError, match=words):
        datasheet.read_values(values_file(tmp_path, lines))


def test_missing_values_fail(tmp_path):
    assert datasheet.main(["--values", str(tmp_path / "none.csv"), "--run", RUN, "--config", CONFIG,
                           "--out", str(tmp_path)]) == 1


def test_load_sweep_needs_three_currents(tmp_path):
    lines = open(os.path.join(CASES, "load_sweep.csv")).read().splitlines()[:3]
    with pytest.raises(datasheet.DatasheetError, match="fewer than three currents"):
        datasheet.load_curve(datasheet.read_values(values_file(tmp_path, lines)))


def test_load_sweep_sorts_by_current():
    curves = datasheet.load_curve(datasheet.read_values(os.path.join(CASES, "load_sweep.csv")))
    assert curves == {"tt_27": [(0.0, 1.43), (1e-07, 1.33), (5e-07, 0.95)]}


def test_lef_without_size_fails(tmp_path):
    path = tmp_path / "pump.lef"
    path.write_text("MACRO pump\n  PIN VIN\n    PORT\n      LAYER Metal3 ;\n        RECT 0 0 1 1 ;\n  END VIN\n")
    with pytest.raises(datasheet.DatasheetError, match="gives no SIZE"):
        datasheet.read_pins(str(path))


def test_lef_pin_without_rect_fails(tmp_path):
    path = tmp_path / "pump.lef"
    path.write_text("MACRO pump\n  SIZE 10 BY 5 ;\n  PIN VIN\n    PORT\n      LAYER Metal3 ;\n    END\n  END VIN\n")
    with pytest.raises(datasheet.DatasheetError, match="pin VIN has no layer or no RECT"):
        datasheet.read_pins(str(path))


def test_whole_datasheet_names_its_run(tmp_path):
    lef = tmp_path / "pump.lef"
    lef.write_text("MACRO pump\n  SIZE 20 BY 10 ;\n  PIN VIN\n    PORT\n      LAYER Metal3 ;\n"
                   "        RECT 1 1 4 2 ;\n    END\n  END VIN\nEND pump\n")
    say(f"writing the datasheet files into {tmp_path}")
    assert datasheet.main(["--values", VALUES, "--run", RUN, "--config", CONFIG, "--out", str(tmp_path),
                           "--load-values", os.path.join(CASES, "load_sweep.csv"), "--load-run", "the sweep",
                           "--lef", str(lef)]) == 0
    for name in (datasheet.SPECIFICATION_TABLE, datasheet.OWN_TABLE, datasheet.LOAD_TABLE):
        text = (tmp_path / name).read_text()
        assert text.startswith(".. Generated by python3 -m irolatch.datasheet")
        assert "the sweep" in text if name == datasheet.LOAD_TABLE else RUN in text
    for name in ("corners", "monte_carlo", "load", "pins"):
        assert (tmp_path / "pictures" / f"datasheet_{name}.png").stat().st_size > 1000


def test_empty_run_name_fails(tmp_path):
    assert datasheet.main(["--values", VALUES, "--run", " ", "--config", CONFIG, "--out", str(tmp_path)]) == 1


def lef_file(tmp_path, width, height):
    path = tmp_path / "pump.lef"
    path.write_text(f"MACRO pump\n  SIZE {width} BY {height} ;\n  PIN VIN\n    PORT\n      LAYER Metal3 ;\n"
                    "        RECT 1 1 4 2 ;\n    END\n  END VIN\nEND pump\n")
    return str(path)


@pytest.mark.parametrize("height, status", [(10, "met"), (10.001, "missed")])
def test_area_row_takes_the_lef_size(tmp_path, height, status):
    corners, rows = datasheet.read_config(os.path.join(CASES, "area.toml"))
    values = datasheet.read_values(VALUES)
    datasheet.add_areas(rows, values, lef_file(tmp_path, 20, height))
    say(f"area row at 20 by {height} um against at most 200 um2")
    line = next(line for line in datasheet.table_rows(rows, values, corners) if line[0] == "layout bounding box")
    assert line[-2] == datasheet.number(20 * height) and line[-1] == status


def test_area_row_without_lef_fails(tmp_path):
    assert datasheet.main(["--values", VALUES, "--run", RUN, "--config", os.path.join(CASES, "area.toml"),
                           "--out", str(tmp_path)]) == 1

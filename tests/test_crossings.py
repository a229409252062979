"""Tests of the corner-crossing reader and judge."""

import json
import os
import re
import shutil
import tomllib

import pytest

from irolatch import crossings

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases", "crossings")
CONFIG = os.path.join("tests", "cases", "crossings", "config.toml")


def say(message):
    print(f"test_crossings: {message}", flush=True)


@pytest.fixture(scope="module")
def config():
    return crossings.read_config(CONFIG, ROOT)


def case(name):
    return os.path.join(CASES, name)


def judged(config, crossing, bench, name):
    say(f"judging {name} as bench {bench} at {crossing}")
    items = crossings.judge(config, crossing, bench, crossings.read_values(case(name)), name)
    for item in items:
        say(f"  {item.where} {item.row.name}: {item.value} {item.row.unit}, {item.status}")
    return {(item.row.name, item.where): item for item in items}


# Configuration

def test_reads_rows_and_crossings_of_the_case(config):
    say("case configuration with two crossings and one included limits file")
    assert [corner["name"] for corner in config.crossings] == ["cross_low", "cross_skew"]
    assert [corner["name"] for corner in config.lock_corners] == ["tt_27", "ss_0"]
    assert config.rows["duty"].min == 45 and config.rows["duty"].max == 55
    assert config.rows["started_low"].points("cross_low") == ["cross_low vdd=0.3"]


def test_plan_adds_the_startup_bench_at_the_low_input_only(config):
    pairs = crossings.plan(config)
    say(f"plan {pairs}")
    assert pairs == [("cross_low", "steady"), ("cross_low", "clock"), ("cross_low", "startup"),
                     ("cross_skew", "steady"), ("cross_skew", "clock")]


@pytest.mark.parametrize("locked", [(0.40, 0.36), (0.36, 0.40)])
def test_low_input_lies_below_every_locked_supply(locked):
    say(f"locked supplies {locked}, crossings at 0.38 V and 0.30 V")
    config = crossings.Config(({"name": "mid", "vdd": 0.38}, {"name": "low", "vdd": 0.30}),
                              tuple({"name": f"lock{index}", "vdd": vdd} for index, vdd in enumerate(locked)), {})
    assert [pair for pair in crossings.plan(config) if pair[1] == "startup"] == [("low", "startup")]


def test_rows_with_samples_stay_out(config):
    names = [row.name for row in crossings.rows_of(config, "steady")]
    say(f"steady rows {names}")
    assert names == ["output", "power"]


def test_missing_configuration_fails():
    with pytest.raises(crossings.CrossingError, match="nokit.toml is missing"):
        crossings.read_config(os.path.join("tests", "cases", "crossings", "nokit.toml"), ROOT)


def test_configuration_without_crossings_fails():
    with pytest.raises(crossings.CrossingError, match="defines no \\[\\[corner\\]\\] of its own"):
        crossings.read_config(os.path.join("tests", "cases", "crossings", "nocorner.toml"), ROOT)


def test_project_crossings_take_the_rows_of_the_pump():
    say("signoff/crossings.toml with signoff/pump.toml and the locked limits")
    config = crossings.read_config(crossings.CONFIG, ROOT)
    names = [corner["name"] for corner in config.crossings]
    assert len(names) == 9 and len(crossings.plan(config)) == 20
    with open(os.path.join(ROOT, "signoff", "pump.toml"), "rb") as handle:
        pump = {row["name"]: row for row in tomllib.load(handle)["spec"]}
    with open(os.path.join(ROOT, "signoff", "pump.limits.toml"), "rb") as handle:
        lock = tomllib.load(handle)
    pump |= {row["name"]: row for row in lock["spec"]}
    for name, row in config.rows.items():
        assert (row.min, row.max) == (pump[name].get("min"), pump[name].get("max")), name
    say(f"{len(config.rows)} rows hold the limits of the two files")


def test_cap_crossings_oppose_the_lock():
    config = crossings.read_config(crossings.CONFIG, ROOT)
    locked = {corner["process"]: corner.get("cap", "typ") for corner in config.lock_corners if "cap" in corner}
    crossed = [corner for corner in config.crossings if "cap" in corner and corner["vdd"] == 0.40]
    say(f"lock pairs {locked}, crossings {[(c['process'], c['cap']) for c in crossed]}")
    assert len(crossed) == 4
    for corner in crossed:
        assert corner["cap"] != locked[corner["process"]]


def test_bcs_is_the_low_mim_capacitance():
    path = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "ngspice", "models", "cornerCAP.lib")
    with open(path) as handle:
        text = handle.read()
    scale = {name: float(factor) for name, factor in
             re.findall(r"(?ms)^\.LIB cap_(bcs|wcs)\s*$.*?^\.param cap_cpara\s*=\s*(\S+)", text)}
    say(f"cap_cpara of the kit's sections: {scale}")
    assert scale["bcs"] < 1 < scale["wcs"]


# Limits

def test_values_at_the_limits_are_met(config):
    items = judged(config, "cross_skew", "steady", "steady_at_limits.csv")
    assert items[("output", "cross_skew")].status == "met"
    assert items[("power", "cross_skew")].status == "met"


def test_values_just_past_the_limits_miss(config):
    items = judged(config, "cross_skew", "steady", "steady_past_limits.csv")
    assert items[("output", "cross_skew")].status == "missed"
    assert items[("power", "cross_skew")].status == "missed"


@pytest.mark.parametrize("name, status", [("clock_below_min.csv", "missed"), ("clock_at_min.csv", "met"),
                                          ("clock_at_max.csv", "met"), ("clock_above_max.csv", "missed")])
def test_both_sides_of_a_range(config, name, status):
    items = judged(config, "cross_skew", "clock", name)
    assert items[("duty", "cross_skew")].status == status


# Worst of several values

@pytest.mark.parametrize("name", ["steady_worst_last.csv", "steady_worst_first.csv"])
def test_worst_of_a_lone_limit_in_either_order(config, name):
    items = judged(config, "cross_skew", "steady", name)
    assert items[("output", "cross_skew")].value == 1.25
    assert items[("power", "cross_skew")].value == 4.5


@pytest.mark.parametrize("name, worst", [("clock_worst_high_last.csv", 54.5), ("clock_worst_high_first.csv", 54.5),
                                         ("clock_worst_low_last.csv", 45.1), ("clock_worst_low_first.csv", 45.1)])
def test_worst_of_a_range_in_either_order(config, name, worst):
    items = judged(config, "cross_skew", "clock", name)
    assert items[("duty", "cross_skew")].value == worst


# Restated rows

@pytest.fixture
def restated():
    return crossings.read_config(os.path.join("tests", "cases", "crossings", "restated.toml"), ROOT)


def test_restated_row_is_judged_once(restated):
    config = restated
    names = [row.name for row in crossings.rows_of(config, "clock")]
    say(f"clock rows {names}, restated {sorted(crossings.restated_rows(config, 'clock'))}")
    assert sorted(names) == ["duty", "duty_tight"]
    assert crossings.restated_rows(config, "clock") == {"duty_skewed"}


@pytest.mark.parametrize("name, status, tight", [("clock_at_min.csv", "met", "missed, no figure"),
                                                 ("clock_restated.csv", "met", "met")])
def test_restated_lines_are_skipped(restated, name, status, tight):
    items = judged(restated, "cross_skew", "clock", name)
    say(f"{name}: {sorted((key, item.status) for key, item in items.items())}")
    assert items[("duty", "cross_skew")].status == status
    assert items[("duty_tight", "cross_skew")].status == tight
    assert not any(key[0] == "duty_skewed" for key in items)


# Missing and garbled input

def test_missing_figure_misses(config):
    items = judged(config, "cross_skew", "steady", "steady_no_power.csv")
    assert items[("output", "cross_skew")].status == "met"
    assert items[("power", "cross_skew")].value is None
    assert items[("power", "cross_skew")].status == "missed, no figure"


def test_empty_values_miss_every_row(config):
    items = judged(config, "cross_skew", "steady", "steady_empty.csv")
    assert [item.status for item in items.values()] == ["missed, no figure"] * 2


def test_condition_of_a_row_is_its_own_point(config):
    items = judged(config, "cross_low", "startup", "startup_low.csv")
    assert items[("started", "cross_low")].status == "met"
    assert items[("started_low", "cross_low vdd=0.3")].status == "missed, stretch"


@pytest.mark.parametrize("name, words", [
    ("steady_garbled.csv", "value '1.2x' is no number"),
    ("steady_nan.csv", "value 'nan' is not finite"),
    ("steady_short_line.csv", "line 2 has 4 fields"),
    ("steady_wrong_header.csv", "does not start with the header"),
    ("no_such_values.csv", "no_such_values.csv is missing"),
])
def test_unreadable_values_fail(name, words):
    say(f"reading {name}")
    with pytest.raises(crossings.CrossingError, match=re.escape(words)):
        crossings.read_values(case(name))


@pytest.mark.parametrize("name, words", [
    ("steady_schematic.csv", "ran on the schematic netlist"),
    ("steady_other_corner.csv", "not at crossing cross_skew"),
    ("steady_other_unit.csv", "in 'mV', not 'V'"),
    ("steady_unknown_row.csv", "row 'load_output' is no row of bench steady"),
])
def test_foreign_lines_fail(config, name, words):
    with pytest.raises(crossings.CrossingError, match=re.escape(words)):
        judged(config, "cross_skew", "steady", name)


# Run folders

def make_run(root, crossing, bench, values, code=1, periods="40", seconds=12.0):
    """One run folder as the run mode leaves it, with one ngspice run whose log is seconds younger than its deck."""
    folder = os.path.join(root, bench, crossing)
    point = os.path.join(folder, "spec", bench, crossing)
    os.makedirs(point)
    if values:
        shutil.copy(case(values), os.path.join(folder, "spec", "values.csv"))
    with open(os.path.join(folder, crossings.RECORD), "w") as handle:
        json.dump({"commit": "abc1234", "command": " ".join(crossings.command(crossing, bench, root, CONFIG)),
                   "exit_code": code}, handle)
    deck, log = os.path.join(point, "run.sp"), os.path.join(point, "run.log")
    with open(deck, "w") as handle:
        handle.write("* deck\n")
    with open(log, "w") as handle:
        handle.write("" if periods is None else f"periods = {periods}\n")
    os.utime(deck, (1000.0, 1000.0))
    os.utime(log, (1000.0 + seconds, 1000.0 + seconds))
    return folder


def make_tree(root):
    make_run(root, "cross_low", "steady", "steady_empty.csv")
    make_run(root, "cross_low", "clock", "clock_low_input.csv", periods="0")
    make_run(root, "cross_low", "startup", "startup_low.csv", seconds=30.0, periods="80")
    make_run(root, "cross_skew", "steady", "steady_at_limits.csv", code=0)
    make_run(root, "cross_skew", "clock", "clock_below_min.csv", periods="62")


def test_table_and_pending_rows_of_a_whole_tree(tmp_path, monkeypatch):
    say("five runs, two crossings")
    make_tree(str(tmp_path))
    monkeypatch.chdir(ROOT)
    out = tmp_path / "table.rst"
    code = crossings.main(["--config", CONFIG, "--from", str(tmp_path), "--out", str(out), "--pending"])
    assert code == 0
    text = out.read_text()
    say("table:\n" + text)
    assert text.splitlines()[0].startswith(".. Generated by python3 -m irolatch.crossings")
    assert "commit abc1234" in text.splitlines()[0]
    assert text.count("missed, no figure") == 2
    assert "   * - cross_low, vdd=0.3\n     - startup\n     - started_low" in text
    assert "   * - all\n     -\n     - 5\n     - 222\n     - 78\n" in text
    config = crossings.read_config(CONFIG, ROOT)
    judgments, records = crossings.collect(config, str(tmp_path))
    rows = crossings.pending_rows(config, judgments, records)
    say("pending:\n" + "\n".join(rows))
    assert len(rows) == 4
    assert rows[-1].startswith("miss:crossing_cross_skew_duty ")
    assert "duty_clk_pct 44.999 %" in rows[-1] and "at least 45 and at most 55 %" in rows[-1]
    assert "case tests/outside_ci/test_crossing_runs.py::test_crossing_row_holds[cross_skew-clock-duty]," in rows[-1]
    assert any(row.startswith("miss:crossing_cross_low_started_low_vdd_0p3 ") for row in rows)
    assert "The crossing runs at VIN = 0.30 V, and the specification's corners at 0.40 V." in rows[0]
    assert "The row's own corners are tt_27." in rows[1]
    counted = crossings.count_runs(config, str(tmp_path))
    assert [item[3] for item in counted] == [40, 0, 80, 40, 62]
    assert round(sum(item[4] for item in counted)) == 78


def test_missing_run_fails(tmp_path, config):
    make_tree(str(tmp_path))
    shutil.rmtree(os.path.join(tmp_path, "startup", "cross_low"))
    with pytest.raises(crossings.CrossingError, match="no run of bench startup at cross_low"):
        crossings.collect(config, str(tmp_path))


def test_missing_values_file_fails(tmp_path, config):
    make_tree(str(tmp_path))
    os.remove(os.path.join(tmp_path, "clock", "cross_skew", "spec", "values.csv"))
    with pytest.raises(crossings.CrossingError, match="values.csv is missing"):
        crossings.collect(config, str(tmp_path))


def test_missing_record_fails(tmp_path, config):
    make_tree(str(tmp_path))
    os.remove(os.path.join(tmp_path, "steady", "cross_skew", crossings.RECORD))
    with pytest.raises(crossings.CrossingError, match="crossing.json is missing"):
        crossings.collect(config, str(tmp_path))


def test_garbled_record_fails(tmp_path, config):
    make_tree(str(tmp_path))
    with open(os.path.join(tmp_path, "clock", "cross_low", crossings.RECORD), "w") as handle:
        handle.write('{"commit": "abc1234", "command": ')
    with pytest.raises(crossings.CrossingError, match="crossing.json cannot be read"):
        crossings.collect(config, str(tmp_path))


def test_run_that_could_not_start_fails(tmp_path, config):
    make_tree(str(tmp_path))
    make_run(str(tmp_path / "other"), "cross_skew", "clock", "clock_at_min.csv", code=2)
    shutil.rmtree(os.path.join(tmp_path, "clock", "cross_skew"))
    shutil.move(os.path.join(tmp_path, "other", "clock", "cross_skew"), os.path.join(tmp_path, "clock", "cross_skew"))
    with pytest.raises(crossings.CrossingError, match="ended with code 2"):
        crossings.collect(config, str(tmp_path))


def test_log_without_periods_fails(tmp_path, config):
    make_tree(str(tmp_path))
    shutil.rmtree(os.path.join(tmp_path, "clock", "cross_skew"))
    make_run(str(tmp_path), "cross_skew", "clock", "clock_at_min.csv", periods=None)
    with pytest.raises(crossings.CrossingError, match="prints no periods"):
        crossings.count_runs(config, str(tmp_path))


def test_main_reports_a_missing_run(tmp_path, monkeypatch, capsys):
    monkeypatch.chdir(ROOT)
    code = crossings.main(["--config", CONFIG, "--from", str(tmp_path / "none"), "--out", str(tmp_path / "t.rst")])
    said = capsys.readouterr().out
    say(said.strip())
    assert code == 1 and "FAIL: no run of bench steady at cross_low" in said
    assert not (tmp_path / "t.rst").exists()

"""Tests of the antenna check."""

import os
import subprocess
import sys
import time

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
if ROOT not in sys.path:
    sys.path.insert(0, ROOT)

from irolatch.checks import antenna  # noqa: E402

import check_cases  # noqa: E402

CASES_DIR = os.path.join(ROOT, "tests", "cases", "antenna")
GENERATOR = os.path.join(CASES_DIR, "make_cases.py")
FAKE_DECK = os.path.join(CASES_DIR, "fake_deck.py")
CHECK_TIME = 300      # s, one run of the check with the kit's deck as a command

cases = check_cases.load("antenna")


def check(capsys, *arguments):
    """Run the check in this process and return its exit code and output."""
    return check_cases.run(antenna.main, "antenna", capsys, *arguments)


last_line = check_cases.last_line


def command(*arguments):
    """Run the check as a command and return its exit code and output."""
    return check_cases.command("irolatch.checks.antenna", *arguments, timeout=CHECK_TIME)


def report(name):
    with open(os.path.join(CASES_DIR, name)) as handle:
        return handle.read()


def fake(capsys, monkeypatch, tmp_path, mode, code=0, *extra):
    """Run the check on the under-limit case with the stand-in deck in one mode."""
    monkeypatch.setenv("FAKE_DECK_MODE", mode)
    monkeypatch.setenv("FAKE_DECK_EXIT", str(code))
    path = cases.write("under_limit", tmp_path)
    return check(capsys, path, "--topcell", "antenna", "--out", tmp_path / "run", "--deck", FAKE_DECK, *extra)


# Parse the reports

def test_clean_report_has_every_rule_and_no_marker():
    print("parsing the kit's report of the under-limit case")
    parsed = antenna.parse_report(report("clean.lyrdb"))
    assert parsed.top_cell == "antenna"
    assert sorted(parsed.categories) == sorted(antenna.RULES)
    assert len(antenna.RULES) == 31
    assert parsed.markers == []
    counts, markers, clean, problems = antenna.judge([parsed], "antenna")
    assert (counts, markers, problems) == ({}, [], [])
    assert clean == list(antenna.RULES)


def test_markers_are_counted_per_rule():
    print("parsing a report with two Ant.b_Metal1 markers around one Ant.a marker")
    parsed = antenna.parse_report(report("markers.lyrdb"))
    counts, markers, clean, problems = antenna.judge([parsed], "antenna")
    assert counts == {"Ant.b_Metal1": 2, "Ant.a": 1}
    assert len(clean) == 29 and "Ant.a" not in clean
    assert problems == [
        "marker Ant.b_Metal1 in cell antenna at (0.250, 0.000; 0.750, 0.500) um, ratio 250.5, without a diode",
        "marker Ant.a in cell antenna at (10.250, 0.000; 10.750, 0.500) um",
        "marker Ant.b_Metal1 in cell antenna at (20.250, 0.000; 20.750, 0.500) um, ratio 300, without a diode",
    ]


def test_markers_of_two_reports_add_up():
    print("judging the marker report twice, as two reports of a split run")
    parsed = antenna.parse_report(report("markers.lyrdb"))
    counts, _, _, problems = antenna.judge([parsed, parsed], "antenna")
    assert counts == {"Ant.b_Metal1": 4, "Ant.a": 2}
    assert len(problems) == 6


def test_multiplicity_counts_as_markers():
    print("parsing one Ant.c item of multiplicity 2")
    text = report("clean.lyrdb").replace(" <items>\n", " <items>\n  <item><category>'Ant.c'</category><cell>antenna</cell>"
                                         "<multiplicity>2</multiplicity><values><value>box: (1,2;3,4)</value></values>"
                                         "</item>\n")
    counts, _, _, problems = antenna.judge([antenna.parse_report(text)], "antenna")
    assert counts == {"Ant.c": 2}
    assert problems == ["marker Ant.c in cell antenna at (1.000, 2.000; 3.000, 4.000) um, 2 times"]


def test_garbled_report_fails():
    print("parsing a report cut off inside a category name")
    with pytest.raises(antenna.ReportError, match="cannot be parsed"):
        antenna.parse_report(report("garbled.lyrdb"), "garbled.lyrdb")
    with pytest.raises(antenna.ReportError, match="cannot be parsed"):
        antenna.read_report(os.path.join(CASES_DIR, "garbled.lyrdb"))


@pytest.mark.parametrize("text, reason", [
    ("", "cannot be parsed"),
    ("<report-database><categories>", "cannot be parsed"),
    ("<other><categories/><items/></other>", "not a KLayout report database"),
    ("<report-database><items/></report-database>", "no categories section"),
    ("<report-database><categories/></report-database>", "no items section"),
    ("<report-database><categories><category/></categories><items/></report-database>", "a category has no name"),
    ("<report-database><categories/><items><item><cell>a</cell></item></items></report-database>", "has no category"),
    ("<report-database><categories/><items><item><category>'Ant.a'</category><multiplicity>x</multiplicity>"
     "</item></items></report-database>", "multiplicity"),
    ("<report-database><categories/><items><item><category>'Ant.b_Metal1'</category><values>"
     "<value>[#m1_ratio] float: high</value></values></item></items></report-database>", "has the value"),
])
def test_report_missing_or_garbled_sections_fail(text, reason):
    print(f"parsing {text!r}")
    with pytest.raises(antenna.ReportError, match=reason):
        antenna.parse_report(text)


def test_empty_report_file_fails(tmp_path):
    path = tmp_path / "empty.lyrdb"
    path.write_text("  \n")
    print(f"reading {path}")
    with pytest.raises(antenna.ReportError, match="is empty"):
        antenna.read_report(str(path))


def test_report_without_antenna_rules_fails():
    print("judging a report of Metal1 width and space rules only")
    parsed = antenna.parse_report(report("no_antenna.lyrdb"))
    assert parsed.markers == []
    _, _, clean, problems = antenna.judge([parsed], "antenna")
    assert clean == []
    assert problems == ["the report holds none of the 31 antenna rules, so the deck ran none of them"]


def test_report_lacking_one_rule_fails():
    print("judging the clean report without its Ant.i category")
    text = report("clean.lyrdb")
    start = text.index("  <category>\n   <name>Ant.i</name>")
    end = text.index("</category>", start) + len("</category>\n")
    parsed = antenna.parse_report(text[:start] + text[end:])
    _, _, _, problems = antenna.judge([parsed], "antenna")
    assert problems == ["the report lacks 1 antenna rule (Ant.i)"]


def test_report_of_another_cell_fails():
    print("judging the clean report of cell antenna as a report of the pump")
    parsed = antenna.parse_report(report("clean.lyrdb"), "clean.lyrdb")
    _, _, _, problems = antenna.judge([parsed], "pump")
    assert problems == ["clean.lyrdb is a report of cell antenna, not pump"]


def test_nested_and_quoted_category_names():
    print("reading quoted category paths")
    assert antenna.category_name("'Ant.b_Metal1'") == "Ant.b_Metal1"
    assert antenna.category_name("'outer'.'Ant.a'") == "outer.Ant.a"
    assert antenna.category_name("'it''s'") == "it's"
    assert antenna.category_name("plain") == "plain"


# Run the stand-in deck

def test_stand_in_clean_report_passes(tmp_path, capsys, monkeypatch):
    code, output = fake(capsys, monkeypatch, tmp_path, "report:clean.lyrdb")
    assert code == 0
    assert "31 rule categories, 0 markers" in output
    assert "0 markers on 0 rules, 31 antenna rules of 31 clean" in output
    assert last_line(output) == "antenna: PASS"


def test_stand_in_markers_fail(tmp_path, capsys, monkeypatch):
    code, output = fake(capsys, monkeypatch, tmp_path, "report:markers.lyrdb", 1)
    assert code == 1
    assert "antenna: Ant.a: 1 marker\n" in output
    assert "antenna: Ant.b_Metal1: 2 markers\n" in output
    assert "3 markers on 2 rules, 29 antenna rules of 31 clean" in output
    assert output.count("antenna: failing: marker ") == 3
    assert last_line(output) == ("antenna: FAIL: marker Ant.b_Metal1 in cell antenna "
                                 "at (0.250, 0.000; 0.750, 0.500) um, ratio 250.5, without a diode (and 2 more)")


def test_stand_in_markers_fail_when_the_deck_exits_0(tmp_path, capsys, monkeypatch):
    code, output = fake(capsys, monkeypatch, tmp_path, "report:markers.lyrdb", 0)
    assert code == 1
    assert "note: the deck exited 0 although its report holds markers" in output


@pytest.mark.parametrize("mode, exit_code, reason", [
    ("report:garbled.lyrdb", 0, "under_limit_antenna_antenna.lyrdb cannot be parsed"),
    ("report:no_antenna.lyrdb", 0, "the report holds none of the 31 antenna rules"),
    ("report:clean.lyrdb", 1, "the deck exited 1 without a marker"),
    ("none", 0, "the deck wrote no report in "),
    ("none", 2, "and exited 2"),
])
def test_stand_in_failures(tmp_path, capsys, monkeypatch, mode, exit_code, reason):
    code, output = fake(capsys, monkeypatch, tmp_path, mode, exit_code)
    assert code == 1
    assert last_line(output).startswith("antenna: FAIL: ")
    assert reason in last_line(output)


def test_stale_report_is_deleted(tmp_path, capsys, monkeypatch):
    (tmp_path / "run").mkdir()
    (tmp_path / "run" / "old.lyrdb").write_text(report("markers.lyrdb"))
    code, output = fake(capsys, monkeypatch, tmp_path, "none")
    assert code == 1
    assert "deleted 1 report of an earlier run" in output
    assert "the deck wrote no report" in last_line(output)


def alive(pid):
    """Whether a process runs and is not a zombie."""
    try:
        with open(f"/proc/{pid}/stat") as handle:
            return handle.read().rsplit(")", 1)[1].split()[0] != "Z"
    except FileNotFoundError:
        return False


def test_time_out_fails_and_stops_the_deck_and_its_child(tmp_path, capsys, monkeypatch):
    start = time.monotonic()
    code, output = fake(capsys, monkeypatch, tmp_path, "sleep", 0, "--timeout", "3")
    assert code == 1
    assert last_line(output) == "antenna: FAIL: the deck timed out after 3 s"
    assert time.monotonic() - start < 60
    pid = int((tmp_path / "run" / "child.pid").read_text())
    print(f"test: waiting for the deck's child {pid} to end", flush=True)
    deadline = time.monotonic() + 10
    while alive(pid) and time.monotonic() < deadline:
        time.sleep(0.2)
    assert not alive(pid), f"the deck's child {pid} still runs"


def test_crash_fails(tmp_path, capsys, monkeypatch):
    def crash(*_):
        raise KeyError("planted")

    monkeypatch.setattr(antenna, "judge", crash)
    code, output = fake(capsys, monkeypatch, tmp_path, "report:clean.lyrdb")
    assert code == 1
    assert last_line(output) == "antenna: FAIL: the check crashed (KeyError: 'planted')"


# Fail on missing inputs

def test_missing_kit_fails(tmp_path, capsys, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    path = cases.write("under_limit", tmp_path)
    code, output = check(capsys, path, "--out", tmp_path / "run")
    assert code == 1
    assert last_line(output) == (f"antenna: FAIL: the kit's DRC runner is missing: "
                                 f"{tmp_path}/nokit/ihp-sg13g2/libs.tech/klayout/tech/drc/run_drc.py")


def test_missing_antenna_deck_fails(tmp_path, capsys, monkeypatch):
    runner = tmp_path / "nokit" / "ihp-sg13g2" / "libs.tech" / "klayout" / "tech" / "drc" / "run_drc.py"
    runner.parent.mkdir(parents=True)
    runner.write_text("")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    code, output = check(capsys, cases.write("under_limit", tmp_path), "--out", tmp_path / "run")
    assert code == 1
    assert last_line(output).startswith("antenna: FAIL: the kit's antenna deck is missing: ")
    assert last_line(output).endswith("drc/rule_decks/antenna.drc")


def test_missing_given_deck_fails(tmp_path, capsys):
    code, output = check(capsys, cases.write("under_limit", tmp_path), "--deck", tmp_path / "none.py",
                         "--out", tmp_path / "run")
    assert code == 1
    assert last_line(output) == f"antenna: FAIL: the deck is missing: {tmp_path / 'none.py'}"


def test_missing_gds_fails(tmp_path, capsys):
    path = tmp_path / "absent.gds"
    code, output = check(capsys, path, "--topcell", "pump", "--out", tmp_path / "run")
    assert code == 1
    assert last_line(output) == f"antenna: FAIL: {path} does not exist"


def test_empty_gds_fails(tmp_path, capsys):
    path = tmp_path / "empty.gds"
    path.write_bytes(b"")
    code, output = check(capsys, path, "--out", tmp_path / "run")
    assert code == 1
    assert last_line(output) == f"antenna: FAIL: {path} is empty"


def test_missing_cell_fails(tmp_path, capsys):
    path = cases.write("under_limit", tmp_path)
    code, output = check(capsys, path, "--topcell", "nocell", "--out", tmp_path / "run")
    assert code == 1
    assert last_line(output) == f"antenna: FAIL: {path} has no cell named nocell"


@pytest.mark.parametrize("arguments", [[], ["x.gds", "--timeout", "0"], ["x.gds", "--timeout", "nan"],
                                       ["x.gds", "--threads", "0"], ["x.gds", "--threads", "two"]])
def test_bad_arguments_fail(capsys, arguments):
    with pytest.raises(SystemExit) as stop:
        antenna.main(arguments)
    output = capsys.readouterr().out
    print(output, flush=True)
    assert stop.value.code == 1
    assert last_line(output).startswith("antenna: FAIL: ")


# Run the kit's deck

def test_generated_cases_give_their_exit_codes(tmp_path):
    folder = tmp_path / "cases"
    print(f"test: running {GENERATOR} {folder}", flush=True)
    result = subprocess.run([sys.executable, GENERATOR, str(folder)], capture_output=True, text=True, timeout=60)
    print(result.stdout + result.stderr, flush=True)
    assert result.returncode == 0
    assert cases.ratio("under_limit") == pytest.approx(199.99)
    assert cases.ratio("past_limit") == pytest.approx(200.01)
    outputs = {}
    for name, (_, expected) in cases.CASES.items():
        code, output = command(str(folder / f"{name}.gds"), "--topcell", "antenna", "--out", str(tmp_path / name))
        assert code == expected, f"case {name} gave exit {code}, expected {expected}"
        outputs[name] = output
    assert last_line(outputs["under_limit"]) == "antenna: PASS"
    assert "0 markers on 0 rules, 31 antenna rules of 31 clean" in outputs["under_limit"]

    # Expect Ant.b on every metal, as the ratio adds up from Metal1
    for name, ratio in (("at_limit", "200"), ("past_limit", "200.01")):
        output = outputs[name]
        assert "7 markers on 7 rules, 24 antenna rules of 31 clean" in output
        for metal in antenna.METALS:
            assert f"antenna: Ant.b_{metal}: 1 marker\n" in output
        assert (f"failing: marker Ant.b_Metal1 in cell antenna at (0.250, 0.000; 0.750, 0.500) um, "
                f"ratio {ratio}, without a diode") in output
        assert last_line(output).startswith("antenna: FAIL: marker Ant.b_")


def test_real_pump_passes(built_gds, tmp_path):
    path = built_gds / "pump.gds"
    assert path.is_file(), f"the build wrote no {path}"
    code, output = command(str(path), "--topcell", "pump", "--out", str(tmp_path / "pump"))
    assert code == 0
    assert "0 markers on 0 rules, 31 antenna rules of 31 clean" in output
    assert last_line(output) == "antenna: PASS"

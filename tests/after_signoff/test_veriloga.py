"""Verilog-A model against the extracted pump."""

import os
import shutil
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
if ROOT not in sys.path:
    sys.path.insert(0, ROOT)

from irolatch import veriloga  # noqa: E402

CASES = os.path.join(ROOT, "tests", "cases", "veriloga")
# Point SPEC_RUNS at another signoff spec folder, such as the one that
# `signoff sim ... --out build/veriloga_reference` leaves in build/veriloga_reference/spec
RUNS = os.environ.get("SPEC_RUNS", veriloga.RUNS)
VIN = 0.40


def say(message):
    print(f"test_veriloga: {message}", flush=True)


@pytest.fixture(scope="module")
def osdi(tmp_path_factory):
    out = tmp_path_factory.mktemp("veriloga")
    say(f"compiling the model into {out}")
    return veriloga.compile_model(out=str(out))


def stand_in_runs(tmp_path, values=None):
    """A copy of the stand-in run folder, with values.csv replaced by a case file or removed.

    The stand-in logs are kept as run_log.txt, since the project's .gitignore
    drops *.log, and take signoff's name run.log in the copy."""
    runs = tmp_path / "runs"
    shutil.copytree(os.path.join(CASES, "runs"), runs)
    for log in runs.glob("*/*/run_log.txt"):
        log.rename(log.with_name("run.log"))
    if values == "none":
        os.remove(runs / "values.csv")
    elif values:
        shutil.copy(os.path.join(CASES, values), runs / "values.csv")
    return str(runs)


# The comparison at tt 27 C

def test_model_within_tolerance_of_extracted_pump(osdi, tmp_path):
    say(f"reading the extracted figures of {RUNS}")
    figures = veriloga.extracted(RUNS)
    results = veriloga.run_benches(veriloga.CARD, osdi, str(tmp_path))
    rows = veriloga.compare(figures, results)
    for label, figure, unit, reference, model, difference, verdict in rows:
        say(f"{label} ({figure}): extracted {reference:.5g} {unit}, model {model:.5g} {unit}, "
            f"{difference:+.2f}%, {verdict}")
    judged = [row for row in rows if row[6] != "not judged"]
    assert len(judged) == 4
    missed = [row[0] for row in judged if row[6] != "met"]
    assert not missed, f"the model misses the extracted pump by more than 10% on {missed}"
    for bench, result in results.items():
        say(f"model {bench} bench: {result['periods']} periods in {result['seconds']:.1f} s")
        assert result["periods"] > 10 and result["seconds"] < 30


def test_command_fails_on_a_model_that_misses(tmp_path):
    text, _ = veriloga.read_card()
    card = tmp_path / "pump_low.spice"
    lift = veriloga.card_parameters(text)["kvoc"]
    card.write_text(text.replace(f"+ kvoc={lift:.6g}\n", f"+ kvoc={0.8 * lift:.6g}\n"))
    assert card.read_text() != text
    say("comparing a card whose lift is 20% low")
    code = veriloga.main(["compare", "--runs", stand_in_runs(tmp_path), "--card", str(card),
                          "--out", str(tmp_path / "out")])
    assert code == 1
    assert "missed" in (tmp_path / "out" / "comparison.rst").read_text()


# Judging

@pytest.mark.parametrize("model, within", [
    (1.1000001, False), (0.8999999, False), (1.0999999, True), (0.9000001, True)])
def test_judge_at_the_tolerance(model, within):
    difference, verdict = veriloga.judge(1.0, model)
    say(f"model {model} against 1.0: {difference:+.5f}%, within {verdict}")
    assert verdict is within


def test_judge_refuses_a_zero_or_missing_figure():
    for extracted, model in ((0.0, 1.0), (1.0, float("nan")), (None, 1.0)):
        with pytest.raises(veriloga.ModelError):
            veriloga.judge(extracted, model)


@pytest.mark.parametrize("figure, scale", [("vout_v", 1.11), ("vout_v", 0.89), ("pin_uw", 1.11), ("pin_uw", 0.89)])
def test_compare_marks_only_the_figure_past_the_tolerance(tmp_path, figure, scale):
    figures = veriloga.extracted(stand_in_runs(tmp_path))
    results = {
        "steady": {"figures": {"vout_v": 1.43179, "pin_uw": 1.96908, "fclk_mhz": 5.89746}},
        "load": {"figures": {"vout_v": 1.41366}},
        "startup": {"figures": {"settle_us": 5.44798, "start_us": 4.92844, "clock_first": 9.63e-08}},
    }
    results["steady"]["figures"][figure] *= scale
    rows = veriloga.compare(figures, results)
    missed = [row[1] for row in rows if row[6] == "missed"]
    say(f"steady.{figure} times {scale}: missed {missed}")
    assert missed == [f"steady.{figure}"]


# Extracted figures

def test_stand_in_figures_read_whole(tmp_path):
    figures = veriloga.extracted(stand_in_runs(tmp_path))
    assert figures["values"] == {"noload_output": 1.43179, "load_output": 1.41366, "settling": 5.44798,
                                 "input_power_typical": 1.96908}
    assert figures["startup_low"]["fclk_mhz"] == 0.906778


@pytest.mark.parametrize("case, message", [
    ("none", "is missing"),
    ("values_garbled_header.csv", "garbled"),
    ("values_garbled_value.csv", "garbled"),
    ("values_short_line.csv", "garbled"),
    ("values_second_value.csv", "second value"),
    ("values_missing_row.csv", "no figure of row settling at tt_27"),
    ("values_wrong_unit.csv", "not uW"),
    ("values_schematic.csv", "schematic netlist"),
])
def test_bad_values_fail(tmp_path, case, message):
    runs = stand_in_runs(tmp_path, case)
    say(f"reading {case}")
    with pytest.raises(veriloga.ModelError, match=message):
        veriloga.extracted(runs)


def test_specification_with_other_figures_fails(tmp_path):
    with open(veriloga.LIMITS) as handle:
        text = handle.read()
    limits = tmp_path / "pump.limits.toml"
    limits.write_text(text.replace('figure = "startup.settle_us"', 'figure = "startup.start_us"'))
    with pytest.raises(veriloga.ModelError, match="no row settling of startup.settle_us"):
        veriloga.check_rows(str(limits))
    with pytest.raises(veriloga.ModelError, match="cannot read"):
        veriloga.check_rows(str(tmp_path / "nothing.toml"))


def test_log_without_a_figure_fails(tmp_path):
    runs = stand_in_runs(tmp_path)
    log = os.path.join(runs, "startup", "tt_27_vdd_0.3", "run.log")
    with open(log) as handle:
        text = handle.read()
    with open(log, "w") as handle:
        handle.write(text.replace("fclk_mhz = 0.906778\n", ""))
    with pytest.raises(veriloga.ModelError, match="fclk_mhz"):
        veriloga.extracted(runs)


def test_missing_log_fails(tmp_path):
    runs = stand_in_runs(tmp_path)
    shutil.rmtree(os.path.join(runs, "startup", "tt_27_vdd_0.3"))
    with pytest.raises(veriloga.ModelError, match="is missing"):
        veriloga.extracted(runs)


def test_fit_gives_the_card_the_extracted_output(tmp_path):
    parameters = veriloga.fit(veriloga.extracted(stand_in_runs(tmp_path)))
    lift = 3 * VIN * parameters["cpump"] / (parameters["cpump"] + parameters["cpar"])
    source = VIN + parameters["kvoc"] * lift
    resistance = parameters["krout"] * 3 / (2 * parameters["fclk"] * (parameters["cpump"] + parameters["cpar"]))
    say(f"fitted open-circuit output {source:.5f} V and output resistance {resistance / 1e3:.1f} kOhm")
    assert abs(source / (1 + resistance / parameters["rleak"]) - 1.43179) < 1e-6
    assert abs((1.43179 - 1.41366) / resistance - 100e-9) < 0.1e-9


def test_fit_writes_a_card_that_names_its_run(tmp_path):
    card = tmp_path / "pump_tt27.spice"
    say("fitting a card to the stand-in figures")
    code = veriloga.main(["fit", "--runs", stand_in_runs(tmp_path), "--command", "signoff sim stand-in",
                          "--commit", "0000000", "--date", "2026-12-24", "--card", str(card),
                          "--out", str(tmp_path / "out")])
    assert code == 0
    first = card.read_text().split("\n")[0]
    say(f"first line: {first}")
    assert first.startswith("* pump_tt27: generated by irolatch/veriloga.py from the values.csv of")
    assert "`signoff sim stand-in` on commit 0000000, 2026-12-24" in first and first.endswith("do not edit")
    committed = veriloga.card_parameters(veriloga.read_card()[0])
    fitted = veriloga.card_parameters(card.read_text())
    assert fitted.keys() == committed.keys()


# Tools and runs

def test_missing_openvaf_fails(tmp_path):
    with pytest.raises(veriloga.ModelError, match="not on PATH"):
        veriloga.compile_model(out=str(tmp_path), openvaf="openvaf-missing")


def test_compile_error_fails(tmp_path):
    with pytest.raises(veriloga.ModelError, match="OpenVAF failed"):
        veriloga.compile_model(os.path.join(CASES, "broken.va"), str(tmp_path))
    assert not (tmp_path / "pump.osdi").exists()


def test_missing_ngspice_fails(osdi, tmp_path, monkeypatch):
    deck = veriloga.model_deck("steady", veriloga.CARD, osdi)
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(veriloga.ModelError, match="ngspice is not on PATH"):
        veriloga.run_deck(deck, str(tmp_path / "run"))


def test_time_out_fails(osdi, tmp_path):
    deck = veriloga.model_deck("startup", veriloga.CARD, osdi)
    with pytest.raises(veriloga.ModelError, match="timed out"):
        veriloga.run_deck(deck, str(tmp_path / "run"), timeout=0.01)


def test_bench_that_prints_nothing_fails(osdi, tmp_path):
    deck = veriloga.model_deck(os.path.join(CASES, "silent.sp"), veriloga.CARD, osdi)
    output, seconds = veriloga.run_deck(deck, str(tmp_path / "run"))
    say(f"the silent bench ran in {seconds:.1f} s")
    with pytest.raises(veriloga.ModelError, match="printed no value of vout_v"):
        veriloga.bench_figures("steady", output, ["vout_v"], str(tmp_path / "run"))


def test_deck_without_the_pump_fails(tmp_path):
    deck = tmp_path / "empty.sp"
    deck.write_text("* no pump\nVin vin 0 0.4\n.end\n")
    with pytest.raises(veriloga.ModelError, match="0 times"):
        veriloga.model_deck(str(deck), veriloga.CARD, "pump.osdi")


def test_model_deck_keeps_the_outer_conditions():
    deck = veriloga.model_deck("steady", veriloga.CARD, "pump.osdi")
    lines = deck.split("\n")
    say("checking the model's steady deck")
    assert "Npump vin vout stop clkout 0 pump_tt27" in lines
    assert ".ic v(vout)={2*4*vdd/3}" in lines and "Vstop stop 0 pwl(0 {vdd} 1n {vdd} 2n 0)" in lines
    assert lines[lines.index(".control") + 1].startswith("pre_osdi ") and "set num_threads=1" in lines
    assert not [line for line in lines if "xdut" in line.lower() and not line.startswith("*")]
    assert "junctions.spice" not in deck


def test_inner_node_outside_a_let_fails(tmp_path):
    deck = tmp_path / "inner.sp"
    deck.write_text("* inner node\nxdut vin vout stop clkout 0 pump\n.control\nset num_threads=1\n"
                    "tran 1n 1u\nmeas tran top max v(xdut.q3)\n.endc\n.end\n")
    with pytest.raises(veriloga.ModelError, match="outside a let"):
        veriloga.model_deck(str(deck), veriloga.CARD, "pump.osdi")


def test_missing_card_fails(tmp_path):
    with pytest.raises(veriloga.ModelError, match="is missing"):
        veriloga.read_card(str(tmp_path / "pump_tt27.spice"))


# STOP and CLKOUT

def rises(times, levels, start, end):
    """CLKOUT rises through VIN / 2 between two times."""
    count = 0
    for index in range(1, len(times)):
        if start <= times[index] <= end and levels[index - 1] < VIN / 2 <= levels[index]:
            count += 1
    return count


def window(times, values, start, end):
    return [value for time, value in zip(times, values) if start <= time <= end]


def test_stop_parks_the_pump_and_clkout_toggles_while_running(osdi, tmp_path):
    deck = veriloga.model_deck(os.path.join(CASES, "stop.sp"), veriloga.CARD, osdi)
    folder = tmp_path / "run"
    veriloga.run_deck(deck, str(folder))
    lines = (folder / "stop_waveform").read_text().split("\n")
    assert lines[0].split() == ["time", "v(vout)", "v(clkout)", "i(vin)"]
    rows = [[float(cell) for cell in line.split()] for line in lines[1:] if line.strip()]
    times, vout, clkout, current = zip(*rows)
    frequency = veriloga.card_parameters(veriloga.read_card()[0])["fclk"]
    # Judge both parks and the run between them, a microsecond clear of each STOP edge
    # A parked pump only leaks, so VOUT never rises above its level at the window's start
    for name, start, end in (("first park", 0.1e-6, 9.9e-6), ("second park", 21e-6, 25e-6)):
        levels = window(times, vout, start, end)
        rise, droop = max(levels) - levels[0], levels[0] - min(levels)
        low = min(window(times, clkout, start, end))
        draw = max(-value for value in window(times, current, start, end))
        count = rises(times, clkout, start, end)
        say(f"{name}: VOUT rises {rise * 1e3:.4f} mV and droops {droop * 1e3:.3f} mV, CLKOUT down to {low:.3f} V"
            f" with {count} rises, VIN draws up to {draw * 1e9:.3f} nA")
        assert rise < 1e-6 and droop < 1e-3 and count == 0 and low > 0.95 * VIN and draw < 2e-9
    count = rises(times, clkout, 11e-6, 19e-6)
    top = window(times, vout, 19e-6, 20e-6)
    levels = window(times, clkout, 11e-6, 19e-6)
    draw = -sum(window(times, current, 18e-6, 19e-6)) / len(window(times, current, 18e-6, 19e-6))
    say(f"running: {count} CLKOUT rises in 8 us against {frequency * 8e-6:.1f} expected, CLKOUT from "
        f"{min(levels):.3f} V to {max(levels):.3f} V, VOUT up to {max(top):.4f} V, VIN draws {draw * 1e6:.3f} uA")
    assert abs(count - frequency * 8e-6) <= 1
    assert min(levels) < 0.05 * VIN and max(levels) > 0.95 * VIN
    assert max(top) > 1.3 and draw > 1e-6

"""Tests of the terminal-voltage check."""

import os
import subprocess
import sys

import pytest

from irolatch import corners, spice
from irolatch.checks import terminal_voltage
from irolatch.primitives import bootstrap

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
CASES = os.path.join(HERE, "cases", "terminal_voltage")
VIN = corners.VIN
LIMIT = terminal_voltage.LIMIT
NEAR = 0.001            # V, distance of the cases on either side of the limit


def say(message):
    print(f"test_terminal_voltage: {message}", flush=True)


def case(name):
    return os.path.join(CASES, name)


def write_table(path, columns, times=(0.0, 1e-9, 2e-9, 3e-9, 4e-9)):
    """Write a wrdata table of node voltages, one list of values a node."""
    names = ["time"] + [f"v({node})" for node in columns]
    with open(path, "w") as handle:
        handle.write(" ".join(f"{name:>16}" for name in names) + "\n")
        for index, moment in enumerate(times):
            row = [moment] + [columns[node][index] for node in columns]
            handle.write(" ".join(f"{value: .7e}" for value in row) + "\n")
    return str(path)


def pair_table(path, a, b):
    """Table of two.cir with node a peaking at 2 ns and node b at 3 ns."""
    return write_table(path, {"a": [0, 0.2, a, 0, 0], "b": [0, 0, 0, b, 0.1],
                              "xtop.inner_a": [0] * 5, "xtop.inner_b": [0] * 5})


def run_cli(*arguments):
    result = subprocess.run([sys.executable, "-m", "irolatch.checks.terminal_voltage", *arguments], cwd=ROOT,
                            capture_output=True, text=True, timeout=120)
    lines = result.stdout.strip().splitlines()
    say(f"command line exit {result.returncode}, last line: {lines[-1] if lines else '(none)'}")
    return result.returncode, lines


# ---------------------------------------------------------------- netlist

def test_flattener_names_nodes_as_ngspice_does():
    say("flattening nested.cir")
    circuit = terminal_voltage.flatten(case("nested.cir"))
    devices = {device.name: device for device in circuit.devices}
    assert sorted(devices) == ["xdut.xp1", "xdut.xstage1.xn1", "xdut.xstage1.xn2"]
    assert devices["xdut.xstage1.xn1"].nodes == ("out", "in", "xdut.xstage1.nseries", "0")
    assert devices["xdut.xstage1.xn2"].nodes == ("xdut.xstage1.nseries", "in", "0", "0")
    assert devices["xdut.xp1"].nodes == ("out", "in", "vin", "vin")
    assert devices["xdut.xp1"].kind == "p" and devices["xdut.xstage1.xn1"].kind == "n"
    assert (circuit.instances, circuit.others) == (2, 3)


def test_unparsed_netlist_line_fails():
    say("flattening unparsed.cir, which holds a bipolar line")
    with pytest.raises(terminal_voltage.TerminalVoltageError, match=r"unparsed.cir:4: cannot read the line 'Q1"):
        terminal_voltage.flatten(case("unparsed.cir"))


@pytest.mark.parametrize("text, words", [
    ("Xdut a b c nosuchcell\n", "neither a subcircuit"),
    ("Xm d g s sg13_lv_nmos w=1u l=1u\n", "3 nodes, 4 expected"),
    (".subckt c A\nXm A A 0 0 sg13_lv_nmos\n", "has no .ends"),
    (".subckt c A B\n.ends c\nXc a c\n", "gives 1 nodes to c"),
    (".lib somewhere\n", "only a .lib line"),
    (".funny card\n", "cannot read the card"),
])
def test_other_unreadable_netlists_fail(text, words):
    say(f"flattening a netlist that must fail with '{words}'")
    with pytest.raises(terminal_voltage.TerminalVoltageError, match=words):
        terminal_voltage.flatten("inline.cir", "* title\n" + text)


def test_missing_netlist_fails(tmp_path):
    say("flattening a netlist that does not exist")
    with pytest.raises(terminal_voltage.TerminalVoltageError, match="no such netlist"):
        terminal_voltage.flatten(str(tmp_path / "none.cir"))


# ---------------------------------------------------------------- limit

@pytest.mark.parametrize("peak, passes", [(LIMIT + NEAR, False), (LIMIT - NEAR, True)])
def test_limit(tmp_path, peak, passes):
    say(f"judging a device at {peak:.4f} V against {LIMIT:g} V")
    table = write_table(tmp_path / "waves.txt", {"in": [0] * 5, "out": [0, 0.4, peak, 0.4, 0],
                                                 "vin": [0.4] * 5, "xdut.xstage1.nseries": [0] * 5})
    found, problems = terminal_voltage.check(case("nested.cir"), table, 0.0, 4e-9)
    assert found[0].value == pytest.approx(peak, abs=1e-9)
    assert found[0].time == pytest.approx(2e-9)
    assert (problems == []) is passes


@pytest.mark.parametrize("peak, code, word", [(LIMIT + NEAR, 1, "FAIL"), (LIMIT - NEAR, 0, "PASS")])
def test_command_line_verdict(tmp_path, peak, code, word):
    say(f"running the command line on a device at {peak:.4f} V")
    table = write_table(tmp_path / "waves.txt", {"in": [0] * 5, "out": [0, 0.4, peak, 0.4, 0],
                                                 "vin": [0.4] * 5, "xdut.xstage1.nseries": [0] * 5})
    returned, lines = run_cli(case("nested.cir"), table, "--start", "0", "--stop", "4e-9")
    assert returned == code
    assert lines[-1].startswith(f"terminal voltage: {word}")


# ---------------------------------------------------------------- worst

@pytest.mark.parametrize("a, b, worst, moment", [(0.9, 0.7, "xtop.xa", 2e-9), (0.7, 0.9, "xtop.xb", 3e-9)])
def test_worst_in_both_orders(tmp_path, a, b, worst, moment):
    say(f"picking the worst of xtop.xa at {a} V and xtop.xb at {b} V")
    found, problems = terminal_voltage.check(case("two.cir"), pair_table(tmp_path / "waves.txt", a, b), 0.0, 4e-9)
    assert [peak.device.name for peak in found] == [worst, ({"xtop.xa", "xtop.xb"} - {worst}).pop()]
    assert found[0].value == pytest.approx(max(a, b))
    # Gate, source and body sit at 0 V, and a tie names the first of them
    assert found[0].pair == "d-g" and found[0].time == pytest.approx(moment)
    assert problems == []


def test_window_interpolates_its_ends(tmp_path):
    say("judging a window that ends halfway up an edge")
    table = pair_table(tmp_path / "waves.txt", 0.9, 0.7)
    found, _ = terminal_voltage.check(case("two.cir"), table, 0.0, 1.5e-9)
    assert found[0].device.name == "xtop.xa"
    assert found[0].value == pytest.approx(0.55)
    assert found[0].time == pytest.approx(1.5e-9)


# ---------------------------------------------------------------- bad inputs

def test_missing_node_fails(tmp_path):
    say("judging a table without the inner node of xtop.xb")
    table = write_table(tmp_path / "waves.txt", {"a": [0.1] * 5, "b": [0.1] * 5, "xtop.inner_a": [0] * 5})
    with pytest.raises(terminal_voltage.TerminalVoltageError, match="no column for 1 node: xtop.inner_b"):
        terminal_voltage.check(case("two.cir"), table, 0.0, 4e-9)
    returned, lines = run_cli(case("two.cir"), table, "--start", "0", "--stop", "4e-9")
    assert returned == 1 and "FAIL" in lines[-1] and "xtop.inner_b" in lines[-1]


def test_missing_table_fails(tmp_path):
    say("judging a table that does not exist")
    with pytest.raises(terminal_voltage.TerminalVoltageError, match="no such table"):
        terminal_voltage.check(case("two.cir"), str(tmp_path / "none.txt"), 0.0, 4e-9)
    returned, lines = run_cli(case("two.cir"), str(tmp_path / "none.txt"), "--start", "0", "--stop", "4e-9")
    assert returned == 1 and "FAIL" in lines[-1]


def test_garbled_table_fails():
    say("reading garbled.txt, which holds a value that is not a number")
    with pytest.raises(terminal_voltage.TerminalVoltageError, match=r"garbled.txt:4: a value is not a number"):
        terminal_voltage.read_table(case("garbled.txt"))
    returned, lines = run_cli(case("two.cir"), case("garbled.txt"), "--start", "0", "--stop", "3e-9")
    assert returned == 1 and "FAIL" in lines[-1]


@pytest.mark.parametrize("text, words", [
    ("", "no header"),
    ("time v(a)\n", "fewer than two time points"),
    ("time v(a)\n0 0\n1e-9\n", "1 values for 2 columns"),
    ("time v(a)\n0 0\n1e-9 nan\n", "not finite"),
    ("time v(a)\n1e-9 0\n0 0\n", "time runs backwards"),
    ("time v(a) time v(b)\n0 0 0 0\n1 0 1 0\n", "wr_singlescale"),
])
def test_other_bad_tables_fail(tmp_path, text, words):
    say(f"reading a table that must fail with '{words}'")
    path = tmp_path / "waves.txt"
    path.write_text(text)
    with pytest.raises(terminal_voltage.TerminalVoltageError, match=words):
        terminal_voltage.read_table(str(path))


@pytest.mark.parametrize("start, stop, words", [(2e-9, 2e-9, "is empty"), (3e-9, 1e-9, "is empty"),
                                                (0.0, 5e-9, "leaves the table")])
def test_empty_or_outside_window_fails(tmp_path, start, stop, words):
    say(f"judging the window {start:g} s to {stop:g} s")
    table = pair_table(tmp_path / "waves.txt", 0.9, 0.7)
    with pytest.raises(terminal_voltage.TerminalVoltageError, match=words):
        terminal_voltage.check(case("two.cir"), table, start, stop)


def test_netlist_without_devices_fails(tmp_path):
    say("judging a netlist with no MOS device")
    netlist = tmp_path / "empty.cir"
    netlist.write_text("* nothing\nVa a 0 0.4\n.end\n")
    with pytest.raises(terminal_voltage.TerminalVoltageError, match="no MOS device"):
        terminal_voltage.check(str(netlist), pair_table(tmp_path / "waves.txt", 0.9, 0.7), 0.0, 4e-9)


# ---------------------------------------------------------------- hand calculation

# Take CB1 and CB2 much larger than the cell's own capacitance at T1 and OUT,
# so that the hand value of the boosted T1 and OUT is 2 VIN within about 1%
HAND_CAP = 20.0         # um, side of CB1 and CB2
PERIOD = 1e-6
PERIODS = 4


def bootstrap_deck(circuit_nodes=()):
    """Bootstrap cell at tt_27 with ideal complementary inputs, first rising edge of IN at half a period."""
    params = bootstrap.Bootstrap(cap_w=HAND_CAP, cap_l=HAND_CAP)
    edge = PERIOD / 100
    lines = ["* Bootstrap cell for the terminal-voltage hand calculation",
             corners.corner("tt_27").header().rstrip("\n"),
             bootstrap.netlist(params, "bootstrap").rstrip("\n"),
             f"Vvin vin 0 {VIN}", "Vvss vss 0 0",
             f"Vin in 0 pulse(0 {VIN} {PERIOD / 2} {edge} {edge} {PERIOD / 2 - edge} {PERIOD})",
             f"Vinb inb 0 pulse({VIN} 0 {PERIOD / 2} {edge} {edge} {PERIOD / 2 - edge} {PERIOD})",
             "xdut in inb out outb vin vss bootstrap",
             ".control", "set num_threads=1", "set rndseed=1",
             f"tran {PERIOD / 1000:g} {PERIODS * PERIOD + PERIOD / 2:g} 0 {PERIOD / 1000:g}",
             "set wr_singlescale", "set wr_vecnames", "option numdgt=7",
             "wrdata waves.txt " + " ".join(f"v({node})" for node in circuit_nodes),
             "echo \"done = 1\"", ".endc", ".end", ""]
    return "\n".join(lines)


def test_bootstrapped_node_matches_hand_calculation(tmp_path):
    hand = 2 * VIN
    say(f"hand value of the boosted T1 and OUT: 2 VIN = {hand:.3f} V")
    nodes = [node for node in terminal_voltage.flatten("deck.cir", bootstrap_deck()).nodes() if node != terminal_voltage.GROUND]
    text = bootstrap_deck(nodes)
    say(f"running the bootstrap cell at tt_27 with {len(nodes)} nodes saved")
    spice.values(spice.run(text, str(tmp_path)), ["done"])

    # Judge the whole periods after the first
    start, stop = 1.5 * PERIOD, (PERIODS + 0.5) * PERIOD
    found, problems = terminal_voltage.check(str(tmp_path / "deck.cir"), str(tmp_path / "waves.txt"), start, stop)
    assert problems == []
    peaks = {peak.device.name: peak for peak in found}
    for name in ("xdut.xpb2", "xdut.xnb2"):
        peak = peaks[name]
        say(f"{name}: {peak.value:.4f} V across {peak.pair}, {peak.value / hand - 1:+.1%} from the hand value")
        assert peak.value == pytest.approx(hand, rel=0.10)
    say(f"worst {found[0].device.name}: {found[0].value:.4f} V across {found[0].pair}")
    assert found[0].value == pytest.approx(hand, rel=0.10)


def test_extracted_without_deck_fails(tmp_path):
    say("running the extracted bench on a deck that is not there")
    missing = str(tmp_path / "run.sp")
    assert terminal_voltage.extracted(["--deck", missing, "--out", str(tmp_path / "out")]) == 1


def test_extracted_deck_needs_a_control_block():
    say("swapping the control block of a deck that has none")
    with pytest.raises(terminal_voltage.TerminalVoltageError, match="no .control"):
        terminal_voltage.extracted_deck("* no control\nV1 a 0 0.4\n.end\n", 1e-6, 1e-9, ["a"])


def test_extracted_deck_saves_every_probe():
    say("swapping the control block for one that saves the probes")
    text = terminal_voltage.extracted_deck("V1 a 0 0.4\n.control\ntran 1n 1u\n.endc\n.end\n", 2e-6, 1e-9, ["a", "b"])
    assert "tran 1n 1u" not in text
    assert "wrdata waves.txt v(clk) v(a) v(b)" in text
    assert text.count(".control") == 1 and "set num_threads=1" in text


def test_extracted_garbled_deck_fails(tmp_path):
    say("running the extracted bench on a deck with an unread card")
    deck = tmp_path / "run.sp"
    deck.write_text("* garbled\n.bogus card\nV1 a 0 0.4\n.control\ntran 1n 1u\n.endc\n.end\n")
    assert terminal_voltage.extracted(["--deck", str(deck), "--out", str(tmp_path / "out")]) == 1


def test_extracted_deck_counts_periods_on_another_clock():
    say("saving CLKOUT first when it counts the periods")
    text = terminal_voltage.extracted_deck("V1 a 0 0.4\n.control\n.endc\n", 2e-6, 1e-9, ["a", "clkout"], "clkout")
    assert "wrdata waves.txt v(clkout) v(a)" in text

"""Clock bench and its junction include."""

import importlib.util
import os
import re
import shutil
import subprocess

import pytest

from irolatch import corners, junctions, library, spice
from irolatch.blocks import clockgen

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
GDS = os.path.join(ROOT, "build", "gds")
OUT = os.path.join(ROOT, "build", "clock_bench")

spec = importlib.util.spec_from_file_location("clock_include", os.path.join(ROOT, "benches", "clock_include.py"))
clock_include = importlib.util.module_from_spec(spec)
spec.loader.exec_module(clock_include)

LATENCIES = ("park_rises", "park_periods", "restart_periods")
FIGURES = ("fclk_mhz", "swing_pct", "duty_clk_pct", "duty_clkb_pct", "pin_uw", "parked", "cross_pct") + LATENCIES


def instance_lines(text):
    return [line for line in text.splitlines() if line.startswith("X")]


def nodes_of(lines):
    """Nodes of junction instance lines, without the model and sizes."""
    nodes = []
    for line in lines:
        words = [word for word in line.split()[1:] if "=" not in word]
        nodes += words[:-1]
    return nodes


def cells_text(names):
    """Schematic subcircuits of the bench's cells, clockgen from the include writer."""
    parts = [clock_include.schematic()]
    for name in names:
        with open(os.path.join(ROOT, "cells", f"{name}.spice")) as handle:
            parts.append(handle.read())
    return "\n".join(parts)


SUBCELLS = ("ring_oscillator", "stacked_inverter_tied", "stop_nor", "bootstrap", "bootstrap_final",
            "phase_generator", "buffers", "stacked_inverter_tied_n0p6_p3_l0p5", "stacked_inverter_tied_n1_p4_l0p5",
            "stacked_inverter_tied_n0p3_p0p6_l0p5", "cts_pair", "tub", "cap_array")


# ---------------------------------------------------------------- include

def test_include_claims_every_tub_and_well():
    print("writing the include from build/gds")
    text, count = clock_include.include(GDS)
    lines = instance_lines(text)
    expected = sum(len(library.CELLS[cell].claims()) if cell in library.CELLS else 1
                   for _, cell, _ in clockgen.instances())
    expected += 3 * len(library.CELLS["cts_pair"].claims())
    print(f"{len(lines)} junction lines, {count} counted, {expected} claimed by the cells")
    assert len(lines) == count == expected
    nodes = set(nodes_of(lines))
    for stage in (1, 2, 3):
        for net in ("BN1", "BN2", "WP1", "WP2"):
            assert f"xstage{stage}.{net}" in nodes
    for tub in ("xdut.XDRIVER.T2", "xdut.XBUFFERS.XBOOTSTRAP_A.T2", "xdut.XBUFFERS.XBOOTSTRAP_B.T2"):
        assert tub in nodes
    assert sum(" isolbox " in line for line in lines) == 3 + 6


def test_extracted_name_joins_levels():
    assert clock_include.extracted_name("xdut.XBUFFERS.XBOOTSTRAP_A.T2") == "xdut.xbuffers_xbootstrap_a_t2"
    assert clock_include.extracted_name("xdut.XDRIVER.T1") == "xdut.xdriver_t1"
    assert clock_include.extracted_name("xstage1.BN1") == "xstage1.bn1"
    assert clock_include.extracted_name("vin_clock") == "vin_clock"


LISTING = """* Junction nodes of {what}
{header}
{cells}
{instances}
{include}
.control
set num_threads=1
listing expand
op
.endc
.end
"""


def test_extracted_names_reach_the_extracted_buffers(tmp_path):
    print("extracting buffers with signoff")
    result = subprocess.run(["signoff", "extract", "signoff/pump.toml", "buffers", "--to", str(tmp_path)],
                            cwd=ROOT, capture_output=True, text=True, timeout=600)
    assert result.returncode == 0, result.stdout + result.stderr
    nets = {port: port.lower() for port in library.CELLS["buffers"].ports}
    lines, count = clock_include.measured(GDS, "xdut", "buffers", nets, "j_buffers")
    renamed = [clock_include.rename(line) for line in lines]
    own = [line.split()[0] for line in instance_lines("\n".join(renamed))]
    nodes = nodes_of(instance_lines("\n".join(renamed)))
    print(f"{count} junctions on {sorted(set(nodes))}")
    with open(tmp_path / "buffers.spice") as handle:
        extracted = handle.read()
    instances = ["xdut a b r1 clk clkb clkout vin vss buffers", "Va a 0 0", "Vb b 0 0.4", "Vr1 r1 0 0",
                 "Vvin vin 0 0.4", "Vvss vss 0 0"]
    deck = LISTING.format(what="the extracted buffers", header=corners.corner("tt_27").header(), cells=extracted,
                          instances="\n".join(instances), include="\n".join(renamed))
    output = spice.run(deck, str(tmp_path / "run"))
    floating = junctions.unattached(output, nodes, own)
    print(f"touched by nothing else: {floating}")
    assert floating == []


def test_schematic_names_reach_the_bench_nets(tmp_path):
    text, count = clock_include.include(GDS)
    lines = instance_lines(text)
    own = [line.split()[0] for line in lines]
    nodes = nodes_of(lines)
    with open(os.path.join(ROOT, "benches", "clock.sp")) as handle:
        bench = handle.read()
    circuit = bench[bench.index("Vclock"):bench.index("* Tub and well junctions")]
    deck = LISTING.format(what="the clock bench", header=corners.corner("tt_27").header(),
                          cells=cells_text(SUBCELLS), instances=circuit.replace("{vdd}", "0.4"), include=text)
    print(f"running ngspice on the schematic bench with {count} junctions")
    output = spice.run(deck, str(tmp_path / "run"))
    floating = junctions.unattached(output, nodes, own)
    print(f"touched by nothing else: {floating}")
    assert floating == []


def test_missing_layout_fails(tmp_path):
    print("writing the include from an empty folder")
    with pytest.raises(clock_include.IncludeError, match="missing"):
        clock_include.include(str(tmp_path))
    assert clock_include.main(["--gds", str(tmp_path), "--out", str(tmp_path / "out")]) == 1
    assert not os.path.exists(tmp_path / "out" / clock_include.INCLUDE)


def test_garbled_layout_fails(tmp_path):
    print("writing the include with a garbled cts_pair layout")
    for name in os.listdir(GDS):
        if name.endswith(".gds"):
            shutil.copy(os.path.join(GDS, name), tmp_path / name)
    # Write the garbled layout here, since the project ignores *.gds files in git
    (tmp_path / "cts_pair.gds").write_text("not a GDS file, a stand-in for one built layout\n")
    with pytest.raises(junctions.JunctionError):
        clock_include.include(str(tmp_path))


def test_unknown_name_form_fails():
    with pytest.raises(clock_include.IncludeError):
        clock_include.include(GDS, names="flat")


# ---------------------------------------------------------------- deck

CONFIG = """include = ["signoff/pump.toml"]

[[bench]]
name = "{name}"
deck = "{deck}"
"""


def run_bench(tmp_path, deck=None):
    """Run the clock deck, or a variant of it as a bench of its own, through signoff sim on the schematic at tt_27."""
    assert clock_include.main(["--gds", GDS, "--out", OUT]) == 0
    if deck is None:
        config, name = os.path.join(ROOT, "signoff", "pump.toml"), "clock"
    else:
        config, name = tmp_path / "scratch.toml", "clock_variant"
        config.write_text(CONFIG.format(name=name, deck=deck))
    print(f"running bench {name} at tt_27 with signoff sim")
    result = subprocess.run(["signoff", "sim", str(config), name, "--schematic", "--corner", "tt_27", "-j", "1",
                             "--out", str(tmp_path / "sim")], cwd=ROOT, capture_output=True, text=True, timeout=900)
    print(result.stdout[-2000:])
    log = tmp_path / "sim" / "spec" / name / "tt_27" / "run.log"
    assert log.is_file(), result.stdout + result.stderr
    return log.read_text()


def test_deck_prints_every_figure(tmp_path):
    output = run_bench(tmp_path)
    found = spice.values(output, FIGURES)
    print(found)
    assert 4 < found["fclk_mhz"] < 10
    assert found["parked"] == 1
    assert 45 < found["duty_clk_pct"] < 55 and 45 < found["duty_clkb_pct"] < 55


def test_parked_clock_prints_no_figure(tmp_path):
    with open(os.path.join(ROOT, "benches", "clock.sp")) as handle:
        text = handle.read()
    held = re.sub(r"(?m)^Vstop stop 0 .*$", "Vstop stop 0 {vdd}", text)
    held = held.replace("alter @vstop[pwl]", "* alter @vstop[pwl]")
    assert held != text
    deck = tmp_path / "held.sp"
    deck.write_text(held)
    output = run_bench(tmp_path, str(deck))
    assert "no figures" in output
    for name in FIGURES:
        with pytest.raises(spice.SimulationError):
            spice.values(output, [name])


# ---------------------------------------------------------------- park and restart

WAVEFORM = "  set wr_singlescale\n  set wr_vecnames\n  option numdgt=12\n  wrdata waves.txt v(stop) v(clk) v(clkb)\n"


class TableError(Exception):
    """A wrdata table that is missing or that cannot be read."""


def read_table(path):
    """Columns of a wrdata table with one time scale, by name."""
    try:
        with open(path) as handle:
            names = handle.readline().split()
            rows = [[float(word) for word in line.split()] for line in handle if line.strip()]
    except OSError as error:
        raise TableError(f"cannot read {path}: {error}") from error
    except ValueError as error:
        raise TableError(f"{path} holds a value that is not a number: {error}") from error
    if not rows or any(len(row) != len(names) for row in rows):
        raise TableError(f"{path} holds no rows or rows of the wrong length")
    columns = {name: [row[index] for row in rows] for index, name in enumerate(names)}
    for name in ("time", "v(stop)", "v(clk)", "v(clkb)"):
        if name not in columns:
            raise TableError(f"{path} has no column {name}")
    return columns


def crossings(time, level, threshold):
    """Crossings of the threshold as (time, rising), interpolated between samples."""
    found = []
    for t0, t1, v0, v1 in zip(time, time[1:], level, level[1:]):
        if (v0 > threshold) != (v1 > threshold):
            found.append((t0 + (threshold - v0) * (t1 - t0) / (v1 - v0), v1 > threshold))
    return found


def level_at(time, level, moment):
    """The level at a moment, interpolated between samples."""
    for t0, t1, v0, v1 in zip(time, time[1:], level, level[1:]):
        if t0 <= moment <= t1:
            return v0 if t1 == t0 else v0 + (moment - t0) * (v1 - v0) / (t1 - t0)
    raise TableError(f"the table does not reach {moment}")


def recount(path, period, threshold=0.2):
    """Park and restart figures of the clock deck recounted from its table, without the undecided ones."""
    columns = read_table(path)
    time = columns["time"]
    stop = crossings(time, columns["v(stop)"], threshold)
    clk = crossings(time, columns["v(clk)"], threshold)
    clkb = crossings(time, columns["v(clkb)"], threshold)
    rises = [moment for moment, rising in stop if rising]
    if not rises:
        return {}
    start = rises[0]
    falls = [moment for moment, rising in stop if not rising and moment > start]
    end = falls[0] if falls else time[-1]

    # Take the park from the last edge of either clock while STOP is high
    last = max([moment for moment, _ in clk + clkb if start < moment < end], default=start)
    settled = (last < end - period and level_at(time, columns["v(clk)"], end) < threshold
               and level_at(time, columns["v(clkb)"], end) > threshold)
    figures = {}
    if settled:
        figures["park_periods"] = (last - start) / period
    if settled or falls:
        figures["park_rises"] = sum(1 for moment, rising in clk if rising and start < moment < end)

    # Take the restart from the first CLK rise after STOP falls
    after = [moment for moment, rising in clk if rising and moment > end]
    if falls and after:
        figures["restart_periods"] = (after[0] - end) / period
    return figures


def write_table(path, signals, stop_at=100e-9, step=0.5e-9):
    """A wrdata table of piecewise-linear STOP, CLK and CLKB, each given by its corners."""
    def sample(corners, moment):
        for (t0, v0), (t1, v1) in zip(corners, corners[1:]):
            if t0 <= moment <= t1:
                return v0 + (moment - t0) * (v1 - v0) / (t1 - t0)
        return corners[-1][1]
    lines = ["time v(stop) v(clk) v(clkb)"]
    for index in range(int(round(stop_at / step)) + 1):
        moment = index * step
        lines.append(" ".join(f"{value:.12e}" for value in
                              [moment] + [sample(signals[name], moment) for name in ("stop", "clk", "clkb")]))
    path.write_text("\n".join(lines) + "\n")
    return path


# STOP high from 20.5 ns to 60.5 ns at VIN/2, with a period of 10 ns
STOP = [(0, 0), (20e-9, 0), (21e-9, 0.4), (60e-9, 0.4), (61e-9, 0)]


def test_recount_takes_a_late_clk_edge(tmp_path):
    print("recounting a table whose last edge while STOP is high is CLK's fall")
    clk = [(0, 0), (22e-9, 0), (23e-9, 0.4), (27e-9, 0.4), (28e-9, 0), (70e-9, 0), (71e-9, 0.4)]
    clkb = [(0, 0.4), (21e-9, 0.4), (22e-9, 0), (24e-9, 0), (25e-9, 0.4)]
    figures = recount(write_table(tmp_path / "waves.txt", {"stop": STOP, "clk": clk, "clkb": clkb}), 10e-9)
    print(figures)
    assert figures["park_rises"] == 1
    assert figures["park_periods"] == pytest.approx(0.7)
    assert figures["restart_periods"] == pytest.approx(1.0)


def test_recount_takes_a_late_clkb_edge(tmp_path):
    print("recounting a table whose last edge while STOP is high is CLKB's rise")
    clk = [(0, 0), (22e-9, 0), (23e-9, 0.4), (24e-9, 0.4), (25e-9, 0), (63e-9, 0), (64e-9, 0.4)]
    clkb = [(0, 0.4), (21e-9, 0.4), (22e-9, 0), (30e-9, 0), (31e-9, 0.4)]
    figures = recount(write_table(tmp_path / "waves.txt", {"stop": STOP, "clk": clk, "clkb": clkb}), 10e-9)
    print(figures)
    assert figures["park_rises"] == 1
    assert figures["park_periods"] == pytest.approx(1.0)
    assert figures["restart_periods"] == pytest.approx(0.3)


def test_recount_leaves_out_a_missing_restart(tmp_path):
    print("recounting a table whose CLK never rises after STOP falls")
    clk = [(0, 0), (100e-9, 0)]
    clkb = [(0, 0.4), (100e-9, 0.4)]
    figures = recount(write_table(tmp_path / "waves.txt", {"stop": STOP, "clk": clk, "clkb": clkb}), 10e-9)
    print(figures)
    assert figures == {"park_periods": 0, "park_rises": 0}


def test_recount_leaves_out_a_clock_that_never_parks(tmp_path):
    print("recounting a table whose CLK runs on while STOP is high")
    clk = [(0, 0)]
    for start in range(0, 100, 10):
        clk += [(start * 1e-9 + 2e-9, 0), (start * 1e-9 + 3e-9, 0.4), (start * 1e-9 + 7e-9, 0.4), (start * 1e-9 + 8e-9, 0)]
    clkb = [(0, 0.4), (100e-9, 0.4)]
    figures = recount(write_table(tmp_path / "waves.txt", {"stop": STOP, "clk": clk, "clkb": clkb}), 10e-9)
    print(figures)
    assert "park_periods" not in figures
    assert figures["park_rises"] == 4
    assert figures["restart_periods"] == pytest.approx(0.2)


def test_recount_raises_on_a_garbled_or_missing_table(tmp_path):
    print("recounting a garbled table, a table without STOP and a missing table")
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("time v(stop) v(clk) v(clkb)\n0 0.4 0 0.4\n1e-9 0.4 not-a-number 0.4\n")
    with pytest.raises(TableError):
        recount(garbled, 10e-9)
    short = tmp_path / "short.txt"
    short.write_text("time v(clk) v(clkb)\n0 0 0.4\n1e-9 0 0.4\n")
    with pytest.raises(TableError):
        recount(short, 10e-9)
    with pytest.raises(TableError):
        recount(tmp_path / "missing.txt", 10e-9)


@pytest.fixture(scope="module")
def waveform_run(tmp_path_factory):
    """One run at tt_27 of the clock deck that also writes STOP, CLK and CLKB of its main run."""
    tmp_path = tmp_path_factory.mktemp("waveform")
    with open(os.path.join(ROOT, "benches", "clock.sp")) as handle:
        text = handle.read()
    written = text.replace("  set main_run = 1\n", "  set main_run = 1\n" + WAVEFORM)
    assert written.count(WAVEFORM) == 1
    deck = tmp_path / "waves.sp"
    deck.write_text(written)
    output = run_bench(tmp_path, str(deck))
    return output, tmp_path / "sim" / "spec" / "clock_variant" / "tt_27" / "waves.txt"


def test_latencies_match_the_waveform(waveform_run):
    output, table = waveform_run
    found = spice.values(output, LATENCIES + ("fclk_mhz",))
    counted = recount(table, 1e-6 / found["fclk_mhz"])
    print(f"deck {found}")
    print(f"waveform {counted}")
    assert found["park_rises"] == counted["park_rises"]
    assert found["park_periods"] == pytest.approx(counted["park_periods"], abs=1e-4)
    assert found["restart_periods"] == pytest.approx(counted["restart_periods"], abs=1e-4)
    assert 0 < found["park_periods"] < 2 and 0 < found["restart_periods"] < 2


def test_stop_that_never_falls_prints_no_restart(tmp_path):
    with open(os.path.join(ROOT, "benches", "clock.sp")) as handle:
        text = handle.read()
    held = text.replace(" $&lower_at $&supply $&lowered_at 0 ]", " ]")
    assert held != text
    deck = tmp_path / "held_high.sp"
    deck.write_text(held)
    print("running the clock deck with STOP high from its rise to the end of the run")
    output = run_bench(tmp_path, str(deck))
    assert "STOP did not fall within the run" in output
    with pytest.raises(spice.SimulationError):
        spice.values(output, ["restart_periods"])
    found = spice.values(output, ["park_rises", "park_periods", "parked"])
    print(found)
    assert found["parked"] == 0

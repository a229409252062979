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

FIGURES = ("fclk_mhz", "swing_pct", "duty_clk_pct", "duty_clkb_pct", "pin_uw", "parked", "cross_pct")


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
            "phase_generator", "buffers", "stacked_inverter_tied_n0p6_p2p4_l0p5", "stacked_inverter_tied_n1_p4_l0p5",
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

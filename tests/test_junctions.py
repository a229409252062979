"""Tests of the junction include generator."""

import os
import random
import re
import shutil
import subprocess
import sys

import klayout.db as db
import pytest

from irolatch import junctions
from irolatch.primitives import tub

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
CASES = os.path.join(HERE, "cases", "junctions")
TIMEOUT = 300

# Place fixture tub and claim points, um
TUB_ORIGIN = (30.0, 10.0)
TUB_OUTER = (6.93, 9.13)     # NWell ring outside, the real tub's size
TUB_RING = 1.25              # NWell ring width, so the p-well is 4.43 x 6.63 um
TUB_INSET = 0.40             # nBuLay edge inside the outer NWell edge
TUB_POINT = (33.465, 14.565)
WELL_POINT = (2.0, 2.0)
ANNULUS_POINT = (40.5, 2.0)


def say(message):
    print(f"test_junctions: {message}", flush=True)


def draw_fixture(path, annulus=False):
    """Write the fixture GDS: one tub, one L-shaped n-well and, if asked, an n-well ring."""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("top")
    ring = layout.create_cell("ring")
    nwell = layout.layer(31, 0)
    buried = layout.layer(32, 0)

    # Draw tub in its own cell
    width, height = (round(v * 1000) for v in TUB_OUTER)
    band = round(TUB_RING * 1000)
    inset = round(TUB_INSET * 1000)
    ring.shapes(nwell).insert(db.Region(db.Box(0, 0, width, height)) - db.Region(db.Box(band, band, width - band, height - band)))
    ring.shapes(buried).insert(db.Box(inset, inset, width - inset, height - inset))
    top.insert(db.DCellInstArray(ring.cell_index(), db.DTrans(*TUB_ORIGIN)))

    # Draw L-shaped n-well from two overlapping boxes
    top.shapes(nwell).insert(db.Box(0, 0, 20000, 10000))
    top.shapes(nwell).insert(db.Box(0, 0, 10000, 20000))

    # Draw n-well ring without nBuLay
    if annulus:
        top.shapes(nwell).insert(db.Region(db.Box(40000, 0, 44000, 4000)) - db.Region(db.Box(41000, 1000, 43000, 3000)))
    layout.write(str(path))
    return str(path)


def fixture_claims(annulus=False):
    claims = [
        ("isolbox", TUB_POINT, {"isosub": "xdut.pw", "NWell": "xdut.nw", "bn": "xdut.sub"}),
        ("nwell", WELL_POINT, {"NWell": "xdut.nwp", "bn": "xdut.sub2"}),
    ]
    if annulus:
        claims.append(("nwell", ANNULUS_POINT, {"NWell": "ring", "bn": "0"}))
    return claims


def require_ngspice():
    path = shutil.which("ngspice")
    assert path, "ngspice is not on PATH"
    return path


def kit_spiceinit():
    root = os.environ.get("PDK_ROOT")
    assert root, "PDK_ROOT is not set"
    path = os.path.join(root, "ihp-sg13g2", "libs.tech", "ngspice", ".spiceinit")
    assert os.path.isfile(path), f"the IHP SG13G2 ngspice set-up is missing: {path}"
    return path


def run_ngspice(deck, folder, kit=False):
    """Run one deck in its own folder and return its output."""
    ngspice = require_ngspice()
    shutil.copy(os.path.join(CASES, deck), folder / deck)
    env = dict(os.environ, OMP_NUM_THREADS="1")
    if kit:
        # Copy the kit's .spiceinit, which finds the models through $PDK_ROOT/$PDK.
        # Set PDK here, since this machine's default PDK names another kit.
        shutil.copy(kit_spiceinit(), folder / ".spiceinit")
        env["PDK"] = "ihp-sg13g2"
    say(f"running ngspice on {deck} in {folder}")
    result = subprocess.run([ngspice, "-b", deck], cwd=folder, env=env, capture_output=True, text=True, timeout=TIMEOUT)
    output = result.stdout + result.stderr
    (folder / "ngspice.log").write_text(output)
    assert result.returncode == 0, f"ngspice failed on {deck}:\n{output[-3000:]}"
    for line in output.splitlines():
        assert not re.search(r"\berror\b", line, re.IGNORECASE), f"ngspice reported: {line}"
    return output


def values(output, names):
    """Read 'name = number' lines that ngspice printed."""
    found = {}
    for name in names:
        match = re.search(rf"^{name} = ([-+0-9.eE]+)", output, re.MULTILINE)
        assert match, f"ngspice printed no value of {name}"
        found[name] = float(match.group(1))
    return found


def test_rectangle_tub_measure(tmp_path):
    gds = draw_fixture(tmp_path / "fixture.gds", annulus=True)
    layout, cell = junctions.read(gds, "top")
    regions = junctions.measure(layout, cell)
    say(f"measured {len(regions)} regions")
    tubs = [r for r in regions if r.kind == "isolbox"]
    wells = sorted((r for r in regions if r.kind == "nwell"), key=lambda r: r.area)
    assert len(tubs) == 1 and len(wells) == 2

    # Check tub against its drawing
    found = tubs[0]
    assert found.size == pytest.approx(TUB_OUTER, abs=1e-9)
    assert found.outline.bbox().left == pytest.approx(TUB_ORIGIN[0], abs=1e-9)
    assert found.area == pytest.approx(6.93 * 9.13, abs=1e-6)            # 63.2709 um2
    assert found.perimeter == pytest.approx(2 * (6.93 + 9.13), abs=1e-6)  # 32.12 um
    assert found.inner_area == pytest.approx(4.43 * 6.63, abs=1e-6)       # 29.3709 um2
    assert found.inner_perimeter == pytest.approx(2 * (4.43 + 6.63), abs=1e-6)  # 22.12 um

    # Check n-well ring and L-shaped n-well
    assert wells[0].area == pytest.approx(16 - 4, abs=1e-6)
    assert wells[0].perimeter == pytest.approx(16 + 8, abs=1e-6)
    assert wells[1].area == pytest.approx(200 + 100, abs=1e-6)
    assert wells[1].perimeter == pytest.approx(80, abs=1e-6)

    # Check the written lines
    text, _ = junctions.generate(gds, "top", fixture_claims(annulus=True), report=say)
    lines = [line for line in text.splitlines() if not line.startswith("*")]
    assert lines == [
        "Xtop_isolbox1 xdut.pw xdut.nw xdut.sub isolbox l=6.93u w=9.13u aw=29.3709p pw=22.12u ab=63.2709p pb=32.12u",
        "Xtop_nwell1 xdut.nwp xdut.sub2 ddnwpsub l=20u w=20u ab=300p pb=80u",
        "Xtop_nwell2 ring 0 ddnwpsub l=4u w=4u ab=12p pb=24u",
    ]
    assert text.startswith(f"* top junctions: generated by irolatch/junctions.py from {gds}, cell top")
    assert "ddnwpsub" in text.split("\nX")[0] and "no plain n-well to substrate diode" in text


@pytest.mark.parametrize("case", ["missing claim", "claim on no region", "two claims on one region", "wrong kind", "point in a ring's hole"])
def test_claim_faults(tmp_path, case):
    gds = draw_fixture(tmp_path / "fixture.gds", annulus=True)
    claims = fixture_claims(annulus=True)
    expected = {
        "missing claim": "has no claim",
        "claim on no region": "hits no tub or n-well",
        "two claims on one region": "both name",
        "wrong kind": "is a nwell",
        "point in a ring's hole": "hits no tub or n-well",
    }[case]
    if case == "missing claim":
        claims = claims[:2]
    elif case == "claim on no region":
        claims.append(("nwell", (100.0, 100.0), {"NWell": "a", "bn": "0"}))
    elif case == "two claims on one region":
        claims.append(("nwell", (15.0, 5.0), {"NWell": "b", "bn": "0"}))
    elif case == "wrong kind":
        claims[1] = ("isolbox", WELL_POINT, {"isosub": "a", "NWell": "b", "bn": "0"})
    else:
        claims[2] = ("nwell", (42.0, 2.0), {"NWell": "ring", "bn": "0"})
    say(f"expecting '{expected}' for {case}")
    with pytest.raises(junctions.JunctionError, match=expected):
        junctions.generate(gds, "top", claims)


@pytest.mark.parametrize("claim, expected", [
    (("tub", (0, 0), {}), "is not one of"),
    (("nwell", (0,), {"NWell": "a", "bn": "0"}), "two numbers"),
    (("nwell", (0, 0), {"NWell": "a"}), "exactly"),
    (("nwell", (0, 0), {"NWell": "a b", "bn": "0"}), "not a SPICE node name"),
])
def test_bad_claim(claim, expected):
    with pytest.raises(junctions.JunctionError, match=expected):
        junctions.Claim.of(claim)


@pytest.mark.parametrize("case", ["missing", "empty", "garbled", "truncated", "no such cell"])
def test_bad_gds(tmp_path, case):
    path = tmp_path / "bad.gds"
    if case == "empty":
        path.write_bytes(b"")
    elif case == "garbled":
        generator = random.Random(1)
        path.write_bytes(bytes(generator.randrange(256) for _ in range(4096)))
    elif case == "truncated":
        whole = (tmp_path / "whole.gds")
        draw_fixture(whole)
        path.write_bytes(whole.read_bytes()[:300])
    elif case == "no such cell":
        draw_fixture(path)
    say(f"reading a {case} GDS")
    with pytest.raises(junctions.JunctionError):
        junctions.generate(str(path), "nocell" if case == "no such cell" else "top", fixture_claims())


def test_cell_without_wells(tmp_path):
    layout = db.Layout()
    cell = layout.create_cell("bare")
    cell.shapes(layout.layer(8, 0)).insert(db.Box(0, 0, 1000, 1000))
    layout.write(str(tmp_path / "bare.gds"))
    with pytest.raises(junctions.JunctionError, match="no NWell and no nBuLay"):
        junctions.generate(str(tmp_path / "bare.gds"), "bare", [])


def test_cell_without_wells_when_bare_is_allowed(tmp_path):
    say("listing a cell with no wells as bare")
    layout = db.Layout()
    cell = layout.create_cell("bare")
    cell.shapes(layout.layer(8, 0)).insert(db.Box(0, 0, 1000, 1000))
    layout.write(str(tmp_path / "bare.gds"))
    text, made = junctions.generate(str(tmp_path / "bare.gds"), "bare", [], bare=True)
    assert made == []
    assert [line for line in text.splitlines() if not line.startswith("*")] == []
    with pytest.raises(junctions.JunctionError, match="hits no tub or n-well"):
        junctions.generate(str(tmp_path / "bare.gds"), "bare", [("isolbox", (0.5, 0.5), {"isosub": "b", "NWell": "iso", "bn": "vss"})], bare=True)


def test_hand_calculation(tmp_path):
    gds = draw_fixture(tmp_path / "fixture.gds")
    text, made = junctions.generate(gds, "top", fixture_claims(), report=say)
    (tmp_path / "junctions.spice").write_text(text)
    output = run_ngspice("junction_ac.cir", tmp_path, kit=True)
    names = [f"c_{part}_{bias}" for bias in (0, 1) for part in ("pwell", "tub", "nwell")]
    simulated = values(output, names)

    def junction(cj, area, vj, mj, cjsw, perimeter, php, mjsw, bias):
        """Depletion capacitance in fF at a reverse bias in V."""
        return cj * area * (1 + bias / vj) ** -mj + cjsw * perimeter * (1 + bias / php) ** -mjsw

    # Tub geometry, p-well 4.43 x 6.63 um, ring 6.93 x 9.13 um
    inner_area, inner_perimeter = 29.3709, 22.12
    outer_area, outer_perimeter = 63.2709, 32.12
    # L-shaped n-well of 20 x 10 um and 10 x 20 um overlapping
    well_area, well_perimeter = 300.0, 80.0

    # Kit values in fF/um2, fF/um and V, from diodes.lib at xd = 0.
    # dpwdnw puts its sidewall on pw - 3 um, and ddnwpsub adds a fixed 14.4 um corner.
    def pwell(bias):
        return junction(0.9672, inner_area, 0.7312, 0.3436, 0.436, inner_perimeter - 3, 0.7036, 0.3234, bias)

    def substrate(area, perimeter, bias):
        body = junction(0.07013, area, 0.3357, 0.3874, 0.4713008, perimeter, 0.6372219, 0.2842892, bias)
        corner = junction(0.0, 0.0, 1.0, 1.0, 0.3898354, 14.4, 0.51, 0.3029153, bias)
        return body + corner

    # Expected, fF:   0 V    1 V
    #   pwell       36.744 27.389   (area 28.408 at 0 V, sidewall 8.336)
    #   tub         25.189 18.216   (area 4.437, sidewall 15.138, corner 5.614)
    #   nwell       64.357 45.195   (area 21.039, sidewall 37.704, corner 5.614)
    hand = {}
    for bias in (0, 1):
        hand[f"c_pwell_{bias}"] = pwell(bias)
        hand[f"c_tub_{bias}"] = substrate(outer_area, outer_perimeter, bias)
        hand[f"c_nwell_{bias}"] = substrate(well_area, well_perimeter, bias)
    assert hand["c_pwell_0"] == pytest.approx(36.744, abs=0.01)
    assert hand["c_tub_1"] == pytest.approx(18.216, abs=0.01)
    assert hand["c_nwell_1"] == pytest.approx(45.195, abs=0.01)
    for name in names:
        femto = simulated[name] * 1e15
        say(f"{name}: simulated {femto:.3f} fF, hand {hand[name]:.3f} fF")
        assert femto == pytest.approx(hand[name], rel=0.05), name

    # Check every junction node reached the stand-in cell
    nodes = [node for junction_ in made for node in junction_.nodes]
    own = [junction_.name for junction_ in made]
    assert junctions.unattached(output, nodes, own) == []


def test_hierarchy_deck(tmp_path):
    output = run_ngspice("hierarchy.cir", tmp_path)
    found = values(output, ["phase_n1", "phase_m1", "port_a"])
    # 1 kohm || 1 kohm is 500 ohm at n1 and at m1, so each pF gives -2 pi f R C = -3.1416e-3 rad
    one = -2 * 3.141593 * 1e6 * 500 * 1e-12
    say(f"phase at xdut.n1 {found['phase_n1']:.4e}, at xdut.x1.m1 {found['phase_m1']:.4e}, one pF {one:.4e}")
    assert found["phase_n1"] == pytest.approx(2 * one, rel=0.01)   # lower and upper case reach one node
    assert found["phase_m1"] == pytest.approx(one, rel=0.01)       # two levels down through an X element
    assert found["port_a"] == 0.0                                  # xdut.a is a new node, not the port
    nodes = ["xdut.n1", "XDUT.N1", "xdut.x1.m1", "xdut.a"]
    assert junctions.unattached(output, nodes, ["c1", "c2", "xcap", "r3"]) == ["xdut.a"]


def test_unattached_needs_listing():
    with pytest.raises(junctions.JunctionError, match="listing expand"):
        junctions.unattached("no listing here\n", ["xdut.n1"], [])


def test_bind():
    claims = [("isolbox", (1.0, 2.0), {"isosub": "b1", "NWell": "ISO", "bn": "VSS"})]
    bound = junctions.bind(claims, "xpair", {"ISO": "iso", "VSS": "0"})
    assert bound[0].nodes == {"isosub": "xpair.b1", "NWell": "iso", "bn": "0"}
    assert bound[0].point == (1.0, 2.0)


def test_real_tub(tmp_path):
    klayout = shutil.which("klayout")
    assert klayout, "klayout is not on PATH"
    root = os.environ.get("PDK_ROOT")
    assert root, "PDK_ROOT is not set"
    say("building the tub with klayout")
    env = dict(os.environ, KLAYOUT_PATH=os.path.join(root, "ihp-sg13g2", "libs.tech", "klayout"))
    result = subprocess.run([klayout, "-zz", "-r", "irolatch/build.py", "-rd", f"out={tmp_path}", "-rd", "cells=tub"],
                            cwd=ROOT, env=env, capture_output=True, text=True, timeout=TIMEOUT)
    assert result.returncode == 0 and "build: wrote" in result.stdout, result.stdout + result.stderr
    gds = tmp_path / "tub.gds"

    # Check measurement against the generator's own geometry
    geometry = tub.Geometry(tub.default_switch())
    dx, dy = -geometry.bbox[0], -geometry.bbox[1]
    well = [geometry.well[0] + dx, geometry.well[1] + dy, geometry.well[2] + dx, geometry.well[3] + dy]
    inner = geometry.inner
    layout, cell = junctions.read(str(gds), "tub")
    regions = junctions.measure(layout, cell)
    assert [r.kind for r in regions] == ["isolbox"]
    found = regions[0]
    box = found.outline.bbox()
    assert [box.left, box.bottom, box.right, box.top] == pytest.approx(well, abs=1e-6)
    assert found.area == pytest.approx((well[2] - well[0]) * (well[3] - well[1]), abs=1e-5)
    assert found.inner_area == pytest.approx((inner[2] - inner[0]) * (inner[3] - inner[1]), abs=1e-5)
    assert found.inner_perimeter == pytest.approx(2 * (inner[2] - inner[0] + inner[3] - inner[1]), abs=1e-5)

    # Run the command line on the case claims
    out = tmp_path / "tub.junctions.spice"
    command = [sys.executable, "-m", "irolatch.junctions", str(gds), "--cell", "tub",
               "--claims", os.path.join(CASES, "tub.claims.json"), "--out", str(out)]
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=TIMEOUT)
    print(result.stdout, flush=True)
    assert result.returncode == 0, result.stdout + result.stderr
    assert "junctions: found 1 tub(s) and 0 plain n-well(s)" in result.stdout
    lines = [line for line in out.read_text().splitlines() if not line.startswith("*")]
    assert len(lines) == 1 and lines[0].startswith("Xtub_isolbox1 bulk iso 0 isolbox ")

    # Fail the command line on a claim that hits nothing
    bad = tmp_path / "bad.claims.json"
    bad.write_text('[{"kind": "nwell", "point": [0, 0], "nodes": {"NWell": "a", "bn": "0"}}]\n')
    command[command.index("--claims") + 1] = str(bad)
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=TIMEOUT)
    assert result.returncode == 1 and "junctions: FAILED" in result.stderr, result.stdout + result.stderr

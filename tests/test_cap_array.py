"""Tests of the common-centroid capacitor array."""

import os
import random
import time

import pytest

from irolatch import kit, klayout_run, sizes
from irolatch.checks import centroid
from irolatch.primitives import cap_array
from irolatch.primitives.cap_array import CapArray

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
BUILD_TIME = 60         # s, drawing every cap_array cell, the largest included

# Layers that the array may use, drawing and pin and text layers alike
ALLOWED = {"Metal4", "Via4", "Metal5", "MIM", "Vmim", "TopVia1", "TopMetal1"}


def say(message):
    print(f"test_cap_array: {message}", flush=True)


@pytest.mark.parametrize("changes, words", [
    (dict(unit_w=-15.8), "unit_w = -15.8 um is negative"),
    (dict(unit_l=-15.8), "unit_l = -15.8 um is negative"),
    (dict(unit_w=15.802), "unit_w = 15.802 um is off the 0.005 um grid"),
    (dict(unit_l=15.803), "unit_l = 15.803 um is off the 0.005 um grid"),
    (dict(unit_w=7.195), "unit_w = 7.195 um is below the minimum of 7.2 um"),
    (dict(unit_l=2.995), "unit_l = 2.995 um is below the minimum of 3.0 um"),
    (dict(unit_w=40.005), "unit_w = 40.005 um is above the maximum of 40.0 um"),
    (dict(unit_l=40.005), "unit_l = 40.005 um is above the maximum of 40.0 um"),
    (dict(units=0), "units = 0 is below the minimum of 2"),
    (dict(units=-4), "units = -4 is below the minimum of 2"),
    (dict(units=10), "units = 10 is above the maximum of 8"),
    (dict(units=3), "units = 3 is odd"),
    (dict(units=4.0), "units must be a whole number, got 4.0"),
    (dict(units=True), "units must be a whole number, got True"),
    (dict(unit_w="15.8"), "unit_w must be a number of um, got '15.8'"),
    (dict(unit_l=None), "unit_l must be a number of um, got None"),
    (dict(unit_w=float("nan")), "unit_w = nan um is not a finite number"),
])
def test_rejects_bad_parameters(changes, words):
    say(f"rejecting {changes}")
    with pytest.raises(kit.ParameterError) as caught:
        CapArray(**changes)
    say(f"message: {caught.value}")
    assert words in str(caught.value)


def test_accepts_the_pump_sizes_and_the_ends_of_the_range():
    say("accepting the pump sizes and the range ends")
    pump = CapArray()
    assert (pump.unit_w, pump.unit_l, pump.units) == (sizes.PUMP_CAP_UNIT_W, sizes.PUMP_CAP_UNIT_L, sizes.PUMP_CAP_UNITS)
    assert pump.rows == 2
    for w, l, units in cap_array.SIZE_LIST.values():
        CapArray(w, l, units)
    assert cap_array.MAX_UNIT_W * cap_array.MAX_UNIT_L <= kit.RULES["MIM.g"]
    assert cap_array.MIN_UNIT_W * cap_array.MIN_UNIT_L >= kit.RULES["MIM.f"]


def test_netlist_writes_each_unit_top_plate_first():
    say("writing the netlist at the pump's sizes")
    lines = cap_array.netlist().splitlines()
    assert lines[0] == (".subckt cap_array P1 P1_BOTTOM Q1 Q1_BOTTOM P2 P2_BOTTOM "
                        "Q2 Q2_BOTTOM P3 P3_BOTTOM Q3 Q3_BOTTOM")
    assert lines[-1] == ".ends cap_array"
    body = lines[1:-1]
    assert len(body) == 6 * sizes.PUMP_CAP_UNITS
    for net in cap_array.CAPACITORS:
        for index in range(sizes.PUMP_CAP_UNITS):
            expected = f"X{net}_{index} {net} {net}_BOTTOM cap_cmim w=15.8u l=15.8u"
            assert expected in body, expected
    assert not any("m=" in line for line in lines)


def test_netlist_follows_the_parameters():
    say("writing the netlist of an uneven size")
    text = cap_array.netlist(CapArray(23.415, 11.07, 6), "cap_array_size9")
    lines = text.splitlines()
    assert lines[0].startswith(".subckt cap_array_size9 P1 P1_BOTTOM")
    assert lines[-1] == ".ends cap_array_size9"
    assert len(lines) == 2 + 36
    assert "XQ3_5 Q3 Q3_BOTTOM cap_cmim w=23.415u l=11.07u" in lines


def test_claims_are_empty():
    say("listing the claims")
    assert cap_array.claims() == []
    assert cap_array.claims(CapArray(7.2, 3.0, 2)) == []


def test_library_cells():
    say("listing the library cells")
    cells = cap_array.library_cells()
    assert list(cells) == ["cap_array", "cap_array_min", "cap_array_max",
                           "cap_array_size1", "cap_array_size2", "cap_array_size3"]
    assert [name for name, cell in cells.items() if cell.picture] == ["cap_array"]
    for name, cell in cells.items():
        assert cell.ports == cap_array.PORTS
        assert cell.tubs == 0
        assert cell.claims() == []
        assert cell.netlist().startswith(f".subckt {name} ")


def random_sizes(count, seed=20261223):
    """Accepted sizes drawn at random on the grid, by name."""
    rng = random.Random(seed)
    steps = [round(value / kit.GRID) for value in (cap_array.MIN_UNIT_W, cap_array.MAX_UNIT_W,
                                                   cap_array.MIN_UNIT_L, cap_array.MAX_UNIT_L)]
    sizes_found = {}
    for index in range(count):
        w = round(rng.randint(steps[0], steps[1]) * kit.GRID, 3)
        l = round(rng.randint(steps[2], steps[3]) * kit.GRID, 3)
        sizes_found[f"random{index + 1}"] = CapArray(w, l, rng.choice(range(cap_array.MIN_UNITS, cap_array.MAX_UNITS + 1, 2)))
    return sizes_found


SIZES = {"pump": CapArray(), **{suffix: CapArray(*size) for suffix, size in cap_array.SIZE_LIST.items()},
         **random_sizes(20)}


@pytest.mark.parametrize("suffix", list(SIZES))
def test_every_unit_pairs_with_one_point_symmetric_about_the_centre(suffix):
    params = SIZES[suffix]
    say(f"pairing units of {params}")
    geometry = cap_array.Geometry(params)
    centre_x, centre_y = geometry.centre()
    places = {}
    for name, _, _, _, x, y in geometry.units():
        places.setdefault(name, set()).add((round(2 * x + params.unit_w, 6), round(2 * y + params.unit_l, 6)))
    assert sorted(places) == sorted(cap_array.CAPACITORS)
    for name, doubled in places.items():
        assert len(doubled) == params.units
        for x, y in doubled:
            assert (round(4 * centre_x - x, 6), round(4 * centre_y - y, 6)) in doubled, name


def test_branches_of_each_stage_sit_side_by_side():
    say("checking the column order")
    upper = [cap_array.capacitor_of(1, column) for column in range(6)]
    lower = [cap_array.capacitor_of(0, column) for column in range(6)]
    assert upper == ["P1", "Q1", "P2", "Q2", "P3", "Q3"]
    assert lower == upper[::-1]


@pytest.mark.parametrize("suffix", list(SIZES))
def test_derived_coordinates_are_on_the_grid(suffix):
    params = SIZES[suffix]
    say(f"checking the grid of {params}")
    geometry = cap_array.Geometry(params)
    values = list(geometry.bbox)
    for _, half, column, _, x, y in geometry.units():
        values += [x, y, geometry.top_riser_x(half, column), geometry.metal4_riser_x(half, column)]
    for net in cap_array.TRACKS:
        values += [*geometry.track(net), geometry.track_centre(net)]
    for value in values:
        assert kit.on_grid(value), f"{value} is off the grid"


def shapes_by_layer(path):
    """Flat shapes of the top cell by kit layer name, and the top cell's texts."""
    import klayout.db as db

    from irolatch import gds

    layout, cell = gds.read_cell(path)
    names = {value: name for name, value in kit.LAYERS.items()}
    found = {}
    texts = []
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        region = db.Region(cell.begin_shapes_rec(index))
        key = names.get((info.layer, info.datatype), f"{info.layer}/{info.datatype}")
        if not region.is_empty():
            found[key] = region
        for shape in cell.shapes(index).each(db.Shapes.STexts):
            texts.append((key, shape.text_string))
    return layout, cell, found, texts


@pytest.fixture(scope="module")
def drawn(tmp_path_factory):
    """Draw every cap_array cell once with the kit's PCells."""
    out = tmp_path_factory.mktemp("cap_array_gds")
    names = ",".join(cap_array.library_cells())
    say(f"drawing {names} into {out}")
    start = time.monotonic()
    result = klayout_run.run(os.path.join(ROOT, "irolatch", "build.py"), {"out": out, "cells": names},
                             cwd=ROOT, timeout=600, capture=True)
    seconds = time.monotonic() - start
    print(result.stdout + result.stderr, flush=True)
    assert result.returncode == 0, "the build failed"
    say(f"drew the cells in {seconds:.1f} s")
    return out, seconds


def test_drawing_time(drawn):
    _, seconds = drawn
    say(f"drawing took {seconds:.1f} s, limit {BUILD_TIME} s")
    assert seconds < BUILD_TIME


@pytest.mark.parametrize("suffix", ["", *("_" + suffix for suffix in cap_array.SIZE_LIST)])
def test_drawn_cell(drawn, suffix):
    import klayout.db as db

    folder, _ = drawn
    name = f"cap_array{suffix}"
    params = CapArray() if not suffix else CapArray(*cap_array.SIZE_LIST[suffix[1:]])
    geometry = cap_array.Geometry(params)
    path = os.path.join(str(folder), f"{name}.gds")
    say(f"reading {path}")
    layout, cell, found, texts = shapes_by_layer(path)

    # Check origin and size
    box = cell.dbbox()
    width = geometry.bbox[2] - geometry.bbox[0]
    height = geometry.bbox[3] - geometry.bbox[1]
    say(f"{name}: {box.width():.3f} x {box.height():.3f} um")
    assert (round(box.left, 6), round(box.bottom, 6)) == (0.0, 0.0)
    assert (round(box.width(), 6), round(box.height(), 6)) == (round(width, 6), round(height, 6))

    # Check layers
    bases = {key.split(".")[0] for key in found}
    say(f"{name}: layers {sorted(found)}")
    assert bases <= ALLOWED, f"unexpected layers {sorted(bases - ALLOWED)}"

    # Check units
    mim = found["MIM"].merged()
    assert mim.count() == 6 * params.units
    for polygon in mim.each():
        assert polygon.is_box()
        assert (polygon.bbox().width(), polygon.bbox().height()) == (kit.dbu(params.unit_w), kit.dbu(params.unit_l))

    # Keep Metal4 in the channel
    assert (found["Metal4"] & mim).is_empty(), "Metal4 runs under a unit"
    channel = db.Region(db.Box(0, kit.dbu(geometry.half - geometry.bbox[1]),
                               kit.dbu(width), kit.dbu(geometry.upper - geometry.bbox[1])))
    assert (found["Metal4"] - channel).is_empty(), "Metal4 outside the channel"

    # Check grid
    for key, region in found.items():
        for polygon in region.each():
            for point in polygon.each_point_hull():
                assert point.x % 5 == 0 and point.y % 5 == 0, f"{key} point {point} is off the grid"

    # Check port labels
    labels = sorted(text for key, text in texts)
    assert labels == sorted(cap_array.PORTS)
    assert {key for key, _ in texts} == {"Metal5.text"}


@pytest.mark.parametrize("suffix", ["", *("_" + suffix for suffix in cap_array.SIZE_LIST)])
def test_drawn_cell_passes_the_centroid_check(drawn, suffix, capsys):
    folder, _ = drawn
    path = os.path.join(str(folder), f"cap_array{suffix}.gds")
    say(f"checking the centroids of {path}")
    code = centroid.main([path, "--expect-capacitors", "6"])
    output = capsys.readouterr().out
    print(output, flush=True)
    assert code == 0
    assert "bottom plate labels, not judged: P1_BOTTOM, P2_BOTTOM, P3_BOTTOM, Q1_BOTTOM, Q2_BOTTOM, Q3_BOTTOM" in output
    assert output.strip().splitlines()[-1].startswith("centroid: PASS: 6 capacitors, worst offset 0.00000 um at ")


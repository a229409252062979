"""Tests of the LEF abstract."""

import pytest

from irolatch import kit, lef

PORTS = ["VIN", "VOUT", "STOP", "CLKOUT", "VSS"]


def say(message):
    print(f"test_lef: {message}", flush=True)


def block(path, labels=None, extra=(), origin=(0, 0), name="pump"):
    """Write a small pump-named GDS with one Metal3 wire per port and its label."""
    import klayout.db as db

    layout = db.Layout()
    layout.dbu = kit.DBU
    cell = layout.create_cell(name)
    metal = layout.layer(*kit.LAYERS["Metal3"])
    text = layout.layer(*kit.LAYERS["Metal3.text"])
    x0, y0 = origin
    for index, port in enumerate(PORTS):
        y = y0 + 2.0 * index
        cell.shapes(metal).insert(db.DBox(x0, y, x0 + 10.0, y + 0.5))
    for port, (x, y) in (labels or {p: (x0 + 5.0, y0 + 2.0 * i + 0.25) for i, p in enumerate(PORTS)}).items():
        cell.shapes(text).insert(db.DText(port, db.DTrans(db.DVector(x, y))))
    for layer, box in extra:
        cell.shapes(layout.layer(*kit.LAYERS[layer])).insert(db.DBox(*box))
    layout.write(str(path))
    return str(path)


def rects(text, section):
    """RECT lines of one PIN or of one OBS layer, as tuples."""
    lines = text.splitlines()
    start = lines.index(section)
    found = []
    for line in lines[start + 1:]:
        line = line.strip()
        if line.startswith("RECT"):
            found.append(tuple(float(v) for v in line.split()[1:5]))
        elif line.startswith(("END", "LAYER")) and found:
            break
    return found


def test_pins_lie_on_their_labelled_wires(tmp_path):
    say("writing the abstract of a five-wire block")
    text = lef.abstract(block(tmp_path / "pump.gds"))
    for index, port in enumerate(PORTS):
        y = 2.0 * index
        assert rects(text, f"  PIN {port}") == [(0.0, y, 10.0, y + 0.5)], port
    assert "SIZE 10 BY 8.5 ;" in text
    assert "PIN VIN\n    DIRECTION INOUT ;\n    USE POWER ;" in text
    assert "PIN VSS\n    DIRECTION INOUT ;\n    USE GROUND ;" in text


def test_pins_follow_the_port_order(tmp_path):
    text = lef.abstract(block(tmp_path / "pump.gds"))
    positions = [text.index(f"  PIN {port}\n") for port in PORTS]
    say(f"pin positions {positions}")
    assert positions == sorted(positions)


def test_obstruction_covers_other_metal(tmp_path):
    say("adding a Metal2 plate and a Metal3 wire of no pin")
    path = block(tmp_path / "pump.gds", extra=[("Metal2", (0, 0, 4, 4)), ("Metal3", (12, 0, 13, 9.5))])
    text = lef.abstract(path)
    assert rects(text, "    LAYER Metal2 ;") == [(0.0, 0.0, 4.0, 4.0)]
    assert (12.0, 0.0, 13.0, 9.5) in rects(text, "    LAYER Metal3 ;")


def test_narrow_gap_closes_and_a_wider_one_stays(tmp_path):
    say("two Metal2 plates 0.62 um apart, two more 0.63 um apart")
    path = block(tmp_path / "pump.gds", extra=[
        ("Metal2", (0, 0, 2, 2)), ("Metal2", (2.62, 0, 4, 2)),
        ("Metal2", (0, 4, 2, 6)), ("Metal2", (2.63, 4, 4, 6))])
    found = rects(lef.abstract(path), "    LAYER Metal2 ;")
    say(f"Metal2 obstruction {found}")
    assert (0.0, 0.0, 4.0, 2.0) in found
    assert (0.0, 4.0, 2.0, 6.0) in found and (2.63, 4.0, 4.0, 6.0) in found


def test_missing_label_fails(tmp_path):
    labels = {p: (5.0, 2.0 * i + 0.25) for i, p in enumerate(PORTS) if p != "STOP"}
    with pytest.raises(lef.LefError, match="no metal label for pin STOP"):
        lef.abstract(block(tmp_path / "pump.gds", labels=labels))


def test_label_off_metal_fails(tmp_path):
    labels = {p: (5.0, 2.0 * i + 0.25) for i, p in enumerate(PORTS)}
    labels["VOUT"] = (20.0, 20.0)
    with pytest.raises(lef.LefError, match="label VOUT on Metal3 lies on no Metal3"):
        lef.abstract(block(tmp_path / "pump.gds", labels=labels, extra=[("Metal1", (0, 0, 21, 21))]))


def test_block_off_the_origin_fails(tmp_path):
    with pytest.raises(lef.LefError, match="not at the origin"):
        lef.abstract(block(tmp_path / "pump.gds", origin=(1.0, 0.0)))


def test_cell_without_a_pin_list_fails(tmp_path):
    with pytest.raises(lef.LefError, match="has no pin list"):
        lef.abstract(block(tmp_path / "other.gds", name="other"))


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "pump.gds"
    path.write_bytes(b"not a layout")
    assert lef.main([str(path), "--out", str(tmp_path / "pump.lef")]) == 1
    assert not (tmp_path / "pump.lef").exists()


def test_missing_file_fails(tmp_path):
    assert lef.main([str(tmp_path / "none.gds"), "--out", str(tmp_path / "pump.lef")]) == 1


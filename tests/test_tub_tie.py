"""Tie check of the tub isolation rings."""

import os

import klayout.db as db

from irolatch.checks import tub_tie

DBU = 0.001
LAYERS = {"Activ": (1, 0), "Cont": (6, 0), "Metal1": (8, 0), "Metal1.text": (8, 25), "NWell": (31, 0),
          "nBuLay": (32, 0)}


def box(x1, y1, x2, y2):
    return db.Box(int(x1 / DBU), int(y1 / DBU), int(x2 / DBU), int(y2 / DBU))


def add(cell, name, shape):
    cell.shapes(cell.layout().layer(*LAYERS[name])).insert(shape)


def draw_tub(cell, x, tied, name="ISO"):
    """An NWell ring over nBuLay with an n+ tap, tied to a label when asked."""
    add(cell, "nBuLay", box(x + 0.4, 0.4, x + 5.6, 7.6))
    add(cell, "NWell", db.Region(box(x, 0, x + 6, 8)) - db.Region(box(x + 1.25, 1.25, x + 4.75, 6.75)))
    add(cell, "Activ", box(x + 0.24, 0.24, x + 1.01, 7.76))
    add(cell, "Metal1", box(x + 0.24, 0.24, x + 1.01, 7.76))
    if tied:
        add(cell, "Cont", box(x + 0.5, 3.9, x + 0.66, 4.06))
    add(cell, "Metal1.text", db.Text(name, db.Trans(db.Point(int((x + 0.6) / DBU), int(4.0 / DBU)))))


def write(path, tubs):
    layout = db.Layout()
    layout.dbu = DBU
    cell = layout.create_cell("top")
    for index, tied in enumerate(tubs):
        draw_tub(cell, index * 10.0, tied)
    layout.write(str(path))
    return str(path)


def test_tied_ring_passes(tmp_path, capsys):
    print("checking a tied ring")
    assert tub_tie.main([write(tmp_path / "tied.gds", [True]), "--net", "ISO", "--expect-tubs", "1"]) == 0
    assert "tub tie: PASS" in capsys.readouterr().out


def test_floating_ring_fails(tmp_path, capsys):
    print("checking a ring whose tap has no contact")
    assert tub_tie.main([write(tmp_path / "floating.gds", [False]), "--net", "ISO"]) == 1
    assert "not tied to a label ISO" in capsys.readouterr().out


def test_one_floating_ring_of_two_fails_in_both_orders(tmp_path, capsys):
    for order in ([True, False], [False, True]):
        print(f"checking two rings tied as {order}")
        assert tub_tie.main([write(tmp_path / "pair.gds", order), "--net", "ISO", "--expect-tubs", "2"]) == 1
        ring = order.index(False) + 1
        assert f"ring {ring} is not tied" in capsys.readouterr().out


def test_wrong_net_name_fails(tmp_path):
    print("checking a tied ring against another net name")
    assert tub_tie.main([write(tmp_path / "tied.gds", [True]), "--net", "VOUT"]) == 1


def test_wrong_ring_count_fails(tmp_path):
    print("checking a ring count that differs")
    assert tub_tie.main([write(tmp_path / "tied.gds", [True]), "--net", "ISO", "--expect-tubs", "2"]) == 1


def test_no_ring_fails(tmp_path):
    print("checking a cell with no ring")
    layout = db.Layout()
    layout.create_cell("top")
    layout.write(str(tmp_path / "empty_cell.gds"))
    assert tub_tie.main([str(tmp_path / "empty_cell.gds"), "--net", "ISO"]) == 1


def test_missing_empty_and_garbled_files_fail(tmp_path):
    print("checking missing, empty and garbled files")
    (tmp_path / "empty.gds").write_bytes(b"")
    (tmp_path / "garbled.gds").write_bytes(bytes(range(256)) * 4)
    for name in ("missing.gds", "empty.gds", "garbled.gds"):
        assert tub_tie.main([str(tmp_path / name), "--net", "ISO"]) == 1


def test_missing_net_argument_fails(tmp_path):
    print("checking without --net")
    assert tub_tie.main([write(tmp_path / "tied.gds", [True])]) == 1


def test_real_cells_pass(built_gds):
    for cell, net, count in (("tub", "ISO", 1), ("cts_pair", "VOUT", 2)):
        print(f"checking the real {cell}")
        path = os.path.join(str(built_gds), f"{cell}.gds")
        assert tub_tie.main([path, "--net", net, "--expect-tubs", str(count)]) == 0


def write_named(path, names):
    """Tied rings, one on each named net."""
    layout = db.Layout()
    layout.dbu = DBU
    cell = layout.create_cell("top")
    for index, name in enumerate(names):
        draw_tub(cell, index * 10.0, True, name)
    layout.write(str(path))
    return str(path)


def test_rings_on_two_nets_pass_with_their_counts(tmp_path):
    print("checking rings on VOUT and VIN against VOUT:2,VIN:1")
    path = write_named(tmp_path / "two.gds", ["VOUT", "VIN", "VOUT"])
    assert tub_tie.main([path, "--net", "VOUT:2,VIN:1", "--expect-tubs", "3"]) == 0


def test_rings_on_two_nets_fail_a_count_off_by_one(tmp_path):
    for nets in ("VOUT:1,VIN:2", "VOUT:3,VIN:0"):
        print(f"checking rings on VOUT, VIN and VOUT against {nets}")
        path = write_named(tmp_path / "two.gds", ["VOUT", "VIN", "VOUT"])
        assert tub_tie.main([path, "--net", nets, "--expect-tubs", "3"]) == 1


def test_ring_on_an_unnamed_net_fails(tmp_path):
    print("checking a ring on ISO against VOUT:1,VIN:1")
    path = write_named(tmp_path / "two.gds", ["VOUT", "ISO"])
    assert tub_tie.main([path, "--net", "VOUT:1,VIN:1", "--expect-tubs", "2"]) == 1


def test_garbled_net_list_fails(tmp_path):
    for nets in ("VOUT:x", ":2", "VOUT:2,,VIN:1"):
        print(f"checking the garbled net list {nets!r}")
        assert tub_tie.main([write(tmp_path / "tied.gds", [True]), "--net", nets]) == 1

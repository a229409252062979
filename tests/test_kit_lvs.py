"""LVS against the kit's KLayout deck."""

import os

from irolatch import kit_lvs, sizes

PASS_LOG = "| Outcome          | Comparison mode: PASS (netlists match).                      |"
FAIL_LOG = "| Outcome          | Comparison mode: FAIL (netlists do not match).               |"
CELLS = os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "cells")


def test_to_cdl_rewrites_kit_devices_only():
    print("rewriting kit devices as M elements")
    text = "XMSW D G S B sg13_lv_nmos w=10u l=0.13u ng=2\nXN1 IN Q P P BN1 VOUT VSS tub\n"
    lines = kit_lvs.to_cdl(text).splitlines()
    assert lines[0].startswith("MMSW D G S B sg13_lv_nmos")
    assert lines[1] == "XN1 IN Q P P BN1 VOUT VSS tub"


def test_to_cdl_rewrites_kit_capacitors():
    print("rewriting cap_cmim calls as C elements")
    text = "XCB1 T1 IN cap_cmim w=8.3u l=8.3u\nXCELL A B C cap_cmim_like\n"
    lines = kit_lvs.to_cdl(text).splitlines()
    assert lines[0] == "CCB1 T1 IN cap_cmim w=8.3u l=8.3u"
    assert lines[1] == "XCELL A B C cap_cmim_like"


def test_outcome_reads_pass_and_fail():
    print("reading the deck's outcome")
    assert kit_lvs.outcome(PASS_LOG) == (True, "Comparison mode: PASS (netlists match).")
    assert kit_lvs.outcome(FAIL_LOG)[0] is False
    assert kit_lvs.outcome(PASS_LOG + "\n" + FAIL_LOG)[0] is False
    assert kit_lvs.outcome(FAIL_LOG + "\n" + PASS_LOG)[0] is True


def test_outcome_fails_on_missing_or_garbled_output():
    print("reading empty and garbled output")
    assert kit_lvs.outcome("")[0] is False
    assert kit_lvs.outcome("\x00\x17 Outcome PASS")[0] is False
    assert kit_lvs.outcome("| Outcome | Comparison mode: PASS (netlists match) |")[0] is False


def schematic():
    texts = [open(os.path.join(CELLS, name)).read() for name in sorted(os.listdir(CELLS)) if name.endswith(".spice")]
    return "\n".join(texts)


def test_real_cells_match(built_gds, tmp_path):
    for cell in ("tub", "cts_pair"):
        print(f"comparing {cell} with the kit's deck")
        passed, reason = kit_lvs.run_cell(cell, str(built_gds / f"{cell}.gds"), schematic(), str(tmp_path / cell))
        assert passed, reason


def test_wrong_auxiliary_width_fails(built_gds, tmp_path):
    wrong = sizes.AUX_NMOS_W * 2
    print(f"comparing the tub with a schematic whose auxiliary device is {wrong:g} um")
    text = schematic().replace(f"XMAUX B G TIE B sg13_lv_nmos w={sizes.AUX_NMOS_W:g}u",
                               f"XMAUX B G TIE B sg13_lv_nmos w={wrong:g}u")
    assert text != schematic()
    passed, reason = kit_lvs.run_cell("tub", str(built_gds / "tub.gds"), text, str(tmp_path / "tub"))
    assert not passed, reason


def test_swapped_bulk_fails(built_gds, tmp_path):
    print("comparing the tub with a schematic whose switch bulk is on VSS")
    text = schematic().replace("XMSW D G S B sg13_lv_nmos", "XMSW D G S VSS sg13_lv_nmos")
    passed, reason = kit_lvs.run_cell("tub", str(built_gds / "tub.gds"), text, str(tmp_path / "tub"))
    assert not passed, reason


def test_missing_layout_fails(tmp_path):
    print("comparing a missing layout")
    passed, reason = kit_lvs.run_cell("tub", str(tmp_path / "none.gds"), schematic(), str(tmp_path / "run"))
    assert not passed
    assert "missing" in reason


def test_main_fails_without_schematics(tmp_path, capsys):
    print("running with an empty schematic folder")
    assert kit_lvs.main(["tub", "--gds", str(tmp_path), "--schematics", str(tmp_path), "--out", str(tmp_path / "o")]) == 1
    assert "kit lvs: FAIL" in capsys.readouterr().out


def test_main_fails_when_one_of_two_cells_fails_in_either_order(built_gds, tmp_path, capsys):
    for cells in (["tub", "missing_cell"], ["missing_cell", "tub"]):
        print(f"comparing {cells} side by side")
        code = kit_lvs.main([*cells, "--gds", str(built_gds), "--schematics", CELLS, "--out", str(tmp_path / "o"), "--jobs", "2"])
        text = capsys.readouterr().out
        assert code == 1
        assert "kit lvs: tub PASS" in text
        assert "kit lvs: FAIL: missing_cell" in text


def test_hierarchical_finds_placed_subcircuits():
    print("telling a block that places a subcircuit from a cell of kit devices")
    text = (".subckt inner A Y VIN VSS\nXN1 Y A VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1\n.ends inner\n"
            ".subckt block A Y VIN VSS\nX1 A Y VIN VSS inner\n.ends block\n")
    assert kit_lvs.hierarchical("block", text)
    assert not kit_lvs.hierarchical("inner", text)
    assert not kit_lvs.hierarchical("missing", text)
    print("ignoring a call of a subcircuit that the text does not hold")
    assert not kit_lvs.hierarchical("outer", ".subckt outer A B\nX1 A B nokit_cell\n.ends outer\n")


def test_blocks_below_a_cell_are_inlined():
    print("inlining a block that places a cell of its own, and keeping a cell of kit devices")
    text = (".subckt leaf A Y\nXN1 Y A 0 0 sg13_lv_nmos w=1u l=0.13u ng=1\n.ends leaf\n"
            ".subckt block A Y\nX1 A MID leaf\nX2 MID Y leaf\n.ends block\n"
            ".subckt top IN OUT\nXB IN OUT block\nXL OUT IN leaf\n.ends top\n")
    circuits = kit_lvs.subcircuits(text)
    assert sorted(circuits) == ["block", "leaf", "top"]
    assert kit_lvs.blocks("top", circuits) == {"block"}
    assert kit_lvs.blocks("block", circuits) == set()
    flat = kit_lvs.flatten_schematic("top", text, {"block"})
    body = flat.split(".subckt top IN OUT\n")[1].split(".ends top")[0].split("\n")
    print(f"inlined body: {body}")
    assert "XB_1 IN XB_MID leaf" in body
    assert "XB_2 XB_MID OUT leaf" in body
    assert "XL OUT IN leaf" in body
    assert ".subckt block A Y" in flat

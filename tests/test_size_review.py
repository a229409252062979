"""Random-size review of the generators."""

import pytest

from irolatch import size_review


def test_same_seed_draws_the_same_cells():
    print("drawing twice with seed 7")
    first, first_mim = size_review.draw(7, 3)
    second, second_mim = size_review.draw(7, 3)
    assert list(first) == list(second)
    assert first_mim == second_mim
    assert [cell.netlist() for cell in first.values()] == [cell.netlist() for cell in second.values()]


def test_other_seeds_draw_other_sizes():
    print("drawing with seeds 7 and 8")
    assert size_review.draw(7, 2)[0]["review_pair0"].netlist() != size_review.draw(8, 2)[0]["review_pair0"].netlist()


def test_every_primitive_is_drawn_and_every_pair_has_its_tub():
    print("drawing three sizes of every primitive")
    cells, mim = size_review.draw(11, 3)
    for kind in ("tub", "pair", "stage", "bootstrap", "array"):
        assert [name for name in cells if name.startswith(f"review_{kind}")] == [f"review_{kind}{i}" for i in range(3)]
    for index in range(3):
        assert f" review_tub{index}\n" in cells[f"review_pair{index}"].netlist()
    assert set(mim) == {f"review_{kind}{i}" for kind in ("bootstrap", "array") for i in range(3)}


@pytest.mark.parametrize("order", [("review_array0", "review_array1"), ("review_array1", "review_array0")])
def test_batches_keep_mim_under_the_limit_in_either_order(order):
    print(f"splitting {order} with 60,000 and 90,000 um2 of MIM")
    mim = {"review_array0": 60000.0, "review_array1": 90000.0}
    names = ["review_tub0", "review_pair0", *order]
    runs = size_review.batches(names, mim, limit=120000.0)
    assert len(runs) == 2
    for run in runs:
        assert sum(mim.get(name, 0.0) for name in run) <= 120000.0
    assert sorted(name for run in runs for name in run) == sorted(names)
    assert any({"review_pair0", "review_tub0"} <= set(run) for run in runs)


def test_batches_take_a_cell_just_under_the_limit_with_others():
    print("splitting 119,999 um2 and a pair")
    runs = size_review.batches(["review_pair0", "review_tub0", "review_array0"], {"review_array0": 119999.0}, limit=120000.0)
    assert runs == [["review_pair0", "review_tub0", "review_array0"]]


def test_judge_fails_without_a_report(tmp_path, monkeypatch):
    print("judging with a signoff that writes nothing")
    monkeypatch.chdir(tmp_path)
    monkeypatch.setattr(size_review, "OUT", str(tmp_path))
    monkeypatch.setenv("PATH", str(tmp_path))
    (tmp_path / "signoff").write_text("#!/bin/sh\nexit 0\n")
    (tmp_path / "signoff").chmod(0o755)
    with pytest.raises(RuntimeError, match="no report"):
        size_review.judge(["review_stage0"], 0, report=print)

"""Miss rows of signoff/pending."""

import os

import pytest

import listed_misses

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))


def write(tmp_path, text):
    path = tmp_path / "pending"
    path.write_text(text)
    return str(path)


def test_reads_the_case_of_each_miss_row(tmp_path):
    print("reading two miss rows")
    path = write(tmp_path, "unbuilt:cell:x   not drawn\n"
                           "miss:a   case tests/test_a.py::test_one at tt: 1 V against 2 V\n"
                           "miss:b   case tests/test_b.py::test_two[ss_0] and case tests/test_b.py::test_three\n"
                           "miss:*   listed misses\n")
    assert listed_misses.read(path) == {"tests/test_a.py::test_one": "miss:a",
                                        "tests/test_b.py::test_two[ss_0]": "miss:b",
                                        "tests/test_b.py::test_three": "miss:b"}


@pytest.mark.parametrize("text, words", [
    ("miss:a   the swing is low\n", "names no case"),
    ("miss:a   case tests/test_a.py::test_one\nmiss:b   case tests/test_a.py::test_one\n", "listed twice"),
])
def test_refuses_rows_it_cannot_use(tmp_path, text, words):
    print(f"reading {text.strip()!r}")
    with pytest.raises(listed_misses.PendingError, match=words):
        listed_misses.read(write(tmp_path, text))


def test_refuses_a_missing_list(tmp_path):
    print("reading a pending list that does not exist")
    with pytest.raises(listed_misses.PendingError, match="does not exist"):
        listed_misses.read(str(tmp_path / "none"))


def test_every_listed_case_exists():
    print("looking up each listed case in the test files")
    for case in listed_misses.read():
        path, _, name = case.partition("::")
        name = name.split("[")[0]
        text = open(os.path.join(ROOT, path)).read()
        assert f"def {name}(" in text, case

"""Monte Carlo samples that once voided the steady bench."""

import os
import re
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
if ROOT not in sys.path:
    sys.path.insert(0, ROOT)

from irolatch import spice  # noqa: E402

RUNS = os.path.join(ROOT, "build", "signoff", "pump", "spec", "steady")
SEED_LINE = re.compile(r"^\.option seed=\d+\s*$", re.MULTILINE)
FIGURE = re.compile(r"^(\w+) = (\S+)$", re.MULTILINE)
LIMIT = 1.12    # V, the specification's noload_output_mc row

# Samples of `signoff sim signoff/pump.toml steady --corner ss_0 --samples 24 --seed 20261223`.
# 612230012 and 612230017 stopped at their operating point with the former decks, and
# 612230016 on a singular matrix once the decks solved with KLU (doc/benches.rst)
SAMPLES = (612230012, 612230016, 612230017)


def say(message):
    print(f"test_seeded_samples: {message}", flush=True)


def sample_deck(seed):
    """signoff's steady deck of a Monte Carlo sample at ss_0, with its seed set to the one given."""
    template = os.path.join(RUNS, "ss_0_sample_1", "run.sp")
    if not os.path.isfile(template):
        pytest.fail(f"{template} is missing: run `signoff run signoff/pump.toml` first")
    with open(template) as handle:
        text = handle.read()
    if len(SEED_LINE.findall(text)) != 1 or "mos_ss_mismatch" not in text:
        pytest.fail(f"{template} holds no single seed line or no mismatch models")
    text = SEED_LINE.sub(f".option seed={seed}", text)
    folder = os.path.dirname(template)
    return text.replace(".include cells.spice", f".include {folder}/cells.spice")


def test_deck_without_a_seed_line_fails(tmp_path, monkeypatch):
    folder = tmp_path / "steady" / "ss_0_sample_1"
    folder.mkdir(parents=True)
    (folder / "run.sp").write_text("* deck\n.lib models mos_ss_mismatch\n.end\n")
    monkeypatch.setattr(sys.modules[__name__], "RUNS", str(tmp_path / "steady"))
    with pytest.raises(pytest.fail.Exception, match="no single seed line"):
        sample_deck(1)


def test_missing_deck_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(sys.modules[__name__], "RUNS", str(tmp_path / "nothing"))
    with pytest.raises(pytest.fail.Exception, match="is missing"):
        sample_deck(1)


@pytest.mark.parametrize("seed", SAMPLES)
def test_sample_prints_its_output(tmp_path, seed):
    say(f"running the extracted pump's steady deck at ss_0 with sample {seed}")
    output = spice.run(sample_deck(seed), str(tmp_path))
    figures = {name: float(value) for name, value in FIGURE.findall(output)}
    say(f"sample {seed}: {figures}")
    assert "vout_v" in figures, f"sample {seed} printed no vout_v"
    assert figures["vout_v"] >= LIMIT

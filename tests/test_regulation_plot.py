"""Tests of the regulation bench's waveform pictures."""

import os
import subprocess
import sys

from irolatch import regulation_plot

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
PNG_SIGNATURE = b"\x89PNG\r\n\x1a\n"
FIGURES = "fclk_mhz = 5.89647\nbursts = 3\npeak_v = 1.19499\ntrough_v = 1.16129\nperiods = 31\n"


def say(message):
    print(f"test_regulation_plot: {message}", flush=True)


def rows(count=200, period=170e-9):
    """Made-up wrdata rows of VOUT, STOP and CLKOUT: a rise to 1.19 V, then a park."""
    lines = []
    for index in range(count):
        time = index * period / 20
        vout = min(1.07 + 0.5e6 * time, 1.19)
        stop = 0.4 if vout >= 1.19 else 0.0
        clock = 0.0 if stop or index % 20 < 10 else 0.4
        lines.append(f" {time:.10e}  {vout:.10e}  {time:.10e}  {stop:.10e}  {time:.10e}  {clock:.10e} ")
    return lines


def make_run(folder, lines=None, log=FIGURES):
    """One run folder as signoff leaves it: the deck, its log and the waveform."""
    os.makedirs(folder, exist_ok=True)
    with open(os.path.join(folder, "run.sp"), "w") as handle:
        handle.write("* run at tt, 0.4 V, 27 C\n.param vdd=0.4\n.param reservoir=13p threshold=1.165\n")
    with open(os.path.join(folder, "run.log"), "w") as handle:
        handle.write("regulation bench: at 1.2E-06 s VOUT 1.13 V with STOP 0\n" + log)
    if lines is not None:
        with open(os.path.join(folder, "regulation_waveform"), "w") as handle:
            handle.write("\n".join(lines) + "\n")
    return str(folder)


def fails(folder, out, capsys, words):
    """Run the plot on a bad folder, and check its exit code, its message and that no picture is left."""
    code = regulation_plot.main([folder, str(out)])
    printed = capsys.readouterr().out
    say(f"exit code {code}: {printed.strip().splitlines()[-1]}")
    assert code == 1
    assert "FAIL" in printed and words in printed
    assert not os.path.exists(out)


def test_good_run_draws_a_png(tmp_path, capsys):
    folder = make_run(tmp_path / "run", rows())
    out = tmp_path / "pictures" / "regulation.png"
    say(f"drawing {out} from a made-up run of 200 points")
    code = regulation_plot.main([folder, str(out), "--title", "Made-up run"])
    printed = capsys.readouterr().out
    assert code == 0
    assert "threshold 1.165 V" in printed and "bursts 3" in printed
    say(f"exit code {code}, {out.stat().st_size} bytes in {out.name}")
    with open(out, "rb") as handle:
        assert handle.read(8) == PNG_SIGNATURE


def test_missing_waveform_fails(tmp_path):
    folder = make_run(tmp_path / "run")
    out = tmp_path / "regulation.png"
    say(f"drawing from {folder}, which holds no waveform file, through python3 -m")
    result = subprocess.run([sys.executable, "-m", "irolatch.regulation_plot", folder, str(out)], cwd=ROOT,
                            capture_output=True, text=True, timeout=120)
    say(f"exit code {result.returncode}: {result.stdout.strip().splitlines()[-1]}")
    assert result.returncode == 1
    assert "regulation_waveform is missing" in result.stdout
    assert not out.exists()


def test_garbled_line_fails(tmp_path, capsys):
    lines = rows()
    words = lines[57].split()
    lines[57] = " ".join([words[0], "1.0#7e+00"] + words[2:])
    folder = make_run(tmp_path / "run", lines)
    fails(folder, tmp_path / "regulation.png", capsys, "line 58 holds a word that is no number")


def test_cut_line_fails(tmp_path, capsys):
    lines = rows()
    lines[-1] = " ".join(lines[-1].split()[:5])
    folder = make_run(tmp_path / "run", lines)
    fails(folder, tmp_path / "regulation.png", capsys, "line 200 has 5 columns")


def test_time_that_does_not_rise_fails(tmp_path, capsys):
    lines = rows()
    lines[100], lines[101] = lines[101], lines[100]
    folder = make_run(tmp_path / "run", lines)
    fails(folder, tmp_path / "regulation.png", capsys, "line 102: time")


def test_log_without_peak_fails(tmp_path, capsys):
    log = "".join(line + "\n" for line in FIGURES.splitlines() if not line.startswith("peak_v"))
    folder = make_run(tmp_path / "run", rows(), log=log)
    fails(folder, tmp_path / "regulation.png", capsys, "prints no peak_v")


def cold_run(folder, log):
    """A cold-start run folder, whose waveform file has the cold-start bench's name."""
    made = make_run(folder, log=log)
    with open(os.path.join(made, "cold_start_waveform"), "w") as handle:
        handle.write("\n".join(rows()) + "\n")
    return made


def test_cold_start_run_draws_a_png(tmp_path, capsys):
    folder = cold_run(tmp_path / "cold", "started = 1\nband_us = 16.281\npeak_v = 1.1955\nperiods = 108\n")
    out = tmp_path / "cold.png"
    say(f"drawing {out} from a made-up cold-start run")
    code = regulation_plot.main([folder, str(out), "--bench", "cold_start"])
    printed = capsys.readouterr().out
    assert code == 0
    assert "band_us 16.281" in printed and "trough_v" not in printed
    with open(out, "rb") as handle:
        assert handle.read(8) == PNG_SIGNATURE


def test_cold_start_run_without_entry_fails(tmp_path, capsys):
    folder = cold_run(tmp_path / "cold", "started = 0\nperiods = 20\n")
    say("drawing a cold-start run that printed no band entry")
    code = regulation_plot.main([folder, str(tmp_path / "cold.png"), "--bench", "cold_start"])
    printed = capsys.readouterr().out
    assert code == 1 and "prints no band_us" in printed
    assert not os.path.exists(tmp_path / "cold.png")

"""Waveform pictures of the regulation and cold-start benches."""

import argparse
import math
import os
import re
import sys

from matplotlib.backends.backend_agg import FigureCanvasAgg
from matplotlib.figure import Figure

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
LOG = "run.log"
DECK = "run.sp"
BAND_LOW = 1.14          # V, the band of benches/regulation.sp
BAND_HIGH = 1.26         # V
# Waveform file and printed figures of each bench
BENCHES = {
    "regulation": ("regulation_waveform", ("peak_v", "trough_v", "bursts")),
    "cold_start": ("cold_start_waveform", ("band_us", "peak_v")),
}
WAVEFORM, FIGURES = BENCHES["regulation"]
UNITS = {"peak_v": ("V", 4), "trough_v": ("V", 4), "band_us": ("us", 2)}
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
THRESHOLD = re.compile(r"^\s*\.param\b.*?\bthreshold\s*=\s*(" + NUMBER + r")(?![\w.])", re.IGNORECASE | re.MULTILINE)
INCLUDE = re.compile(r"^\s*\.include\s+\"?(\S*regulation\.spice)\"?\s*$", re.IGNORECASE | re.MULTILINE)
STEP = re.compile(r"^regulation bench: stepped the reference to (" + NUMBER + r") V at (" + NUMBER + r") s\s*$",
                  re.MULTILINE)
GENERATOR = "python3 -m irolatch.regulation_plot"


class PlotError(ValueError):
    """A run folder whose waveform, figures or threshold cannot be read whole."""


def say(message):
    print(f"regulation_plot: {message}", flush=True)


def read_waveform(path):
    """Time, VOUT and STOP of a wrdata file, checked line by line.

    wrdata writes one time and value pair of columns for each vector, here
    VOUT, STOP and CLKOUT, so every pair's time must be the row's time."""
    if not os.path.isfile(path):
        raise PlotError(f"{path} is missing: run the bench, which writes it at its end")
    time, vout, stop = [], [], []
    width = None
    with open(path, errors="replace") as handle:
        for number, line in enumerate(handle, 1):
            words = line.split()
            if not words:
                continue
            try:
                row = [float(word) for word in words]
            except ValueError:
                raise PlotError(f"{path} line {number} holds a word that is no number: {line.strip()[:80]!r}") from None
            if width is None:
                width = len(row)
                if width < 4 or width % 2:
                    raise PlotError(f"{path} line {number} has {width} columns, not time and value pairs"
                                    " of VOUT and STOP at least")
            if len(row) != width:
                raise PlotError(f"{path} line {number} has {len(row)} columns where the first line has {width}")
            if not all(map(math.isfinite, row)):
                raise PlotError(f"{path} line {number} holds a value that is not finite: {line.strip()[:80]!r}")
            if any(row[index] != row[0] for index in range(2, width, 2)):
                raise PlotError(f"{path} line {number} has time columns that differ")
            if time and row[0] <= time[-1]:
                raise PlotError(f"{path} line {number}: time {row[0]:g} s does not rise from {time[-1]:g} s")
            time.append(row[0])
            vout.append(row[1])
            stop.append(row[3])
    if len(time) < 2:
        raise PlotError(f"{path} holds {len(time)} rows, too few for a waveform")
    return time, vout, stop


def read_figures(path, names=FIGURES):
    """The bench's figures as the run printed them, the last value of each."""
    if not os.path.isfile(path):
        raise PlotError(f"{path} is missing")
    with open(path, errors="replace") as handle:
        text = handle.read()
    figures = {}
    for name in names:
        found = re.findall(r"^" + name + r" = (\S+)\s*$", text, re.MULTILINE)
        if not found:
            raise PlotError(f"{path} prints no {name}, so the run decided no figures to draw against")
        try:
            value = float(found[-1])
        except ValueError:
            raise PlotError(f"{path} prints {name} {found[-1]!r}, no number") from None
        if not math.isfinite(value):
            raise PlotError(f"{path} prints {name} {found[-1]}, no finite number")
        figures[name] = value
    if "bursts" in figures:
        if figures["bursts"] != int(figures["bursts"]):
            raise PlotError(f"{path} prints bursts {figures['bursts']:g}, no whole count")
        figures["bursts"] = int(figures["bursts"])
    return figures, text


def read_threshold(folder):
    """The comparator threshold of the run, from its deck or the include that the deck names."""
    deck = os.path.join(folder, DECK)
    if not os.path.isfile(deck):
        raise PlotError(f"{deck} is missing, so the threshold is unknown")
    with open(deck, errors="replace") as handle:
        text = handle.read()
    found = THRESHOLD.findall(text)
    sources = [deck]
    if not found:
        # Resolve $ROOT as signoff does, to the project's folder
        for name in INCLUDE.findall(text):
            include = os.path.join(folder, name.replace("$ROOT", ROOT))
            sources.append(include)
            if os.path.isfile(include):
                with open(include, errors="replace") as handle:
                    found += THRESHOLD.findall(handle.read())
    if not found:
        raise PlotError(f"no .param threshold=... in {' or '.join(sources)}")
    return float(found[-1])


def read_run(folder, bench="regulation"):
    """Everything that the picture shows, read whole before any drawing."""
    waveform, names = BENCHES[bench]
    path = os.path.join(folder, waveform)
    say(f"reading {path}")
    time, vout, stop = read_waveform(path)
    say(f"{len(time)} points from {time[0] * 1e6:g} us to {time[-1] * 1e6:g} us")
    figures, log = read_figures(os.path.join(folder, LOG), names)
    say("figures: " + ", ".join(f"{name} {value:g}" for name, value in figures.items()))
    threshold = read_threshold(folder)
    say(f"threshold {threshold:g} V")
    steps = [(float(level), float(moment)) for level, moment in STEP.findall(log)]
    return {"time": time, "vout": vout, "stop": stop, "figures": figures, "threshold": threshold,
            "step": steps[-1] if steps else None}


def draw(run, folder, out, title):
    """Two panels against time in microseconds: VOUT with the band and threshold, STOP below."""
    # Draw on the Agg canvas alone, since the build machines have no display
    figure = Figure(figsize=(8, 5.6), dpi=120)
    FigureCanvasAgg(figure)
    top, bottom = figure.subplots(2, 1, sharex=True, gridspec_kw={"height_ratios": [3, 1]})
    microseconds = [moment * 1e6 for moment in run["time"]]

    # Draw VOUT with its lines
    top.plot(microseconds, run["vout"], color="tab:blue", linewidth=1.0, label="VOUT")
    lines = [(BAND_HIGH, f"band high\n{BAND_HIGH:g} V", "tab:red", "--"),
             (run["threshold"], f"threshold\n{run['threshold']:g} V", "tab:green", ":"),
             (BAND_LOW, f"band low\n{BAND_LOW:g} V", "tab:red", "--")]
    for level, label, colour, style in lines:
        top.axhline(level, color=colour, linestyle=style, linewidth=1.0)
        top.annotate(label, xy=(1, level), xycoords=("axes fraction", "data"), xytext=(4, 0),
                     textcoords="offset points", ha="left", va="center", fontsize=8, color=colour)
    lines = ["printed figures"]
    for name, value in run["figures"].items():
        unit, digits = UNITS.get(name, ("", 0))
        lines.append(f"{name} {value:.{digits}f} {unit}".rstrip())
    top.text(0.01, 0.97, "\n".join(lines), transform=top.transAxes, ha="left", va="top", fontsize=8,
             bbox={"facecolor": "white", "edgecolor": "0.7", "boxstyle": "round,pad=0.3"})
    top.set_ylabel("VOUT (V)")
    top.set_title(title, fontsize=11)
    top.grid(True, color="0.9")

    # Draw STOP
    bottom.plot(microseconds, run["stop"], color="tab:purple", linewidth=1.0)
    bottom.set_ylabel("STOP (V)")
    bottom.set_xlabel("time (us)")
    bottom.set_xlim(microseconds[0], microseconds[-1])
    bottom.grid(True, color="0.9")

    # Mark the no-load run's reference step
    if run["step"]:
        level, moment = run["step"]
        for axes in (top, bottom):
            axes.axvline(moment * 1e6, color="0.4", linestyle="-.", linewidth=0.8)
        top.annotate(f"reference stepped to {level:.3f} V", xy=(moment * 1e6, 0.03),
                     xycoords=("data", "axes fraction"), xytext=(-4, 0), textcoords="offset points",
                     ha="right", va="bottom", fontsize=8, color="0.3")

    figure.text(0.01, 0.01, f"Generated by {GENERATOR} from {folder}", fontsize=7, color="0.4",
                ha="left", va="bottom")
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    if os.path.dirname(out):
        os.makedirs(os.path.dirname(out), exist_ok=True)
    figure.savefig(out, format="png",
                   metadata={"Title": title, "Description": f"Generated by {GENERATOR} from {folder}"})


def main(argv=None):
    parser = argparse.ArgumentParser(prog=GENERATOR, description=__doc__)
    parser.add_argument("folder", help="run folder of benches/regulation.sp or benches/cold_start.sp")
    parser.add_argument("out", help="PNG file to write")
    parser.add_argument("--title", help="title of the picture, else the run folder's name")
    parser.add_argument("--bench", choices=sorted(BENCHES), default="regulation", help="bench that made the run")
    args = parser.parse_args(argv)
    folder = os.path.normpath(args.folder)
    try:
        run = read_run(folder, args.bench)
    except (PlotError, OSError) as error:
        say(f"FAIL: {error}")
        return 1
    title = args.title or f"{args.bench.replace('_', ' ').capitalize()} bench, {os.path.basename(folder)}"
    try:
        draw(run, folder, args.out, title)
    except OSError as error:
        say(f"FAIL: cannot write {args.out}: {error}")
        return 1
    say(f"wrote {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

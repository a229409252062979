"""Clock comparison of the pump's own clocks and bench clocks."""

# Run as: python3 -m irolatch.clock_comparison [--jobs 3] [--out build/clock_comparison]
#         python3 -m irolatch.clock_comparison --from build/clock_comparison
#
# The first form runs signoff sim into one folder under --out for each run: the
# pump's own steady, clock and load benches on the extracted pump at each
# corner, then benches/clock_comparison.sp at each corner's measured frequency
# and swing for every dead time, with no load and at 100 nA. Both forms then
# read the finished runs and write doc/clock_comparison_table.rst and
# doc/pictures/clock_comparison.png.

import argparse
import concurrent.futures
import datetime
import json
import math
import os
import re
import subprocess
import sys
import time

from irolatch import runtime, signoff_values, sizes
from irolatch.blocks import pump

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
GENERATOR = "python3 -m irolatch.clock_comparison"
OUT = os.path.join("build", "clock_comparison")
TABLE = os.path.join("doc", "clock_comparison_table.rst")
PICTURE = os.path.join("doc", "pictures", "clock_comparison.png")
MANIFEST = "runs.json"
COMMAND_FILE = "command.txt"
OUTPUT_FILE = "signoff.txt"

PUMP_CONFIG = "signoff/pump.toml"
BENCH_CONFIG = "signoff/clock_comparison.toml"
BENCH = "clock_comparison"
INCLUDE = [sys.executable, "benches/clock_comparison_include.py"]

CORNERS = ("tt_27", "ss_0", "ff_75")
DEAD_SHARES = (0.0, 0.02, 0.05, 0.10)
LOAD_A = 100e-9
VIN = 0.40
EXTRACTED = "layout"

# Own-clock figures as (run, row of signoff/pump.toml, load in A or None for a row without one)
OWN_FIGURES = {
    "fclk_mhz": ("steady_clock", "clock_frequency", None),
    "swing_pct": ("steady_clock", "clock_swing", None),
    "pin_uw": ("steady_clock", "input_power_typical", None),
    "vout_noload_v": ("load", "load_output", 0.0),
    "vout_load_v": ("load", "load_output", LOAD_A),
    "ripple_mv": ("load", "ripple", LOAD_A),
    "efficiency_pct": ("load", "efficiency", LOAD_A),
}
# Bench-clock figures that every run prints, and those that only a loaded run adds
BENCH_FIGURES = ("fclk_mhz", "vout_v", "ripple_mv", "pin_uw", "clock_uw", "clock_vin_uw", "swing_v",
                 "dead_share", "load_a", "periods")
LOAD_FIGURES = ("efficiency_vin_pct", "efficiency_vin_clocks_pct", "efficiency_vin_drivers_pct")

# Capacitance of cap_cmim at tt from the kit's cornerCAP.lib (cap_typ) and capacitors_mod.lib
CMIM_AREA_F_PER_UM2 = 1.5e-15
CMIM_EDGE_F_PER_UM = 40e-18
HAND_CORNER = "tt_27"

PRINTED = re.compile(r"^(\w+) = (.*?)\s*$")
FINISHED = "Not a sign-off."
MISSED = re.compile(r"^row (\w+), missed:", re.MULTILINE)


class ComparisonError(ValueError):
    """A run, file or figure that the comparison cannot be made from."""


def say(message):
    print(f"clock comparison: {message}", flush=True)


# ---------------------------------------------------------------- names

def dead_words(dead):
    return f"{dead:g}"


def load_words(load):
    return "load" if load else "noload"


def own_folder(corner, run):
    return f"own_{corner}_{run}"


def bench_folder(corner, dead, load):
    return f"bench_{corner}_dead_{dead_words(dead)}_{load_words(load)}"


def number(text, what):
    """A finite float from text, or an error that names what it was."""
    try:
        value = float(text)
    except (TypeError, ValueError):
        raise ComparisonError(f"{what} is {text!r}, no number") from None
    if not math.isfinite(value):
        raise ComparisonError(f"{what} is {text!r}, not finite")
    return value


# ---------------------------------------------------------------- reading

def read_values(path):
    """Rows of one spec/values.csv as {(row, where): (value, unit)}, extracted netlists only."""
    try:
        entries = signoff_values.read_lines(path)
    except signoff_values.ValuesError as error:
        raise ComparisonError(str(error)) from None
    values = {}
    for entry in entries:
        row, where, value, line = entry["row"], entry["where"], entry["value"], entry["line"]
        if entry["netlist"] != EXTRACTED:
            raise ComparisonError(f"{path} line {line}: {row} at {where} ran on the {entry['netlist']} netlist,"
                                  f" not the extracted one")
        key = (row, where)
        if key in values and values[key][0] != value:
            raise ComparisonError(f"{path} holds {row} at {where} twice, {values[key][0]:g} and {value:g}")
        values[key] = (value, entry["unit"])
    return values


def parse_where(where):
    """Corner and parameters of a values.csv place such as 'tt_27 iload=1e-07'."""
    words = where.split()
    if not words:
        raise ComparisonError("an empty place in values.csv")
    changes = {}
    for word in words[1:]:
        name, _, text = word.partition("=")
        if not name or not text:
            raise ComparisonError(f"place {where!r} holds {word!r}, no NAME=VALUE")
        changes[name] = number(text, f"{name} of place {where!r}")
    return words[0], changes


def pick(values, path, row, corner, load):
    """The value of a row at a corner, at a load or at a place without one."""
    found = []
    for (name, where), (value, unit) in values.items():
        if name != row:
            continue
        place, changes = parse_where(where)
        if place != corner:
            continue
        if load is None:
            if not changes:
                found.append(value)
        elif set(changes) == {"iload"} and math.isclose(changes["iload"], load, rel_tol=1e-6, abs_tol=1e-15):
            found.append(value)
    at = corner if load is None else f"{corner} iload={load:g}"
    if not found:
        raise ComparisonError(f"{path} has no row {row} at {at}")
    if len(found) > 1:
        raise ComparisonError(f"{path} has {len(found)} values of {row} at {at}")
    return found[0]


def read_printed(path, names):
    """The named figures that a deck printed as 'name = number', the last value of each."""
    if not os.path.isfile(path):
        raise ComparisonError(f"{path} is missing: the run did not finish")
    figures = {}
    with open(path, errors="replace") as handle:
        for line in handle:
            match = PRINTED.match(line)
            if match and match.group(1) in names:
                figures[match.group(1)] = number(match.group(2), f"{path}: {match.group(1)}")
    return figures


def deck_runs(folder, bench):
    """Run folders of one bench under a signoff sim folder."""
    spec = os.path.join(folder, "spec", bench)
    if not os.path.isdir(spec):
        raise ComparisonError(f"{spec} is missing: the run did not finish")
    runs = sorted(os.path.join(spec, name) for name in os.listdir(spec)
                  if os.path.isdir(os.path.join(spec, name)))
    if not runs:
        raise ComparisonError(f"{spec} holds no run")
    return runs


def own_figures(folder, corner):
    """Own-clock figures of one corner from its two signoff sim folders under folder."""
    figures = {}
    for name, (run, row, load) in OWN_FIGURES.items():
        path = os.path.join(folder, own_folder(corner, run), "spec", "values.csv")
        figures[name] = pick(read_values(path), path, row, corner, load)
    figures["swing_v"] = figures["swing_pct"] / 100 * VIN

    # Read the edge offset from the clock bench's log, since no row holds it
    runs = deck_runs(os.path.join(folder, own_folder(corner, "steady_clock")), "clock")
    log = os.path.join(os.path.dirname(runs[0]), corner, "run.log")
    printed = read_printed(log, ("cross_pct",))
    if "cross_pct" not in printed:
        raise ComparisonError(f"{log} prints no cross_pct")
    figures["cross_pct"] = printed["cross_pct"]
    return figures


def bench_figures(folder, corner, dead, load, clock_hz, swing):
    """Bench-clock figures of one run, checked against the point that it asked for."""
    runs = deck_runs(folder, BENCH)
    if len(runs) != 1:
        raise ComparisonError(f"{folder} holds {len(runs)} runs of {BENCH}, not one")
    log = os.path.join(runs[0], "run.log")
    names = BENCH_FIGURES + (LOAD_FIGURES if load else ())
    printed = read_printed(log, names)
    missing = [name for name in names if name not in printed]
    if missing:
        raise ComparisonError(f"{log} prints no {', '.join(missing)}: the run did not settle")
    asked = {"swing_v": swing, "dead_share": dead, "load_a": load, "fclk_mhz": clock_hz / 1e6}
    for name, value in asked.items():
        if not math.isclose(printed[name], value, rel_tol=1e-3, abs_tol=1e-12):
            raise ComparisonError(f"{log} ran at {name} {printed[name]:g}, not the {value:g} asked for")
    return {name: printed[name] for name in names}


def greatest(values):
    """The key of the greatest value, the smallest key among equals."""
    if not values:
        raise ComparisonError("no values to choose from")
    return min(values, key=lambda key: (-values[key], key))


# ---------------------------------------------------------------- hand calculation

def flying_capacitance():
    """One pumping capacitor at tt, its cap_cmim units by area and edge, F."""
    area = sizes.PUMP_CAP_UNIT_W * sizes.PUMP_CAP_UNIT_L
    edge = 2 * (sizes.PUMP_CAP_UNIT_W + sizes.PUMP_CAP_UNIT_L)
    return sizes.PUMP_CAP_UNITS * (CMIM_AREA_F_PER_UM2 * area + CMIM_EDGE_F_PER_UM * edge)


def bottom_plates(netlist):
    """Extracted capacitance of each clock's bottom plates in the cap_array netlist, F.

    Returns the capacitance between CLK's and CLKB's plates, and for each clock
    that from its plates to every other net."""
    if not os.path.isfile(netlist):
        raise ComparisonError(f"{netlist} is missing")
    plates = {f"{capacitor}_BOTTOM": clock for capacitor, clock in pump.CLOCKS.items()}
    between, rest, inside = 0.0, {"CLK": 0.0, "CLKB": 0.0}, False
    with open(netlist) as handle:
        for line in handle:
            words = line.split()
            if not words:
                continue
            if words[0].lower() == ".subckt":
                inside = len(words) > 1 and words[1] == pump.CAPACITOR_CELL
                continue
            if words[0].lower() == ".ends":
                inside = False
                continue
            if not inside or not words[0].upper().startswith("C"):
                continue
            if len(words) < 4:
                raise ComparisonError(f"{netlist}: capacitor line {line.strip()!r} has no value")
            value = number(words[3], f"{netlist}: {words[0]}")
            first, second = plates.get(words[1]), plates.get(words[2])
            # Skip two plates of one clock, which move together
            if first and second:
                if first != second:
                    between += value
            elif first or second:
                rest[first or second] += value
    if between == 0 or not all(rest.values()):
        raise ComparisonError(f"{netlist} holds no capacitance on the bottom plates of {pump.CAPACITOR_CELL}")
    return between, rest


def hand_calculation(noload, loaded, netlist):
    """Clock power at one point from the flying capacitance, against the bench's figures.

    At a dead time of 0 each clock's rise lifts its three bottom plates by the
    swing V while the top plates follow by the stage gain s, so the flying
    capacitance C takes C (V - s) each. The plates' other capacitance takes
    C_b V, and the capacitance between CLK's and CLKB's plates takes 2 C_cc V,
    since the other clock falls at once. A driver fed from VIN pays VIN for
    that charge on every rise. A load I adds 3 s I to the sources' power,
    since each stage lifts I by s."""
    if noload["dead_share"] != 0 or loaded["dead_share"] != 0:
        raise ComparisonError("the hand calculation holds at a dead time of 0 only")
    capacitance = flying_capacitance()
    swing = noload["swing_v"]
    frequency = noload["fclk_mhz"] * 1e6
    gain = (noload["vout_v"] - VIN) / pump_stages()
    between, rest = bottom_plates(netlist)
    flying_charge = 2 * 3 * capacitance * (swing - gain)
    plate_charge = (rest["CLK"] + rest["CLKB"]) * swing
    between_charge = 2 * 2 * between * swing
    charge = flying_charge + plate_charge + between_charge
    return {
        "capacitance_pf": capacitance * 1e12,
        "swing_v": swing,
        "fclk_mhz": frequency / 1e6,
        "gain_v": gain,
        "flying_fc": flying_charge * 1e15,
        "plates_ff": (rest["CLK"] + rest["CLKB"]) * 1e15,
        "plate_fc": plate_charge * 1e15,
        "between_ff": between * 1e15,
        "between_fc": between_charge * 1e15,
        "charge_fc": charge * 1e15,
        "clock_vin_uw": VIN * charge * frequency * 1e6,
        "naive_uw": VIN * 2 * 3 * capacitance * swing * frequency * 1e6,
        "simulated_clock_vin_uw": noload["clock_vin_uw"],
        "load_uw": 3 * gain * loaded["load_a"] * 1e6,
        "simulated_load_uw": loaded["clock_uw"] - noload["clock_uw"],
    }


def pump_stages():
    return len(pump.STAGES)


# ---------------------------------------------------------------- collecting

def read_manifest(folder):
    path = os.path.join(folder, MANIFEST)
    if not os.path.isfile(path):
        raise ComparisonError(f"{path} is missing: run {GENERATOR} to make the runs first")
    with open(path) as handle:
        try:
            manifest = json.load(handle)
        except json.JSONDecodeError as error:
            raise ComparisonError(f"{path} cannot be read ({error})") from None
    for key in ("commit", "uncommitted", "runs"):
        if key not in manifest:
            raise ComparisonError(f"{path} names no {key}")
    return manifest


def collect(folder):
    """Every corner's own and bench figures and every run's periods and seconds."""
    manifest = read_manifest(folder)
    result = {"manifest": manifest, "corners": {}, "runs": []}
    for corner in CORNERS:
        own = own_figures(folder, corner)
        say(f"{corner}: own clocks at {own['fclk_mhz']:.4g} MHz and {own['swing_v']:.4g} V,"
            f" {own['vout_load_v']:.4f} V at 100 nA")
        bench = {}
        for dead in DEAD_SHARES:
            bench[dead] = {}
            for load in (0.0, LOAD_A):
                run = os.path.join(folder, bench_folder(corner, dead, load))
                bench[dead][load] = bench_figures(run, corner, dead, load, own["fclk_mhz"] * 1e6,
                                                  round_swing(own["swing_v"]))
            say(f"{corner}: dead time {dead:.0%}, {bench[dead][LOAD_A]['vout_v']:.4f} V at 100 nA")
        result["corners"][corner] = {"own": own, "bench": bench}
    for entry in manifest["runs"]:
        name = entry["name"]
        found = []
        for bench_name in entry["benches"]:
            for run in deck_runs(os.path.join(folder, name), bench_name):
                try:
                    periods, _ = runtime.read_run(run)
                except runtime.TableError as error:
                    raise ComparisonError(str(error)) from None
                times = (os.path.getmtime(os.path.join(run, "run.sp")), os.path.getmtime(os.path.join(run, "run.log")))
                found.append((f"{bench_name} {os.path.basename(run)}", periods, times))
        seconds = sequential_seconds([times for _, _, times in found])
        for (deck, periods, _), spent in zip(found, seconds):
            result["runs"].append({"name": name, "deck": deck, "periods": periods, "seconds": spent,
                                   "command_seconds": entry.get("seconds")})
    netlist = os.path.join(folder, bench_folder(HAND_CORNER, 0.0, 0.0), "netlists", f"{pump.CAPACITOR_CELL}.spice")
    hand = result["corners"][HAND_CORNER]["bench"][0.0]
    result["hand"] = hand_calculation(hand[0.0], hand[LOAD_A], netlist)
    return result


def sequential_seconds(times):
    """Seconds of each of the deck runs of one signoff sim -j 1, from (deck, log) modification times.

    signoff writes every deck of a command at its start and, with -j 1, runs
    them one after another, so a run starts at the later of its deck's time
    and the previous run's end, and not at its deck's time as
    irolatch.runtime takes it."""
    order = sorted(range(len(times)), key=lambda index: times[index][1])
    seconds = [0.0] * len(times)
    previous = None
    for index in order:
        deck, log = times[index]
        if log < deck:
            raise ComparisonError(f"a run log is older than its deck by {deck - log:.1f} s")
        start = deck if previous is None else max(deck, previous)
        seconds[index] = log - start
        previous = log
    return seconds


def round_swing(swing):
    """The swing as the runs pass it to signoff, in six digits."""
    return float(f"{swing:.6g}")


def run_words(manifest):
    """The words that name the runs, their commit and their command."""
    state = " with uncommitted changes" if manifest["uncommitted"] else ""
    return f"the runs of `{GENERATOR}` on commit {manifest['commit']}{state}"


# ---------------------------------------------------------------- writing

def list_table(header, rows, widths=None):
    lines = [".. list-table::", "   :header-rows: 1"]
    if widths:
        lines.append(f"   :widths: {' '.join(str(width) for width in widths)}")
    lines.append("")
    for row in [header] + rows:
        lines.append(f"   * - {row[0]}")
        lines += [f"     - {cell}".rstrip() for cell in row[1:]]
    return lines


def table(result, source):
    """The generated reST of the comparison, its hand calculation and its runs."""
    manifest = result["manifest"]
    lines = [f".. Generated by {GENERATOR} from {source}, {run_words(manifest)}. Do not edit.", ""]

    # Write outputs and ripple
    header = ["Corner", "Clocks", "Clock, MHz", "Swing, V", "Largest CLK to CLKB edge offset, % of the period",
              "VOUT no load, V", "VOUT at 100 nA, V", "Ripple at 100 nA, mV"]
    rows = []
    for corner, data in result["corners"].items():
        own = data["own"]
        rows.append([corner, "own", f"{own['fclk_mhz']:.3f}", f"{own['swing_v']:.4f}", f"{own['cross_pct']:.1f}",
                     f"{own['vout_noload_v']:.4f}", f"{own['vout_load_v']:.4f}", f"{own['ripple_mv']:.1f}"])
        for dead, points in data["bench"].items():
            loaded, free = points[LOAD_A], points[0.0]
            rows.append([corner, f"bench, dead time {dead:.0%}", f"{loaded['fclk_mhz']:.3f}",
                         f"{loaded['swing_v']:.4f}", f"{100 * dead:.1f}", f"{free['vout_v']:.4f}",
                         f"{loaded['vout_v']:.4f}", f"{loaded['ripple_mv']:.1f}"])
    lines += ["Output and ripple", "~~~~~~~~~~~~~~~~~", ""] + list_table(header, rows) + [""]

    # Write power and efficiency
    header = ["Corner", "Clocks", "VIN at no load, uW", "Clock sources at no load, uW",
              "Clock charge at VIN, no load, uW", "Efficiency from VIN, %", "From VIN and clock sources, %",
              "From VIN and clock charge at VIN, %"]
    rows = []
    for corner, data in result["corners"].items():
        own = data["own"]
        efficiency = f"{own['efficiency_pct']:.2f}"
        rows.append([corner, "own", f"{own['pin_uw']:.3f}", "within VIN", "within VIN", efficiency, efficiency,
                     efficiency])
        for dead, points in data["bench"].items():
            loaded, free = points[LOAD_A], points[0.0]
            rows.append([corner, f"bench, dead time {dead:.0%}", f"{free['pin_uw']:.4f}", f"{free['clock_uw']:.3f}",
                         f"{free['clock_vin_uw']:.3f}", f"{loaded['efficiency_vin_pct']:.0f}",
                         f"{loaded['efficiency_vin_clocks_pct']:.1f}", f"{loaded['efficiency_vin_drivers_pct']:.2f}"])
    lines += ["Power and efficiency", "~~~~~~~~~~~~~~~~~~~~", ""] + list_table(header, rows) + [""]

    # Write the best dead time of each corner
    header = ["Corner", "Highest VOUT at 100 nA", "Highest efficiency from VIN and clock sources",
              "Highest efficiency from VIN and clock charge at VIN"]
    rows = []
    for corner, data in result["corners"].items():
        cells = [corner]
        for figure, unit, digits in (("vout_v", "V", 4), ("efficiency_vin_clocks_pct", "%", 1),
                                     ("efficiency_vin_drivers_pct", "%", 2)):
            values = {dead: points[LOAD_A][figure] for dead, points in data["bench"].items()}
            best = greatest(values)
            cells.append(f"dead time {best:.0%}, {values[best]:.{digits}f} {unit}")
        rows.append(cells)
    lines += ["Best dead time", "~~~~~~~~~~~~~~", ""] + list_table(header, rows) + [""]

    # Write the hand calculation
    hand = result["hand"]
    rows = [
        [f"flying capacitance C, {sizes.PUMP_CAP_UNITS} cap_cmim units of {sizes.PUMP_CAP_UNIT_W:g} um by"
         f" {sizes.PUMP_CAP_UNIT_L:g} um at {CMIM_AREA_F_PER_UM2 * 1e15:g} fF/um2 and {CMIM_EDGE_F_PER_UM * 1e15:g} fF/um",
         f"{hand['capacitance_pf']:.4f} pF"],
        ["clock frequency f and swing V of the run", f"{hand['fclk_mhz']:.4f} MHz, {hand['swing_v']:.4f} V"],
        ["stage gain s, (VOUT at no load - VIN) / 3", f"{hand['gain_v']:.4f} V"],
        ["flying capacitors, 6 C (V - s)", f"{hand['flying_fc']:.1f} fC"],
        [f"other capacitance of the bottom plates C_b, {hand['plates_ff']:.1f} fF, C_b V", f"{hand['plate_fc']:.1f} fC"],
        [f"CLK plates to CLKB plates C_cc, {hand['between_ff']:.1f} fF, 4 C_cc V", f"{hand['between_fc']:.1f} fC"],
        ["charge of both clocks' rises in a period", f"{hand['charge_fc']:.1f} fC"],
        ["clock charge at VIN, VIN f times that charge", f"{hand['clock_vin_uw']:.3f} uW"],
        ["the same, simulated (clock_vin_uw)", f"{hand['simulated_clock_vin_uw']:.3f} uW"],
        ["C V^2 f with the flying capacitance alone, VIN f 6 C V", f"{hand['naive_uw']:.2f} uW"],
        ["clock sources' power that 100 nA adds, 3 s I", f"{hand['load_uw']:.4f} uW"],
        ["the same, simulated (clock_uw at 100 nA less at no load)", f"{hand['simulated_load_uw']:.4f} uW"],
    ]
    lines += [f"Hand calculation at {HAND_CORNER}, dead time 0", "~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~", ""]
    lines += list_table(["Term", "Value"], rows) + [""]

    # Write the runs
    header = ["Run folder", "Deck run", "Periods", "Deck seconds", "signoff sim seconds"]
    rows = []
    for run in result["runs"]:
        total = run["command_seconds"]
        rows.append([run["name"], run["deck"], str(run["periods"]), f"{run['seconds']:.0f}",
                     "" if total is None else f"{total:.0f}"])
    periods = sum(run["periods"] for run in result["runs"])
    seconds = sum(run["seconds"] for run in result["runs"])
    rows.append(["all", f"{len(result['runs'])} deck runs", str(periods), f"{seconds:.0f}", ""])
    lines += ["Runs", "~~~~", ""] + list_table(header, rows) + [""]
    return "\n".join(lines)


def picture(result, out, source):
    """Output and efficiency at 100 nA against dead time, each corner a colour, the own clocks marked."""
    # Draw on the Agg canvas alone, since the build machines have no display
    from matplotlib.backends.backend_agg import FigureCanvasAgg
    from matplotlib.figure import Figure

    figure = Figure(figsize=(10, 5.8), dpi=120)
    FigureCanvasAgg(figure)
    left, right = figure.subplots(1, 2)
    colours = {"tt_27": "tab:blue", "ss_0": "tab:orange", "ff_75": "tab:green"}
    own_at = -3.0
    for corner, data in result["corners"].items():
        colour = colours.get(corner, "tab:gray")
        deads = [100 * dead for dead in data["bench"]]
        loaded = [points[LOAD_A] for points in data["bench"].values()]
        free = [points[0.0] for points in data["bench"].values()]
        own = data["own"]

        # Draw the outputs
        left.plot(deads, [point["vout_v"] for point in loaded], "o-", color=colour, label=f"{corner}, 100 nA")
        left.plot(deads, [point["vout_v"] for point in free], "s:", color=colour, label=f"{corner}, no load")
        left.plot([own_at], [own["vout_load_v"]], "*", color=colour, markersize=12)
        left.plot([own_at], [own["vout_noload_v"]], "*", color=colour, markersize=12, markerfacecolor="none")

        # Draw the efficiencies
        right.plot(deads, [point["efficiency_vin_clocks_pct"] for point in loaded], "o-", color=colour,
                   label=f"{corner}, VIN and clock sources")
        right.plot(deads, [point["efficiency_vin_drivers_pct"] for point in loaded], "s--", color=colour,
                   label=f"{corner}, VIN and clock charge at VIN")
        right.plot([own_at], [own["efficiency_pct"]], "*", color=colour, markersize=12)

    ticks = [own_at] + [100 * dead for dead in DEAD_SHARES]
    labels = ["own"] + [f"{100 * dead:g}" for dead in DEAD_SHARES]
    for axes, label in ((left, "VOUT (V)"), (right, "efficiency at 100 nA (%)")):
        axes.set_xticks(ticks)
        axes.set_xticklabels(labels)
        axes.set_xlabel("dead time of the bench clocks (% of the period)")
        axes.set_ylabel(label)
        axes.axvline((own_at + 0) / 2, color="0.8", linewidth=0.8)
        axes.grid(True, color="0.9")
    right.set_yscale("log")
    left.set_title("Output, stars the own clocks, hollow at no load", fontsize=10)
    right.set_title("Efficiency at 100 nA, stars the own clocks", fontsize=10)
    # Put the legends under the panels, where they hide no point
    for axes in (left, right):
        axes.legend(fontsize=7, loc="upper center", bbox_to_anchor=(0.5, -0.16), ncol=2, frameon=False)
    words = f"Generated by {GENERATOR} from {source}, {run_words(result['manifest'])}"
    figure.text(0.01, 0.01, words, fontsize=7, color="0.4", ha="left", va="bottom")
    figure.tight_layout(rect=(0, 0.04, 1, 1))
    if os.path.dirname(out):
        os.makedirs(os.path.dirname(out), exist_ok=True)
    figure.savefig(out, format="png", metadata={"Title": "Clock comparison", "Description": words})


def write(result, source, table_path, picture_path):
    text = table(result, source)
    if os.path.dirname(table_path):
        os.makedirs(os.path.dirname(table_path), exist_ok=True)
    with open(table_path, "w") as handle:
        handle.write(text)
    say(f"wrote {table_path}")
    picture(result, picture_path, source)
    say(f"wrote {picture_path}")


# ---------------------------------------------------------------- running

def git(*words):
    result = subprocess.run(["git", *words], cwd=ROOT, capture_output=True, text=True)
    if result.returncode != 0:
        raise ComparisonError(f"git {' '.join(words)} failed: {result.stderr.strip()}")
    return result.stdout


def own_runs(corner):
    """The signoff sim runs of the own clocks at one corner, as (folder, benches, command)."""
    return [
        (own_folder(corner, "steady_clock"), ("steady", "clock"),
         ["signoff", "sim", PUMP_CONFIG, "steady", "clock", "--corner", corner, "--samples", "0", "-j", "1"]),
        (own_folder(corner, "load"), ("load",),
         ["signoff", "sim", PUMP_CONFIG, "load", "--corner", corner, "--at", f"iload=0,{LOAD_A:g}", "-j", "1"]),
    ]


def bench_runs(corner, clock_hz, swing):
    """The signoff sim runs of the bench clocks at one corner, as (folder, benches, command)."""
    runs = []
    for dead in DEAD_SHARES:
        for load in (0.0, LOAD_A):
            runs.append((bench_folder(corner, dead, load), (BENCH,),
                         ["signoff", "sim", BENCH_CONFIG, BENCH, "--corner", corner, "--at", f"fclk={clock_hz:.6g}",
                          "--at", f"swing={swing:.6g}", "--at", f"dead={dead_words(dead)}",
                          "--at", f"iload={load:g}", "-j", "1"]))
    return runs


def run_one(folder, name, command):
    """Run one signoff sim into its folder and keep its command and output there."""
    path = os.path.join(folder, name)
    say(f"starting {name}: {' '.join(command)}")
    start = time.monotonic()
    result = subprocess.run(command + ["--out", path], cwd=ROOT, capture_output=True, text=True)
    seconds = time.monotonic() - start
    os.makedirs(path, exist_ok=True)
    with open(os.path.join(path, COMMAND_FILE), "w") as handle:
        handle.write(" ".join(command + ["--out", path]) + "\n")
    with open(os.path.join(path, OUTPUT_FILE), "w") as handle:
        handle.write(result.stdout + result.stderr)
    say(f"finished {name} in {seconds:.0f} s with exit status {result.returncode}")
    try:
        missed = accepted_status(result.returncode, result.stdout + result.stderr)
    except ComparisonError as error:
        raise ComparisonError(f"{' '.join(command)}: {error}; see {os.path.join(path, OUTPUT_FILE)}") from None
    for row in missed:
        say(f"{name}: signoff judged row {row} missed, which this comparison does not judge")
    return seconds, result.returncode


def accepted_status(status, output):
    """Rows that a finished signoff sim judged missed, or an error for a run that did not finish.

    signoff sim ends with status 1 when a binding row misses. --corner moves
    every row to the corners that it names, so input_power_typical, whose
    limit holds at tt_27, misses at ff_75. Accept that status when the output
    ends as a finished run and names missed rows, and nothing else."""
    lines = [line for line in output.splitlines() if line.strip()]
    finished = bool(lines) and lines[-1].startswith(FINISHED)
    missed = MISSED.findall(output)
    if status == 0 and finished:
        return missed
    if status == 1 and finished and missed:
        return missed
    last = lines[-1] if lines else "no output"
    raise ComparisonError(f"signoff sim ended with status {status} and {last!r}")


def run_all(folder, runs, jobs, manifest):
    """Run a list of (folder, benches, command) with jobs at once, recording each in the manifest."""
    failures = []
    with concurrent.futures.ThreadPoolExecutor(max_workers=jobs) as pool:
        futures = {pool.submit(run_one, folder, name, command): (name, benches, command)
                   for name, benches, command in runs}
        for future in concurrent.futures.as_completed(futures):
            name, benches, command = futures[future]
            try:
                seconds, status = future.result()
            except ComparisonError as error:
                failures.append(str(error))
                continue
            manifest["runs"].append({"name": name, "benches": list(benches), "command": " ".join(command),
                                     "seconds": seconds, "status": status})
    manifest["runs"].sort(key=lambda entry: entry["name"])
    save_manifest(folder, manifest)
    if failures:
        raise ComparisonError("; ".join(failures))


def save_manifest(folder, manifest):
    with open(os.path.join(folder, MANIFEST), "w") as handle:
        json.dump(manifest, handle, indent=1)
        handle.write("\n")


def simulate(folder, jobs):
    """Make every run of the comparison into folder."""
    os.makedirs(folder, exist_ok=True)
    say("writing the junction include of the stages and the capacitor array")
    result = subprocess.run(INCLUDE + ["--out", folder], cwd=ROOT, capture_output=True, text=True)
    sys.stdout.write(result.stdout)
    if result.returncode != 0:
        raise ComparisonError(f"the junction include failed: {result.stderr.strip()}")
    manifest = {"commit": git("rev-parse", "--short", "HEAD").strip(),
                "uncommitted": [line for line in git("status", "--porcelain").splitlines() if line.strip()],
                "started": datetime.datetime.now().isoformat(timespec="seconds"), "jobs": jobs, "runs": []}
    save_manifest(folder, manifest)
    say(f"commit {manifest['commit']}, {len(manifest['uncommitted'])} uncommitted paths, {jobs} runs at once")
    own = [run for corner in CORNERS for run in own_runs(corner)]
    run_all(folder, own, jobs, manifest)
    bench = []
    for corner in CORNERS:
        figures = own_figures(folder, corner)
        say(f"{corner}: bench clocks at {figures['fclk_mhz']:.6g} MHz and {figures['swing_v']:.6g} V")
        bench += bench_runs(corner, figures["fclk_mhz"] * 1e6, round_swing(figures["swing_v"]))
    run_all(folder, bench, jobs, manifest)
    manifest["finished"] = datetime.datetime.now().isoformat(timespec="seconds")
    save_manifest(folder, manifest)


def main(argv=None):
    parser = argparse.ArgumentParser(prog=GENERATOR, description=__doc__)
    parser.add_argument("--from", dest="source", metavar="DIR",
                        help="read the finished runs in DIR and simulate nothing")
    parser.add_argument("--out", default=OUT, help="folder of the runs when simulating")
    parser.add_argument("--jobs", type=int, default=3, help="signoff sim runs at once")
    parser.add_argument("--table", default=TABLE, help="reST table to write")
    parser.add_argument("--picture", default=PICTURE, help="PNG picture to write")
    args = parser.parse_args(argv)
    if args.jobs < 1:
        parser.error("--jobs must be at least 1")
    try:
        if args.source is None:
            simulate(args.out, args.jobs)
            source = args.out
        else:
            source = args.source
            say(f"reading the finished runs in {source}")
        result = collect(source)
        hand = result["hand"]
        say(f"hand calculation at {HAND_CORNER}: clock charge at VIN {hand['clock_vin_uw']:.3f} uW against"
            f" {hand['simulated_clock_vin_uw']:.3f} uW simulated")
        for run in result["runs"]:
            say(f"{run['name']} {run['deck']}: {run['periods']} periods, {run['seconds']:.0f} s")
        write(result, source, args.table, args.picture)
    except (ComparisonError, OSError) as error:
        print(f"clock comparison: FAILED: {error}", file=sys.stderr, flush=True)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())

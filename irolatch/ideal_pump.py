"""Ideal-clock pump bench."""

# Run as: python3 -m irolatch.ideal_pump CORNER FREQUENCY_HZ --folder FOLDER [--swing V] [--load A] ...
# or: python3 -m irolatch.ideal_pump study a|b|b2|c|d|e --folder FOLDER [--workers 3]

import argparse
import json
import math
import os
import re
import sys
from concurrent.futures import ThreadPoolExecutor, as_completed
from dataclasses import dataclass

from irolatch import corners, sizes, spice
from irolatch.primitives import cap_array, cts_pair
from irolatch.primitives import switch as sw
from irolatch.study_decks import (LOAD_CAP, RINGS, STAGES, START_NAMES, VIN, ModelSwitch, check_start, cut,
                                  junction_lines, number, pump_cap, pump_cells, pump_switches, ring_nets,
                                  stage_lines, start_levels, value_at)

# Keep the stage nets under their old names, which the benches read
from irolatch.study_decks import stage_input, stage_output

EDGE = 0.01             # rise and fall time of the clocks and of the VIN step, fraction of the period
POINTS = 200            # output points per period
STEP_LIMIT = 100        # largest time step, one period over this
WINDOW = 10             # whole periods that the figures average over
STEADY_MV = 1.0         # steady when VOUT drifts less than this over WINDOW periods, mV
SETTLE = 0.9            # settle_us marks VOUT at this fraction of final
AUX_FRACTION = 0.1      # auxiliary width of a swept switch, fraction of its width
TABLE = "waves.txt"
SWITCHES = (sw.Switch, ModelSwitch)     # drawn switches and switches for the benches alone
RESULT = "figures.json"
OVERLOAD_TIMEOUT = 300    # s, a collapsing run that crawls longer is reported as not finished

# Match ngspice's abort messages
ABORT = re.compile(r"timestep too small[^\n]*?time\s*=\s*([-+]?\d[\d.]*(?:[eE][-+]?\d+)?)", re.IGNORECASE)
INITIAL = re.compile(r"timestep too small; initial timepoint", re.IGNORECASE)
ABORT_ANY = re.compile(r"timestep too small|simulation\(s\) aborted", re.IGNORECASE)


def fingers(width):
    """Fingers of a swept switch, at least the pump's two and at most 10 um each."""
    return max(sizes.CTS_NMOS_NG, math.ceil(round(width / sw.MAX_FINGER, 9)))


def swept_switch(kind, width, aux_width=None):
    """A switch of total width W with the pump's length of its kind and an auxiliary device of W / 10."""
    if aux_width is None:
        aux_width = round(min(max(width * AUX_FRACTION, sw.MIN_AUX), sw.MAX_AUX), 3)
    length = sizes.CTS_NMOS_L if kind == "n" else sizes.CTS_PMOS_L
    return sw.Switch(kind, width, length, fingers(width), aux_width, length)


def swept_switches(nmos_width, pmos_width=None):
    """The NMOS and PMOS switches of one sweep point, PMOS as wide as the NMOS unless given."""
    return swept_switch("n", nmos_width), swept_switch("p", nmos_width if pmos_width is None else pmos_width)


def cut_switches(switches, fraction):
    """The switches with only the CTS widths scaled, fingers and auxiliary devices kept.

    Return model switches, which the benches take but the generators never draw,
    since a tenth of a narrow switch lies below the core's finger."""
    return tuple(cut(switch, fraction) for switch in switches)


def tub_nodes():
    """Each tub's p-well node and stage, by a short name."""
    nodes = {}
    for stage in range(1, STAGES + 1):
        for key, (kind, _, _, _, bulk) in cts_pair.SWITCHES.items():
            if kind == "n":
                nodes[f"s{stage}.{key.lower()}"] = (stage, f"xstage{stage}.{bulk.lower()}")
    return nodes


# Check the bench settings

@dataclass(frozen=True)
class Bench:
    """One ideal-clock pump run."""

    corner: str
    frequency: float            # Hz
    swing: float = 0.40         # clock high level, V
    duty: float = 0.5           # CLK high fraction
    load: float = 0.0           # DC sink at VOUT, A
    start: object = "twothirds"
    periods: int = 300
    switches: tuple = None
    cap: tuple = None
    ring: str = "VOUT"
    vin: float = VIN
    stop_above: float = None    # end the run once VOUT rises past this, V
    stop_below: float = None    # end the run once VOUT falls past this, V

    def __post_init__(self):
        corners.corner(self.corner)
        number("frequency", self.frequency, 0, None, low_open=True)
        number("swing", self.swing, 0, 1.5)
        number("duty", self.duty, 0.05, 0.95)
        number("load", self.load, 0, 1e-3)
        number("vin", self.vin, 0, 1.5, low_open=True)
        if isinstance(self.periods, bool) or not isinstance(self.periods, int) or not 1 <= self.periods <= 100000:
            raise ValueError(f"periods must be a whole number from 1, got {self.periods!r}")
        check_start(self.start, self.vin)
        if self.ring not in RINGS:
            raise ValueError(f"ring must be one of {RINGS}, got {self.ring!r}")
        for name in ("stop_above", "stop_below"):
            if getattr(self, name) is not None:
                number(name, getattr(self, name), 0, 3)
        nmos, pmos = self.pair
        if not isinstance(nmos, SWITCHES) or not isinstance(pmos, SWITCHES) or (nmos.kind, pmos.kind) != ("n", "p"):
            raise ValueError(f"switches must be (NMOS Switch, PMOS Switch), got {self.switches!r}")
        self.capacitor

    @property
    def pair(self):
        return self.switches or pump_switches()

    @property
    def capacitor(self):
        values = self.cap or pump_cap()
        if not isinstance(values, (tuple, list)) or len(values) != 3:
            raise ValueError(f"cap must be (unit_w, unit_l, units), got {values!r}")
        return cap_array.CapArray(*values)

    @property
    def period(self):
        return 1.0 / self.frequency

    @property
    def edge(self):
        return EDGE * self.period

    def initial(self):
        """Initial node voltages, or an empty dict when every node starts from the operating point."""
        return start_levels(self.start, self.vin)


# Write the deck

def deck(bench):
    """Text of the ngspice deck of one run."""
    b = bench
    nmos, pmos = b.pair
    period, edge = b.period, b.edge
    high = b.duty * period - edge
    low = period - b.duty * period
    delay = low - edge / 2
    stop = b.periods * period
    lines = [
        f"* Ideal-clock three-stage pump, {b.corner}, {b.frequency / 1e6:g} MHz, swing {b.swing:g} V, "
        f"duty {b.duty:g}, load {b.load:g} A, start {b.start}, tub rings on {b.ring}",
        "* Written by irolatch/ideal_pump.py",
        corners.corner(b.corner).header().rstrip("\n"),
        "",
        "* Cells",
        *(text.rstrip("\n") for text in pump_cells((nmos, pmos), b.capacitor).values()),
        "",
        "* Sources and load",
    ]
    if b.start == "zero":
        lines.append(f"Vvin vin 0 PWL(0 0 {edge:.6g} {b.vin:g})")
    else:
        lines.append(f"Vvin vin 0 {b.vin:g}")
    # Draw CLKB as CLK with its levels swapped, so it is the exact complement
    lines.append(f"Vclk clk 0 PULSE(0 {b.swing:g} {delay:.6g} {edge:.6g} {edge:.6g} {high:.6g} {period:.6g})")
    lines.append(f"Vclkb clkb 0 PULSE({b.swing:g} 0 {delay:.6g} {edge:.6g} {edge:.6g} {high:.6g} {period:.6g})")
    lines.append(f"Cload vout 0 {LOAD_CAP:g}")
    lines.append(f"Iload vout 0 {b.load:g}")
    lines += ["", "* Stages, ports IN OUT P Q VOUT VSS"]
    lines += stage_lines(b.ring)
    lines.append("")
    lines += junction_lines((nmos, pmos), b.ring)
    initial = b.initial()
    if initial:
        lines += ["", ".ic " + " ".join(f"v({node})={value:.6g}" for node, value in initial.items())]
    vectors = ["v(vout)", "v(vin)", "i(vvin)", "v(clk)", "i(vclk)", "v(clkb)", "i(vclkb)", "v(out1)", "v(out2)"]
    vectors += [f"v({node})" for _, node in tub_nodes().values()]
    lines += ["", ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames"]
    if b.stop_above is not None:
        lines.append(f"stop when v(vout) > {b.stop_above:g}")
    if b.stop_below is not None:
        lines.append(f"stop when v(vout) < {b.stop_below:g}")
    lines.append(f"tran {period / POINTS:.6g} {stop:.6g} 0 {period / STEP_LIMIT:.6g}")
    lines.append(f"wrdata {TABLE} {' '.join(vectors)}")
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


# Read the run

def read_table(path):
    """Columns of a wrdata table with a header line, by lower-case name."""
    if not os.path.isfile(path):
        raise spice.SimulationError(f"ngspice wrote no table {path}")
    with open(path) as handle:
        header = handle.readline().split()
        if not header or header[0].lower() != "time":
            raise spice.SimulationError(f"{path}: the table has no header line starting with time")
        names = [name.lower() for name in header]
        columns = {name: [] for name in names}
        for number_, line in enumerate(handle, 2):
            words = line.split()
            if len(words) != len(names):
                raise spice.SimulationError(f"{path}, line {number_}: {len(words)} values for {len(names)} columns")
            try:
                values = [float(word) for word in words]
            except ValueError:
                raise spice.SimulationError(f"{path}, line {number_}: not a number in {line.strip()!r}") from None
            if not all(math.isfinite(value) for value in values):
                raise spice.SimulationError(f"{path}, line {number_}: a value is not finite")
            for name, value in zip(names, values):
                columns[name].append(value)
    if len(columns["time"]) < 2:
        raise spice.SimulationError(f"{path}: the table holds fewer than two time points")
    time = columns["time"]
    if any(b < a for a, b in zip(time, time[1:])):
        raise spice.SimulationError(f"{path}: time does not rise")
    # Keep the later of two points at one time, since ngspice writes a breakpoint twice
    keep = [index for index in range(len(time)) if index + 1 == len(time) or time[index + 1] > time[index]]
    if len(keep) < len(time):
        columns = {name: [values[index] for index in keep] for name, values in columns.items()}
    if len(columns["time"]) < 2:
        raise spice.SimulationError(f"{path}: the table holds fewer than two time points")
    return columns


def column(columns, name):
    if name not in columns:
        raise spice.SimulationError(f"the table has no column {name}")
    return columns[name]


def integral(time, values, start, end):
    """Trapezoidal integral of a sampled wave from start to end, by linear interpolation at the ends."""
    total = 0.0
    for index in range(1, len(time)):
        t0, t1 = time[index - 1], time[index]
        if t1 <= start or t0 >= end:
            continue
        v0, v1 = values[index - 1], values[index]
        a, b = max(t0, start), min(t1, end)
        slope = (v1 - v0) / (t1 - t0)
        total += ((v0 + slope * (a - t0)) + (v0 + slope * (b - t0))) / 2 * (b - a)
    return total


def mean(time, values, start, end):
    return integral(time, values, start, end) / (end - start)


def driven(time, columns, bench, start, stop, count):
    """Charge that CMOS clock drivers would draw from their supply per period, over the swing, pF.

    An ideal source takes back on the fall the energy it gave on the rise, so
    clock_uw counts only what the pump dissipates. A driver's pull-up instead
    draws from its supply all the charge that leaves its output, and its pull-down
    sinks what flows back, so count the outgoing current alone."""
    charge = 0.0
    for source in ("vclk", "vclkb"):
        outgoing = [max(-i, 0.0) for i in column(columns, f"i({source})")]
        charge += integral(time, outgoing, start, stop)
    return 1e12 * charge / count / bench.swing


def first_crossing(time, values, level):
    """First time a wave reaches level from below, interpolated, or None."""
    if values[0] >= level:
        return time[0]
    for index in range(1, len(time)):
        if values[index] >= level:
            v0, v1 = values[index - 1], values[index]
            t0, t1 = time[index - 1], time[index]
            return t0 + (level - v0) / (v1 - v0) * (t1 - t0)
    return None


def largest(named):
    """The name and value of the largest of named values."""
    if not named:
        raise ValueError("no values to pick from")
    name = max(named, key=lambda key: named[key])
    return name, named[name]


def forward_bias(columns, ring):
    """Largest p-well over ring voltage of each tub over the run, mV."""
    rings = ring_nets(ring)
    result = {}
    for name, (stage, node) in tub_nodes().items():
        well = column(columns, f"v({node})")
        ring_wave = column(columns, f"v({rings[stage]})")
        result[name] = 1000.0 * max(a - b for a, b in zip(well, ring_wave))
    return result


def figures(columns, bench, final=None, aborted_at=None):
    """Figures of one run from its table."""
    b = bench
    time = column(columns, "time")
    vout = column(columns, "v(vout)")
    period = b.period
    end = time[-1]
    # Allow a thousandth of a period, since ngspice may stop a hair short of its end time
    whole = int(math.floor(end / period + 1e-3))
    result = {"periods": whole, "end_us": end * 1e6}
    if aborted_at is None and whole < b.periods and b.stop_above is None and b.stop_below is None:
        raise spice.SimulationError(f"the run ended at {end * 1e6:.3f} us, before its {b.periods} periods, without an abort")

    # Average over the last whole periods
    count = min(WINDOW, whole)
    if count >= 1:
        stop = whole * period
        start = stop - count * period
        result["window_periods"] = count
        result["vout_v"] = mean(time, vout, start, stop)
        inside = [v for t, v in zip(time, vout) if start < t < stop]
        inside += [value_at(time, vout, start), value_at(time, vout, stop)]
        result["ripple_mv"] = 1000.0 * (max(inside) - min(inside))
        vin_current = [-i for i in column(columns, "i(vvin)")]
        result["pin_uw"] = 1e6 * b.vin * mean(time, vin_current, start, stop)
        clock_power = [-(v1 * i1 + v2 * i2) for v1, i1, v2, i2 in zip(
            column(columns, "v(clk)"), column(columns, "i(vclk)"), column(columns, "v(clkb)"), column(columns, "i(vclkb)"))]
        result["clock_uw"] = 1e6 * mean(time, clock_power, start, stop)
        result["switched_pf"] = (1e12 * result["clock_uw"] * 1e-6 / (b.swing ** 2 * b.frequency)) if b.swing > 0 else None
        result["driven_pf"] = driven(time, columns, b, start, stop, count) if b.swing > 0 else None
        span = min(WINDOW, whole - 1)
        if span >= 1:
            last = mean(time, vout, stop - period, stop)
            earlier = mean(time, vout, stop - (span + 1) * period, stop - span * period)
            result["drift_mv"] = 1000.0 * (last - earlier)
        else:
            result["drift_mv"] = None
    else:
        for name in ("vout_v", "ripple_mv", "pin_uw", "clock_uw", "switched_pf", "driven_pf", "drift_mv"):
            result[name] = None
        result["window_periods"] = 0
    result["vout_end_v"] = vout[-1]
    result["final_estimate_v"] = final_estimate(time, vout, period, whole)
    result["vout_max_v"] = max(vout)

    # Judge start and settling
    crossing = first_crossing(time, vout, 3 * b.vin)
    result["started"] = 1 if crossing is not None else 0
    result["start_us"] = None if crossing is None else crossing * 1e6
    if final is not None:
        number("final", final, 0, None, low_open=True)
        settle = first_crossing(time, vout, SETTLE * final)
        result["settle_us"] = None if settle is None else settle * 1e6
    else:
        result["settle_us"] = None

    # Pick the worst tub forward bias
    forward = forward_bias(columns, b.ring)
    result["forward_mv"] = forward
    result["worst_tub"], result["worst_forward_mv"] = largest(forward)
    result["aborted"] = aborted_at is not None
    result["aborted_us"] = None if aborted_at is None else aborted_at * 1e6
    return result


def abort_time(output):
    """Time at which ngspice gave up on the transient, or None when it did not."""
    match = ABORT.search(output)
    if match:
        return float(match.group(1))
    if INITIAL.search(output):
        return 0.0
    if ABORT_ANY.search(output):
        raise spice.SimulationError("ngspice aborted the transient but printed no time")
    return None


def final_estimate(time, values, period, whole):
    """Final value of a first-order approach, from three period means a third of the run apart, or None."""
    step = whole // 3
    if step < 2:
        return None
    means = [mean(time, values, (k - 1) * period, k * period) for k in (whole - 2 * step, whole - step, whole)]
    first, second = means[1] - means[0], means[2] - means[1]
    if first == 0 or second == 0 or (first > 0) != (second > 0) or abs(second) >= abs(first):
        return None
    ratio = second / first
    return means[2] + second * ratio / (1 - ratio)


def holds(result, level):
    """Whether the output holds a level: True, False, or None while undecided.

    It holds when it rose past the level and is still rising, or when its mean
    is at or above the level and not falling by the steady rule. It fails when
    its mean is below the level and it is not rising by the steady rule, or
    when an abort ended the run. A run below the level and still rising is
    undecided."""
    if result.get("aborted"):
        return False
    vout, drift, end = result.get("vout_v"), result.get("drift_mv"), result.get("vout_end_v")
    if vout is None or drift is None or end is None:
        raise ValueError("the run gave no mean, drift or end value to judge")
    if end >= level and drift > 0:
        return True
    if vout >= level:
        return True if drift > -STEADY_MV else None
    return False if drift < STEADY_MV else None


# Run the pump

def simulate(corner, frequency, *, swing=0.40, duty=0.5, load=0.0, start="twothirds", periods=300,
             switches=None, cap=None, ring="VOUT", vin=VIN, folder, final=None, stop_above=None,
             stop_below=None, timeout=spice.TIMEOUT, reuse=False):
    """Run one ideal-clock pump and return its figures.

    An aborted run returns the figures of what it ran, with aborted True and
    aborted_us. Any other failure raises spice.SimulationError. With reuse,
    a folder that holds the same deck and its figures is read, not run."""
    bench = Bench(corner, frequency, swing, duty, load, start, periods, switches, cap, ring, vin, stop_above, stop_below)
    if final is not None:
        number("final", final, 0, None, low_open=True)
    text = deck(bench)
    saved = os.path.join(folder, RESULT)
    if reuse and os.path.isfile(saved) and os.path.isfile(os.path.join(folder, "deck.cir")):
        with open(os.path.join(folder, "deck.cir")) as handle:
            if handle.read() == text:
                with open(saved) as handle:
                    record = json.load(handle)
                if record.get("final") == final:
                    return record["figures"]
    os.makedirs(folder, exist_ok=True)
    for name in (TABLE, RESULT, "ngspice.log"):
        if os.path.exists(os.path.join(folder, name)):
            os.remove(os.path.join(folder, name))
    try:
        output = spice.run(text, folder, timeout=timeout)
    except spice.SimulationError:
        log = os.path.join(folder, "ngspice.log")
        output = open(log).read() if os.path.isfile(log) else ""
        if not output or abort_time(output) is None:
            raise
    aborted_at = abort_time(output)
    result = figures(read_table(os.path.join(folder, TABLE)), bench, final, aborted_at)
    with open(saved, "w") as handle:
        json.dump({"final": final, "figures": result}, handle, indent=1)
    return result


# Run the design studies

def run_all(jobs, workers, failures=False):
    """Run (key, keywords) jobs on parallel workers; yield (key, result) as each ends.

    With failures, a run that raises yields its error text in place of figures."""
    with ThreadPoolExecutor(workers) as pool:
        futures = {pool.submit(simulate, reuse=True, **keywords): key for key, keywords in jobs}
        for future in as_completed(futures):
            try:
                yield futures[future], future.result()
            except spice.SimulationError as error:
                if not failures:
                    raise
                yield futures[future], str(error).splitlines()[0]


def find_lowest(low, high, runs, decide, report):
    """Lowest frequency at which decide(frequency) holds, by bisection on a log scale.

    Returns (highest failing, lowest passing) frequency, either None when no
    run fell on that side, and the decisions made."""
    failing, passing = low, high
    seen_fail = seen_pass = None
    decisions = []
    for _ in range(runs):
        frequency = math.sqrt(failing * passing)
        verdict = decide(frequency)
        decisions.append((frequency, verdict))
        report(frequency, verdict)
        if verdict:
            passing = seen_pass = frequency
        else:
            failing = seen_fail = frequency
    return seen_fail, seen_pass, decisions


def verdict(result, level):
    """A pass or fail for a bisection, with the final estimate deciding a run still rising below the level."""
    if result.get("vout_v") is None:
        return result["vout_end_v"] >= level, "end"
    decided = holds(result, level)
    if decided is not None:
        return decided, "run"
    estimate = result.get("final_estimate_v")
    return (estimate is not None and estimate >= level), "estimate"


def study(name, out, workers):
    """Run one of the design studies a to e and print its table."""
    say = lambda message: print(f"study {name}: {message}", flush=True)
    os.makedirs(out, exist_ok=True)
    present = pump_switches()
    rows = []

    if name == "a":
        jobs = []
        for swing in (0.40, 0.394):
            for periods in (300, 800):
                key = (swing, periods)
                jobs.append((key, dict(corner="ss_0", frequency=0.8e6, swing=swing, load=100e-9, start=0.9,
                                       periods=periods, folder=os.path.join(out, f"swing{swing:g}_periods{periods}"))))
        for (swing, periods), r in run_all(jobs, workers):
            say(f"swing {swing:g} V, {periods} periods: vout_v {r['vout_v']:.4f}, drift_mv {r['drift_mv']:.2f}")
            rows.append(dict(swing=swing, periods=periods, vout_v=r["vout_v"], drift_mv=r["drift_mv"],
                             ripple_mv=r["ripple_mv"], estimate_v=r["final_estimate_v"], aborted=r["aborted"]))

    elif name == "b":
        points = [(w, w) for w in (10, 20, 30, 40)] + [(10, 20), (20, 40)]
        level = 1.00

        def point(nmos_width, pmos_width, duty):
            switches = swept_switches(nmos_width, pmos_width)
            tag = f"n{nmos_width}_p{pmos_width}_duty{duty:g}"
            log = []

            def decide(frequency):
                folder = os.path.join(out, tag, f"{frequency / 1e6:.4f}MHz")
                r = simulate("ss_0", frequency, swing=0.38, duty=duty, load=100e-9, start=0.9, periods=600,
                             switches=switches, folder=folder, stop_above=level + 0.02, stop_below=0.6)
                passed, how = verdict(r, level)
                log.append(dict(mhz=frequency / 1e6, vout_v=r["vout_v"], end_v=r["vout_end_v"], drift_mv=r["drift_mv"],
                                estimate_v=r["final_estimate_v"], periods=r["periods"], passed=passed, by=how,
                                aborted=r["aborted"]))
                return passed

            report = lambda frequency, passed: say(f"{tag} {frequency / 1e6:.4f} MHz {'holds' if passed else 'fails'}")
            failing, passing, _ = find_lowest(0.1e6, 2.0e6, 7, decide, report)
            return dict(nmos_w=nmos_width, pmos_w=pmos_width, duty=duty,
                        highest_failing_mhz=None if failing is None else failing / 1e6,
                        lowest_passing_mhz=None if passing is None else passing / 1e6, runs=log)

        with ThreadPoolExecutor(workers) as pool:
            futures = [pool.submit(point, n, p_, duty) for n, p_ in points for duty in (0.45, 0.55)]
            futures += [pool.submit(simulate, "tt_27", 10e6, periods=300, switches=swept_switches(n, p_), reuse=True,
                                    folder=os.path.join(out, f"n{n}_p{p_}_tt27_noload")) for n, p_ in points]
            for future, job in zip(futures, [(n, p_, d) for n, p_ in points for d in (0.45, 0.55)] + [(n, p_, None) for n, p_ in points]):
                result = future.result()
                if job[2] is None:
                    say(f"n{job[0]} p{job[1]} tt_27 10 MHz no load: switched_pf {result['switched_pf']:.4f}, "
                        f"vout_v {result['vout_v']:.4f}")
                    rows.append(dict(nmos_w=job[0], pmos_w=job[1], tt27_switched_pf=result["switched_pf"],
                                     tt27_vout_v=result["vout_v"], tt27_clock_uw=result["clock_uw"]))
                else:
                    rows.append(result)

    elif name == "b2":
        level = 1.00
        jobs = []
        for width in (10, 20, 30, 40):
            for duty in (0.45, 0.55):
                for frequency in (3e6, 5e6):
                    jobs.append(((width, duty, frequency), dict(
                        corner="ss_0", frequency=frequency, swing=0.38, duty=duty, load=100e-9, start=0.9, periods=600,
                        switches=swept_switches(width), stop_above=level + 0.02, stop_below=0.6,
                        folder=os.path.join(out, f"n{width}_p{width}_duty{duty:g}", f"{frequency / 1e6:.4f}MHz"))))
        for (width, duty, frequency), r in run_all(jobs, workers):
            passed, how = verdict(r, level)
            say(f"W {width} um duty {duty:g} {frequency / 1e6:g} MHz: {'holds' if passed else 'fails'} by {how}, "
                f"end {r['vout_end_v']:.4f} V, estimate {r['final_estimate_v']}")
            rows.append(dict(width=width, duty=duty, mhz=frequency / 1e6, passed=passed, by=how, vout_v=r["vout_v"],
                             end_v=r["vout_end_v"], drift_mv=r["drift_mv"], estimate_v=r["final_estimate_v"],
                             periods=r["periods"], aborted=r["aborted"]))

    elif name == "c":
        jobs = []
        # Clock each corner at the path bench's ring frequency from the sizes file
        clocks = {corner: sizes.PREDICTIONS[f"clock_mhz_{corner}"] * 1e6 for corner in ("ss_0", "ff_75")}
        for label, switches in (("present", present),):
            for ring in RINGS:
                for corner, frequency in clocks.items():
                    base = dict(corner=corner, frequency=frequency, switches=switches, ring=ring)
                    jobs.append(((label, ring, corner, "startup"), dict(base, start="zero", periods=300, stop_above=SETTLE * 1.5,
                                 folder=os.path.join(out, f"{label}_{ring}_{corner}_startup"))))
                    jobs.append(((label, ring, corner, "overload"), dict(base, start="twothirds", load=1e-6, periods=100,
                                 timeout=OVERLOAD_TIMEOUT,
                                 folder=os.path.join(out, f"{label}_{ring}_{corner}_overload"))))
        for key, r in run_all(jobs, workers, failures=True):
            if isinstance(r, str):
                say(f"{' '.join(key)}: FAILED: {r}")
                rows.append(dict(sizes=key[0], ring=key[1], corner=key[2], case=key[3], failed=r))
                continue
            say(f"{' '.join(key)}: worst_forward_mv {r['worst_forward_mv']:.1f} at {r['worst_tub']}, aborted {r['aborted']}")
            rows.append(dict(sizes=key[0], ring=key[1], corner=key[2], case=key[3], forward_mv=r["forward_mv"],
                             worst_forward_mv=r["worst_forward_mv"], aborted=r["aborted"], aborted_us=r["aborted_us"],
                             vout_end_v=r["vout_end_v"], periods=r["periods"], start_us=r["start_us"]))

    elif name == "d":
        jobs = []
        for width in (10, 30):
            for corner, frequency in (("tt_27", 10e6), ("ff_75", 40e6)):
                jobs.append(((width, corner), dict(corner=corner, frequency=frequency, switches=swept_switches(width),
                                                   periods=300, folder=os.path.join(out, f"w{width}_{corner}"))))
        for (width, corner), r in run_all(jobs, workers):
            say(f"W {width} um {corner}: vout_v {r['vout_v']:.4f}, pin_uw {r['pin_uw']:.4g}, switched_pf {r['switched_pf']:.4f}")
            rows.append(dict(width=width, corner=corner, vout_v=r["vout_v"], drift_mv=r["drift_mv"], pin_uw=r["pin_uw"],
                             clock_uw=r["clock_uw"], switched_pf=r["switched_pf"]))

    elif name == "e":
        intact = swept_switches(30)
        steady = simulate("ss_0", 0.5e6, switches=intact, periods=300, folder=os.path.join(out, "steady"))
        final = steady["vout_v"]
        say(f"steady final {final:.4f} V, drift {steady['drift_mv']:.3f} mV, 90% point {SETTLE * final:.4f} V")
        jobs = [((label,), dict(corner="ss_0", frequency=0.5e6, switches=switches, start="zero", periods=600, final=final,
                                stop_above=SETTLE * final, folder=os.path.join(out, label)))
                for label, switches in (("intact", intact), ("cts_tenth", cut_switches(intact, 0.1)))]
        rows.append(dict(case="steady", vout_v=final, drift_mv=steady["drift_mv"]))
        for (label,), r in run_all(jobs, workers):
            say(f"{label}: settle_us {r['settle_us']}, start_us {r['start_us']}, end {r['vout_end_v']:.4f} V after {r['periods']} periods")
            rows.append(dict(case=label, settle_us=r["settle_us"], start_us=r["start_us"], vout_end_v=r["vout_end_v"],
                             periods=r["periods"], aborted=r["aborted"]))
    else:
        raise ValueError(f"unknown study {name!r}, expected a, b, b2, c, d or e")

    path = os.path.join(out, "results.json")
    with open(path, "w") as handle:
        json.dump(rows, handle, indent=1, default=str)
    say(f"wrote {path}")
    return rows


def format_result(result):
    """One line per figure, for a log."""
    lines = []
    for name, value in result.items():
        if isinstance(value, dict):
            value = ", ".join(f"{key} {item:.1f}" for key, item in value.items())
        elif isinstance(value, float):
            value = f"{value:.6g}"
        lines.append(f"{name} = {value}")
    return "\n".join(lines)


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if argv and argv[0] == "study":
        parser = argparse.ArgumentParser(prog="python3 -m irolatch.ideal_pump study", description="Run one design study.")
        parser.add_argument("name", choices=["a", "b", "b2", "c", "d", "e"])
        parser.add_argument("--folder", required=True)
        parser.add_argument("--workers", type=int, default=3, help="parallel ngspice runs, one core each")
        args = parser.parse_args(argv[1:])
        study(args.name, args.folder, args.workers)
        return 0
    parser = argparse.ArgumentParser(prog="python3 -m irolatch.ideal_pump", description="Run the ideal-clock pump once.")
    parser.add_argument("corner")
    parser.add_argument("frequency", type=float, help="clock frequency, Hz")
    parser.add_argument("--folder", required=True)
    parser.add_argument("--swing", type=float, default=0.40)
    parser.add_argument("--duty", type=float, default=0.5)
    parser.add_argument("--load", type=float, default=0.0)
    parser.add_argument("--start", default="twothirds")
    parser.add_argument("--periods", type=int, default=300)
    parser.add_argument("--ring", default="VOUT")
    parser.add_argument("--final", type=float)
    args = parser.parse_args(argv)
    start = args.start if args.start in START_NAMES else float(args.start)
    print(f"ideal pump: running {args.corner} at {args.frequency / 1e6:g} MHz in {args.folder}", flush=True)
    try:
        result = simulate(args.corner, args.frequency, swing=args.swing, duty=args.duty, load=args.load, start=start,
                          periods=args.periods, ring=args.ring, folder=args.folder, final=args.final)
    except (spice.SimulationError, ValueError, KeyError) as error:
        print(f"ideal pump: FAILED: {error}", flush=True)
        return 1
    print(format_result(result), flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())

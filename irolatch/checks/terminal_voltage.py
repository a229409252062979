"""Terminal-voltage check."""

import argparse
import json
import math
import os
import re
import sys
import time
from array import array
from concurrent.futures import ProcessPoolExecutor
from dataclasses import dataclass, field

from irolatch import corners, spice
from irolatch.checks.frame import counted

LIMIT = 1.32            # V, the 1.2 V nominal supply of sg13_lv devices plus 10%
MOS_MODELS = {"sg13_lv_nmos": "n", "sg13_lv_pmos": "p"}
TERMINALS = ("d", "g", "s", "b")
GROUND = "0"
WORST_COUNT = 10

# Kit cells that hold no MOS device and are not judged
OTHER_KIT_CELLS = ("cap_cmim", "isolbox", "ddnwpsub", "dantenna", "dpantenna", "rsil", "rppd", "rhigh")

# Elements that hold no MOS device, by first letter, with their least word count
OTHER_ELEMENTS = {"r": 4, "c": 4, "l": 4, "v": 3, "i": 3, "d": 4, "b": 4, "e": 5, "f": 5, "g": 5, "h": 5, "k": 4}

# Cards that set up the analysis and add no device
ANALYSIS_CARDS = (".temp", ".param", ".ic", ".nodeset", ".option", ".options", ".save", ".tran", ".op", ".dc",
                  ".ac", ".meas", ".measure", ".model", ".func", ".print", ".plot", ".probe", ".title", ".csparam")


class TerminalVoltageError(ValueError):
    """An input that the check cannot judge: a netlist, table or window it cannot read."""


def say(message):
    print(f"terminal voltage: {message}", flush=True)


# ---------------------------------------------------------------- netlist

@dataclass
class Device:
    """One MOS device with the flat names of its drain, gate, source and body nodes."""

    name: str
    kind: str               # n or p
    nodes: tuple            # drain, gate, source, body
    cell: str               # cell of its top-level instance, or the model at top level


@dataclass
class Circuit:
    """Flat MOS devices of a netlist and what else it held."""

    devices: list = field(default_factory=list)
    instances: int = 0      # subcircuit instances expanded
    others: int = 0         # elements and kit cells that are not judged
    warnings: list = field(default_factory=list)

    def nodes(self):
        """Every terminal node of every device, in order of first use."""
        seen = {}
        for device in self.devices:
            for node in device.nodes:
                seen.setdefault(node, None)
        return list(seen)


def logical_lines(path, text=None, depth=0):
    """Lines of a netlist as (place, text), continuations joined and comments dropped.

    Read each .include in place, relative to the file that names it."""
    if depth > 10:
        raise TerminalVoltageError(f"{path}: includes nest deeper than 10 files")
    if text is None:
        if not os.path.isfile(path):
            raise TerminalVoltageError(f"{path}: no such netlist")
        with open(path, errors="replace") as handle:
            text = handle.read()
    lines = []
    for number, raw in enumerate(text.splitlines(), 1):
        line = raw.split(";", 1)[0]
        line = re.sub(r"\s\$.*", "", line).rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.lstrip().startswith("+"):
            if not lines:
                raise TerminalVoltageError(f"{path}:{number}: a continuation line with nothing before it")
            place, before = lines[-1]
            lines[-1] = (place, before + " " + line.lstrip()[1:])
            continue
        lines.append((f"{path}:{number}", line.strip()))

    # Expand includes
    expanded = []
    for place, line in lines:
        words = line.split()
        if words[0].lower() == ".include" or words[0].lower() == ".inc":
            if len(words) != 2:
                raise TerminalVoltageError(f"{place}: cannot read the include line {line!r}")
            name = words[1].strip("'\"")
            name = name if os.path.isabs(name) else os.path.join(os.path.dirname(path), name)
            expanded += logical_lines(name, depth=depth + 1)
        else:
            expanded.append((place, line))
    return expanded


def tokens(line):
    """Words of a line, with spaces around = removed."""
    return re.sub(r"\s*=\s*", "=", line).split()


def positional(words):
    """Words that are not parameters."""
    return [word for word in words if "=" not in word and word.lower() != "params:"]


def parse(path, text=None):
    """Subcircuits, top-level lines and global nodes of a netlist."""
    subcircuits = {}
    top = []
    global_nodes = {GROUND}
    current = None
    in_control = False
    for place, line in logical_lines(path, text):
        words = tokens(line)
        card = words[0].lower()

        # Skip control blocks
        if in_control:
            if card == ".endc":
                in_control = False
            continue
        if card == ".control":
            in_control = True
            continue
        if card == ".end":
            break

        # Collect subcircuit bodies
        if card == ".subckt":
            if current is not None:
                raise TerminalVoltageError(f"{place}: a .subckt inside .subckt {current[0]} is not read")
            names = positional(words[1:])
            if not names:
                raise TerminalVoltageError(f"{place}: a .subckt line without a name")
            name = names[0].lower()
            if name in subcircuits:
                raise TerminalVoltageError(f"{place}: subcircuit {name} is defined twice")
            current = (name, [port.lower() for port in names[1:]], [], place)
            continue
        if card == ".ends":
            if current is None:
                raise TerminalVoltageError(f"{place}: .ends without .subckt")
            subcircuits[current[0]] = current[1:]
            current = None
            continue
        if card == ".global":
            global_nodes.update(word.lower() for word in words[1:])
            continue
        if card == ".lib":
            if len(words) != 3:
                raise TerminalVoltageError(f"{place}: only a .lib line that loads FILE SECTION is read, got {line!r}")
            continue
        if card.startswith("."):
            if card not in ANALYSIS_CARDS:
                raise TerminalVoltageError(f"{place}: cannot read the card {line!r}")
            continue
        (current[2] if current is not None else top).append((place, words))
    if in_control:
        raise TerminalVoltageError(f"{path}: .control without .endc")
    if current is not None:
        raise TerminalVoltageError(f"{current[3]}: .subckt {current[0]} has no .ends")
    return subcircuits, top, global_nodes


def flatten(path, text=None):
    """Every MOS device of a netlist with its flat node names as ngspice gives them.

    ngspice lowercases every name, joins instance names with dots and names a
    subcircuit's inner node by the instance path and the node, while ground
    and .global nodes keep their names. Any line that is not read fails."""
    subcircuits, top, global_nodes = parse(path, text)
    circuit = Circuit()

    def expand(lines, prefix, ports, stack, cell):
        seen = {}
        for place, words in lines:
            name = words[0].lower()
            letter = name[0]
            if name in seen:
                circuit.warnings.append(f"{place}: instance {name} repeats {seen[name]} in"
                                        f" {stack[-1] if stack else 'the top level'} (ngspice ignores case)")
            else:
                seen[name] = place

            def node(word):
                word = word.lower()
                if word in global_nodes:
                    return word
                if word in ports:
                    return ports[word]
                return f"{prefix}.{word}" if prefix else word

            flat = f"{prefix}.{name}" if prefix else name
            if letter == "x":
                names = positional(words[1:])
                if len(names) < 2:
                    raise TerminalVoltageError(f"{place}: cannot read the instance line {' '.join(words)!r}")
                model, connections = names[-1].lower(), names[:-1]
                if model in MOS_MODELS:
                    if len(connections) != 4:
                        raise TerminalVoltageError(f"{place}: MOS {name} has {len(connections)} nodes, 4 expected")
                    circuit.devices.append(Device(flat, MOS_MODELS[model], tuple(node(word) for word in connections),
                                                  cell or model))
                elif model in subcircuits:
                    inner_ports, body = subcircuits[model][0], subcircuits[model][1]
                    if len(connections) != len(inner_ports):
                        raise TerminalVoltageError(f"{place}: {name} gives {len(connections)} nodes to {model},"
                                                   f" which has {len(inner_ports)} ports")
                    if model in stack:
                        raise TerminalVoltageError(f"{place}: {model} instantiates itself")
                    circuit.instances += 1
                    mapping = dict(zip(inner_ports, (node(word) for word in connections)))
                    expand(body, flat, mapping, stack + [model], cell or model)
                elif model in OTHER_KIT_CELLS:
                    circuit.others += 1
                else:
                    raise TerminalVoltageError(f"{place}: {name} uses {model}, which is neither a subcircuit"
                                               f" of the netlist nor a known kit cell")
            elif letter in OTHER_ELEMENTS and len(words) >= OTHER_ELEMENTS[letter]:
                circuit.others += 1
            else:
                raise TerminalVoltageError(f"{place}: cannot read the line {' '.join(words)!r}")

    expand(top, "", {}, [], None)

    # Refuse doubled device names
    names = {}
    for device in circuit.devices:
        if device.name in names:
            raise TerminalVoltageError(f"two MOS devices flatten to the name {device.name}")
        names[device.name] = device
    return circuit


# ---------------------------------------------------------------- table

@dataclass
class Table:
    """Node voltages of an ngspice wrdata table, one array a node."""

    path: str
    times: array
    voltages: dict      # flat node name to array


def column_node(name):
    """Node of a wrdata column name, or None for a column that is no node voltage."""
    name = name.lower()
    match = re.fullmatch(r"v\(([^(),]+)\)", name)
    if match:
        return match.group(1)
    if "(" in name or ")" in name:
        return None
    return name


def read_table(path):
    """Read an ngspice wrdata table written with wr_singlescale and wr_vecnames.

    The first line names the columns, time first. Fail on a missing file, a
    missing header, a row of the wrong length, a value that is no finite
    number, fewer than two points, or time that runs backwards."""
    if not os.path.isfile(path):
        raise TerminalVoltageError(f"{path}: no such table")
    with open(path, errors="replace") as handle:
        header = handle.readline().split()
        if not header or header[0].lower() != "time":
            raise TerminalVoltageError(f"{path}: the first line is no header starting with time")
        if sum(1 for name in header if name.lower() == "time") > 1:
            raise TerminalVoltageError(f"{path}: several time columns, write the table with set wr_singlescale")
        if len(set(name.lower() for name in header)) != len(header):
            raise TerminalVoltageError(f"{path}: a column name repeats")
        nodes = [column_node(name) for name in header[1:]]
        columns = [array("d") for _ in header]
        width = len(header)
        for number, line in enumerate(handle, 2):
            words = line.split()
            if not words:
                continue
            if len(words) != width:
                raise TerminalVoltageError(f"{path}:{number}: {len(words)} values for {width} columns")
            try:
                values = [float(word) for word in words]
            except ValueError:
                raise TerminalVoltageError(f"{path}:{number}: a value is not a number") from None
            if not all(math.isfinite(value) for value in values):
                raise TerminalVoltageError(f"{path}:{number}: a value is not finite")
            for target, value in zip(columns, values):
                target.append(value)
    times = columns[0]
    if len(times) < 2:
        raise TerminalVoltageError(f"{path}: fewer than two time points")
    for index in range(1, len(times)):
        if times[index] < times[index - 1]:
            raise TerminalVoltageError(f"{path}: time runs backwards at {times[index]:.6g} s")

    # Keep the later of two points at one time, since ngspice writes a breakpoint twice
    keep = [index for index in range(len(times)) if index + 1 == len(times) or times[index + 1] > times[index]]
    if len(keep) < len(times):
        columns = [array("d", (column[index] for index in keep)) for column in columns]
    voltages = {node: column for node, column in zip(nodes, columns[1:]) if node is not None}
    return Table(path, columns[0], voltages)


# ---------------------------------------------------------------- check

@dataclass
class Peak:
    """Largest voltage across two terminals of one device over the window."""

    device: Device
    high: str           # terminal at the higher voltage
    low: str            # terminal at the lower voltage
    value: float        # V
    time: float         # s

    @property
    def pair(self):
        return f"{self.high}-{self.low}"


def window(table, start, stop):
    """Times of the window and the index range of the table points strictly inside it.

    The window's ends are added by interpolation. A stop a hair past the
    table's end is taken as the end, since ngspice may stop that short."""
    times = table.times
    span = times[-1] - times[0]
    if not (math.isfinite(start) and math.isfinite(stop)) or not start < stop:
        raise TerminalVoltageError(f"the window from {start:.6g} s to {stop:.6g} s is empty")
    if stop > times[-1] and stop - times[-1] <= 1e-9 * span:
        stop = times[-1]
    if start < times[0] or stop > times[-1]:
        raise TerminalVoltageError(f"the window from {start:.6g} s to {stop:.6g} s leaves the table's"
                                   f" {times[0]:.6g} s to {times[-1]:.6g} s")
    first = next(index for index in range(len(times)) if times[index] > start)
    last = max(index for index in range(first - 1, len(times)) if times[index] < stop) + 1
    return start, stop, first, last


def sampled(table, node, start, stop, first, last):
    """Voltage of a node at the window's start, at every table point inside and at its stop."""
    if node == GROUND:
        return None
    if node not in table.voltages:
        raise TerminalVoltageError(f"{table.path}: no column for node {node}")
    values, times = table.voltages[node], table.times

    def at(moment, index):
        t0, t1 = times[index - 1], times[index]
        return values[index - 1] + (values[index] - values[index - 1]) * (moment - t0) / (t1 - t0)

    head = values[0] if start == times[0] else at(start, first)
    tail = values[-1] if stop == times[-1] else at(stop, last)
    return [head] + list(values[first:last]) + [tail]


def peaks(circuit, table, start, stop):
    """Peak of every device over the window, worst first. Equal peaks keep netlist order."""
    if not circuit.devices:
        raise TerminalVoltageError("the netlist holds no MOS device")
    start, stop, first, last = window(table, start, stop)
    moments = [start] + list(table.times[first:last]) + [stop]

    # Refuse missing nodes
    missing = sorted({node for device in circuit.devices for node in device.nodes
                      if node != GROUND and node not in table.voltages})
    if missing:
        shown = ", ".join(missing[:8]) + (f" and {len(missing) - 8} more" if len(missing) > 8 else "")
        raise TerminalVoltageError(f"{table.path}: no column for {counted(len(missing), 'node')}: {shown}")

    # Find each device's widest spread of terminal voltages
    zeros = [0.0] * len(moments)
    cache = {}
    found = []
    for device in circuit.devices:
        waves = []
        for node in device.nodes:
            if node not in cache:
                cache[node] = sampled(table, node, start, stop, first, last) or zeros
            waves.append(cache[node])
        best, where = -1.0, 0
        for index, (d, g, s, b) in enumerate(zip(*waves)):
            spread = max(d, g, s, b) - min(d, g, s, b)
            if spread > best:
                best, where = spread, index
        levels = [wave[where] for wave in waves]
        high = max(range(4), key=lambda terminal: levels[terminal])
        low = min(range(4), key=lambda terminal: levels[terminal])
        found.append(Peak(device, TERMINALS[high], TERMINALS[low], best, moments[where]))

    # Sort worst first
    found.sort(key=lambda peak: -peak.value)
    return found


def judge(found, limit=LIMIT):
    """Problems of the worst peak against the limit. An empty list is a pass."""
    if not found:
        raise TerminalVoltageError("no device was judged")
    worst = found[0]
    if not worst.value <= limit:
        return [f"{worst.value:.4f} V across {worst.pair} of {worst.device.name} at {worst.time * 1e6:.4f} us"
                f" exceeds {limit:g} V"]
    return []


def table_lines(found, count=WORST_COUNT):
    """Lines of the table of the worst devices."""
    lines = [f"{'rank':>4} {'device':34} {'cell':28} {'pair':5} {'nodes':44} {'V':>7} {'us':>10}"]
    for rank, peak in enumerate(found[:count], 1):
        nodes = dict(zip(TERMINALS, peak.device.nodes))
        pair = f"{nodes[peak.high]} / {nodes[peak.low]}"
        lines.append(f"{rank:4d} {peak.device.name:34} {peak.device.cell:28} {peak.pair:5} {pair:44}"
                     f" {peak.value:7.4f} {peak.time * 1e6:10.4f}")
    return lines


def check(netlist, table_path, start, stop, limit=LIMIT, text=None, report=say):
    """Judge one netlist and its table over one window. Return the peaks and the problems."""
    report(f"reading netlist {netlist}")
    circuit = flatten(netlist, text)
    kinds = {kind: sum(1 for device in circuit.devices if device.kind == kind) for kind in "np"}
    report(f"{counted(len(circuit.devices), 'MOS device')} ({kinds['n']} NMOS, {kinds['p']} PMOS) in"
           f" {counted(circuit.instances, 'subcircuit instance')}, {counted(circuit.others, 'other element')}"
           f" not judged")
    for warning in circuit.warnings:
        report(f"warning: {warning}")
    report(f"reading table {table_path}")
    table = read_table(table_path)
    report(f"{counted(len(table.times), 'point')} from {table.times[0]:.6g} s to {table.times[-1]:.6g} s,"
           f" {counted(len(table.voltages), 'node column')}")
    report(f"judging {counted(len(circuit.nodes()), 'node')} from {start:.6g} s to {stop:.6g} s"
           f" against {limit:g} V")
    found = peaks(circuit, table, start, stop)
    report(f"the {min(WORST_COUNT, len(found))} worst devices, largest voltage across two terminals:")
    for line in table_lines(found):
        report(line)
    worst = found[0]
    report(f"worst {worst.device.name} ({worst.device.cell}), {worst.pair}, {worst.value:.4f} V"
           f" at {worst.time * 1e6:.4f} us")
    return found, judge(found, limit)


def verdict(found, problems, limit, report=say):
    """Print the last line and return the exit code."""
    if problems:
        for problem in problems:
            report(f"failing: {problem}")
        report(f"FAIL, {problems[0]}")
        return 1
    worst = found[0]
    report(f"PASS, worst {worst.value:.4f} V across {worst.pair} of {worst.device.name}"
           f" at {worst.time * 1e6:.4f} us, limit {limit:g} V")
    return 0


# ---------------------------------------------------------------- bench

BENCH_OUT = os.path.join("build", "terminal_voltage")
BENCH_CORNER = "ff_0"
BENCH_PERIODS = 150     # periods of the ring's own frequency at ff_0, as the path bench's no-load runs
BENCH_STEPS = 200       # largest time step, one period over this
DRIFT_PERIODS = 10      # the steady bench's drift rule, 1 mV over 10 periods

# Cases as (name, pump start). The start-up case starts the pump from its
# operating point and the steady case from two thirds of its ideal levels,
# from which it reaches its steady no-load output within the run.
BENCH_CASES = (("startup", "zero"), ("steady", "twothirds"))


def rising(times, values, level):
    """Times at which a wave rises through level, interpolated."""
    found = []
    for index in range(1, len(values)):
        before, after = values[index - 1], values[index]
        if before < level <= after:
            found.append(times[index - 1] + (level - before) / (after - before) * (times[index] - times[index - 1]))
    return found


def whole_periods(table, node="clk", level=None):
    """Start and stop of the whole periods of a clock, from its first to its last rising crossing."""
    level = corners.VIN / 2 if level is None else level
    if node not in table.voltages:
        raise TerminalVoltageError(f"{table.path}: no column for the clock {node}")
    rises = rising(table.times, table.voltages[node], level)
    if len(rises) < 2:
        raise TerminalVoltageError(f"{table.path}: {node} rises {len(rises)} times, no whole period")
    return rises[0], rises[-1], len(rises) - 1


def period_mean(table, node, start, stop):
    """Mean of a node's voltage from start to stop, by the trapezoid rule."""
    begin, end, first, last = window(table, start, stop)
    values = sampled(table, node, begin, end, first, last)
    moments = [begin] + list(table.times[first:last]) + [end]
    total = sum((t1 - t0) * (v0 + v1) / 2 for t0, t1, v0, v1 in zip(moments, moments[1:], values, values[1:]))
    return total / (end - begin)


def bench_deck(start, frequency, periods, probes=()):
    """The clock path deck of irolatch/clock_study.py into the pump at ff_0, no load, STOP at VSS."""
    # Import the clock study here alone, since it loads klayout, which the check itself does not need
    from irolatch import clock_study
    period = 1 / frequency
    return clock_study.path_deck(clock_study.CHOSEN_RING, clock_study.CHOSEN_DRIVE, clock_study.CHOSEN_BODY,
                                 BENCH_CORNER, 0.0, start, periods * period, period / BENCH_STEPS, probes)


def bench_case(arguments):
    """Run one case with every MOS node saved and judge it."""
    name, start, frequency, periods, folder, limit = arguments
    began = time.time()
    lines = []
    report = lambda message: lines.append(message)

    # List the MOS nodes from the deck without probes
    bare = bench_deck(start, frequency, periods)
    nodes = flatten("deck.cir", bare).nodes()
    # Save every MOS node besides the deck's own vectors, since a repeated column fails the reader
    probes = [node for node in nodes if node not in (GROUND, "clk", "clkb", "vout")]
    text = bench_deck(start, frequency, periods, probes)
    output = spice.run(text, folder)
    spice.values(output, ["done"])

    # Judge whole periods of CLK
    deck = os.path.join(folder, "deck.cir")
    table_path = os.path.join(folder, "waves.txt")
    table = read_table(table_path)
    begin, end, count = whole_periods(table)
    report(f"{counted(count, 'whole period')} of clk from {begin * 1e6:.4f} to {end * 1e6:.4f} us,"
           f" {count / (end - begin) / 1e6:.3f} MHz")
    found, problems = check(deck, table_path, begin, end, limit, report=report)

    # Measure the output at the end
    rises = rising(table.times, table.voltages["clk"], corners.VIN / 2)
    last = period_mean(table, "vout", rises[-2], rises[-1])
    drift = last - period_mean(table, "vout", rises[-2 - DRIFT_PERIODS], rises[-1 - DRIFT_PERIODS]) \
        if len(rises) > DRIFT_PERIODS + 1 else float("nan")
    report(f"vout over the last period {last:.4f} V, drift {drift * 1e3:.3f} mV over {DRIFT_PERIODS} periods")

    # Pick the worst of each block
    by_block = {}
    for peak in found:
        block = "pump" if peak.device.cell == "cts_pair" else "clock generator"
        by_block.setdefault(block, peak)
    rows = [dict(device=p.device.name, cell=p.device.cell, pair=p.pair,
                 nodes=dict(zip(TERMINALS, p.device.nodes)), volts=p.value, us=p.time * 1e6)
            for p in found[:WORST_COUNT]]
    return dict(case=name, start=start, folder=folder, periods=count, window_us=(begin * 1e6, end * 1e6),
                mhz=count / (end - begin) / 1e6, devices=len(found), vout_v=last, drift_mv=drift * 1e3,
                worst=rows[0], worst_by_block={block: dict(device=p.device.name, pair=p.pair, volts=p.value,
                                                           us=p.time * 1e6) for block, p in by_block.items()},
                table=rows, problems=problems, log=lines, seconds=time.time() - began)


def bench(argv):
    """Run the clock path into the pump at ff_0, no load, and judge every MOS device."""
    from irolatch import clock_study

    parser = argparse.ArgumentParser(prog="python3 -m irolatch.checks.terminal_voltage bench", description=bench.__doc__)
    parser.add_argument("--out", default=BENCH_OUT, help="output folder")
    parser.add_argument("--jobs", type=int, default=2, help="parallel ngspice runs, one core each")
    parser.add_argument("--periods", type=int, default=BENCH_PERIODS, help="bound of each run in ring periods")
    parser.add_argument("--limit", type=float, default=LIMIT, help="largest voltage across two terminals, V")
    args = parser.parse_args(argv)
    if args.periods < DRIFT_PERIODS + 3:
        parser.error(f"--periods must be at least {DRIFT_PERIODS + 3}")

    # Measure the ring at ff_0 to bound the runs
    say(f"measuring the chosen ring at {BENCH_CORNER} to bound the runs")
    ring = clock_study.run_ring(clock_study.CHOSEN_RING, clock_study.CHOSEN_DRIVE, clock_study.CHOSEN_BODY,
                                BENCH_CORNER, os.path.join(args.out, "ring"))
    frequency = ring["frequency"]
    say(f"ring {frequency / 1e6:.3f} MHz at {BENCH_CORNER}, each run bounded at {args.periods} periods"
        f" ({args.periods / frequency * 1e6:.3f} us)")

    # Run the cases
    items = [(name, start, frequency, args.periods, os.path.join(args.out, name), args.limit)
             for name, start in BENCH_CASES]
    say(f"running {counted(len(items), 'case')} on {counted(args.jobs, 'worker')}")
    results = []
    failures = []
    with ProcessPoolExecutor(max_workers=args.jobs) as pool:
        futures = {pool.submit(bench_case, item): item[0] for item in items}
        for future in futures:
            name = futures[future]
            try:
                result = future.result()
            except (spice.SimulationError, TerminalVoltageError) as error:
                failures.append(f"{name}: {str(error).splitlines()[0]}")
                say(f"case {name}: failed, {str(error).splitlines()[0]}")
                continue
            for line in result["log"]:
                say(f"{name}: {line}")
            results.append(result)
            failures += [f"{name}: {problem}" for problem in result["problems"]]

    # Summarise
    summary = {"corner": BENCH_CORNER, "ring_mhz": frequency / 1e6, "periods": args.periods, "limit": args.limit,
               "cases": [{key: value for key, value in result.items() if key != "log"} for result in results],
               "failures": failures}
    os.makedirs(args.out, exist_ok=True)
    with open(os.path.join(args.out, "results.json"), "w") as handle:
        json.dump(summary, handle, indent=1)
    say(f"wrote {os.path.join(args.out, 'results.json')}")
    say(f"{'case':8} {'periods':>7} {'MHz':>7} {'vout V':>7} {'worst device':34} {'pair':5} {'V':>7} {'us':>10}")
    for result in results:
        worst = result["worst"]
        say(f"{result['case']:8} {result['periods']:7d} {result['mhz']:7.3f} {result['vout_v']:7.4f}"
            f" {worst['device']:34} {worst['pair']:5} {worst['volts']:7.4f} {worst['us']:10.4f}")
        for block, peak in sorted(result["worst_by_block"].items()):
            say(f"{result['case']:8} worst in the {block}: {peak['device']} {peak['pair']} {peak['volts']:.4f} V")
    if len(results) < len(items) and not failures:
        failures.append("a case gave no result")
    if failures:
        for failure in failures:
            say(f"failing: {failure}")
        say(f"FAIL, {failures[0]}")
        return 1
    worst = max(results, key=lambda result: result["worst"]["volts"])
    say(f"PASS, worst {worst['worst']['volts']:.4f} V across {worst['worst']['pair']} of"
        f" {worst['worst']['device']} in the {worst['case']} case, limit {args.limit:g} V")
    return 0


# ---------------------------------------------------------------- extracted bench

EXTRACTED_DECK = os.path.join("build", "signoff", "pump", "spec", "clock", BENCH_CORNER, "run.sp")
EXTRACTED_OUT = os.path.join(BENCH_OUT, "extracted")
EXTRACTED_PERIODS = 60  # periods of the ring's own frequency at ff_0, after the bench's own start from two thirds
EXTRACTED_RING_HZ = 11.96e6   # the chosen ring at ff_0, as clock_study.RING_FREQUENCY holds it


def extracted_deck(text, stop_time, step, probes, clock="clk"):
    """signoff's bench deck with its control block swapped for a run that saves every MOS node."""
    head, marker, _ = text.partition(".control")
    if not marker:
        raise TerminalVoltageError("the clock bench deck has no .control block")
    vectors = [f"v({clock})"] + [f"v({node})" for node in probes if node != clock]
    control = [".control", "set num_threads=1", f"tran {step:.4g} {stop_time:.4g} 0 {step:.4g}",
               "set wr_singlescale", "set wr_vecnames", "option numdgt=7",
               f"wrdata waves.txt {' '.join(vectors)}", 'echo "done = 1"', ".endc", ".end"]
    return head + "\n".join(control) + "\n"


def extracted(argv):
    """Run signoff's clock bench at ff_0 on the extracted clock generator and pump, and judge every MOS device."""
    parser = argparse.ArgumentParser(prog="python3 -m irolatch.checks.terminal_voltage extracted",
                                     description=extracted.__doc__)
    parser.add_argument("--deck", default=EXTRACTED_DECK, help="the clock bench deck that signoff ran at ff_0")
    parser.add_argument("--out", default=EXTRACTED_OUT, help="output folder")
    parser.add_argument("--periods", type=int, default=EXTRACTED_PERIODS, help="bound of the run in ring periods")
    parser.add_argument("--limit", type=float, default=LIMIT, help="largest voltage across two terminals, V")
    parser.add_argument("--clock", default="clk", help="node whose rises count the whole periods")
    args = parser.parse_args(argv)
    if not os.path.isfile(args.deck):
        say(f"FAIL, no clock bench deck at {args.deck}: run `signoff run signoff/pump.toml` first")
        return 1

    # Read the deck where signoff wrote it, since its cells.spice lies beside it
    with open(args.deck, errors="replace") as handle:
        text = handle.read()

    # Drop the kit's own includes from what is judged, since they hold models and pads, no device of the design
    kit_root = os.environ.get("PDK_ROOT", "/opt/pdk")
    judged = "\n".join(line for line in text.splitlines()
                       if not (line.lower().startswith(".include") and kit_root in line))
    try:
        nodes = flatten(args.deck, judged).nodes()
    except TerminalVoltageError as error:
        say(f"FAIL, {error}")
        return 1
    probes = [node for node in nodes if node not in (GROUND, args.clock)]
    stop_time = args.periods / EXTRACTED_RING_HZ
    step = 1 / EXTRACTED_RING_HZ / BENCH_STEPS
    say(f"running {args.deck} for {args.periods} ring periods ({stop_time * 1e6:.3f} us),"
        f" saving {counted(len(probes), 'node')}")
    deck = extracted_deck(text, stop_time, step, probes, args.clock)
    deck = deck.replace(".include cells.spice", f".include {os.path.abspath(os.path.dirname(args.deck))}/cells.spice")
    try:
        output = spice.run(deck, args.out)
        spice.values(output, ["done"])
        table_path = os.path.join(args.out, "waves.txt")
        table = read_table(table_path)
        begin, end, count = whole_periods(table, args.clock)
        say(f"{counted(count, 'whole period')} of {args.clock} from {begin * 1e6:.4f} to {end * 1e6:.4f} us,"
            f" {count / (end - begin) / 1e6:.3f} MHz")
        found, problems = check(args.deck, table_path, begin, end, args.limit, text=judged)
    except (spice.SimulationError, TerminalVoltageError) as error:
        say(f"FAIL, {str(error).splitlines()[0]}")
        return 1
    by_block = {}
    for peak in found:
        block = "clock generator" if peak.device.cell == "clockgen" or ".xclock" in peak.device.name else "pump"
        by_block.setdefault(block, peak)
    for block, peak in sorted(by_block.items()):
        say(f"worst in the {block}: {peak.device.name} {peak.pair} {peak.value:.4f} V")
    summary = {"corner": BENCH_CORNER, "deck": args.deck, "periods": count, "window_us": (begin * 1e6, end * 1e6),
               "limit": args.limit, "problems": problems,
               "worst_by_block": {block: dict(device=p.device.name, pair=p.pair, volts=p.value, us=p.time * 1e6)
                                  for block, p in by_block.items()}}
    with open(os.path.join(args.out, "results.json"), "w") as handle:
        json.dump(summary, handle, indent=1)
    return verdict(found, problems, args.limit)


# ---------------------------------------------------------------- command line

def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if argv and argv[0] == "bench":
        return bench(argv[1:])
    if argv and argv[0] == "extracted":
        return extracted(argv[1:])
    parser = argparse.ArgumentParser(prog="python3 -m irolatch.checks.terminal_voltage",
                                     description="Judge the largest voltage across two terminals of every MOS device.")
    parser.add_argument("netlist", metavar="NETLIST")
    parser.add_argument("table", metavar="TABLE", help="ngspice wrdata table, wr_singlescale and wr_vecnames")
    parser.add_argument("--start", type=float, required=True, help="start of the whole periods judged, s")
    parser.add_argument("--stop", type=float, required=True, help="end of the whole periods judged, s")
    parser.add_argument("--limit", type=float, default=LIMIT, help=f"largest voltage allowed, V, {LIMIT:g} unless given")
    try:
        args = parser.parse_args(argv)
    except SystemExit as request:
        if request.code:
            say("FAIL, bad arguments")
        return request.code or 0
    if not (math.isfinite(args.limit) and args.limit > 0):
        say(f"FAIL, the limit {args.limit!r} is not a positive number")
        return 1
    try:
        found, problems = check(args.netlist, args.table, args.start, args.stop, args.limit)
    except TerminalVoltageError as error:
        say(f"FAIL, {error}")
        return 1
    except Exception as error:  # a crash must fail the check, never pass it
        say(f"FAIL, the check crashed ({type(error).__name__}: {error})")
        return 1
    return verdict(found, problems, args.limit)


if __name__ == "__main__":
    sys.exit(main())

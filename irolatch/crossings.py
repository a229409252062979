"""Corner crossings of the pump and its clock generator."""

import argparse
import concurrent.futures
import dataclasses
import itertools
import json
import os
import subprocess
import sys
import time
import tomllib

from irolatch import runtime, signoff_values

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CONFIG = os.path.join("signoff", "crossings.toml")
RUNS = os.path.join("build", "crossings")
GENERATOR = "python3 -m irolatch.crossings"
BENCHES = ("steady", "clock")
LOW_INPUT_BENCHES = ("startup",)
RECORD = "crossing.json"
CONSOLE = "sim.log"
CASE_FILE = "tests/outside_ci/test_crossing_runs.py"
CASE_TEST = "test_crossing_row_holds"


class CrossingError(ValueError):
    """A configuration, run or file that the table cannot be made from."""


def say(message):
    print(f"crossings: {message}", flush=True)


@dataclasses.dataclass(frozen=True)
class Row:
    """One [[spec]] row, with the limits that signoff judges it by."""

    name: str
    figure: str
    min: float = None
    max: float = None
    unit: str = ""
    stretch: bool = False
    corners: tuple = ()
    at: tuple = ()
    samples: int = 0

    @property
    def bench(self):
        return self.figure.rpartition(".")[0]

    @property
    def quantity(self):
        return self.figure.rpartition(".")[2]

    def margin(self, value):
        """Distance inside the nearer limit, negative outside, as signoff's rows measure it."""
        sides = [value - self.min] if self.min is not None else []
        sides += [self.max - value] if self.max is not None else []
        return min(sides, default=0.0)

    def limit_text(self):
        words = [f"at least {self.min:g}"] if self.min is not None else []
        words += [f"at most {self.max:g}"] if self.max is not None else []
        text = " and ".join(words) or "no limit"
        return f"{text} {self.unit}".strip() if words else text

    def points(self, crossing):
        """The run names that signoff gives this row at one corner, one for each combination of its conditions."""
        names = [name for name, _ in self.at]
        choices = [values for _, values in self.at]
        return [" ".join([crossing, *(f"{name}={value}" for name, value in zip(names, combination))])
                for combination in itertools.product(*choices)]


@dataclasses.dataclass(frozen=True)
class Config:
    crossings: tuple
    lock_corners: tuple
    rows: dict


def read_config(path=CONFIG, root=ROOT):
    """The crossing corners of a configuration, the corners of the files it includes, and every row."""
    loaded = []

    def load(name):
        full = name if os.path.isabs(name) else os.path.join(root, name)
        if full in [done for done, _ in loaded]:
            raise CrossingError(f"configuration {name} is included twice")
        if not os.path.isfile(full):
            raise CrossingError(f"configuration {name} is missing")
        with open(full, "rb") as handle:
            try:
                data = tomllib.load(handle)
            except tomllib.TOMLDecodeError as error:
                raise CrossingError(f"configuration {name} cannot be read ({error})") from None
        loaded.append((full, data))
        includes = data.get("include", [])
        for included in [includes] if isinstance(includes, str) else includes:
            load(included)

    # Follow the includes
    load(path)
    own = loaded[0][1].get("corner", [])
    if not own:
        raise CrossingError(f"configuration {path} defines no [[corner]] of its own")
    included = [corner for _, data in loaded[1:] for corner in data.get("corner", [])]
    if not included:
        raise CrossingError(f"configuration {path} includes no corner of the specification")
    # Collect the rows
    rows = {}
    for _, data in loaded:
        for entry in data.get("spec", []):
            if entry["name"] in rows:
                raise CrossingError(f"row {entry['name']} is defined twice")
            at = tuple((name.lower(), tuple(value if isinstance(value, list) else [value]))
                       for name, value in sorted(entry.get("at", {}).items()))
            rows[entry["name"]] = Row(entry["name"], entry.get("figure", ""), entry.get("min"), entry.get("max"),
                                      entry.get("unit", ""), entry.get("stretch", False),
                                      tuple(entry.get("corners", ())), at, entry.get("samples", 0))
    return Config(tuple(own), tuple(included), rows)


def plan(config):
    """(crossing, bench) pairs to run. The low-input crossings also run the start-up bench."""
    lowest = min(corner["vdd"] for corner in config.lock_corners)
    pairs = []
    for corner in config.crossings:
        benches = BENCHES + (LOW_INPUT_BENCHES if corner["vdd"] < lowest else ())
        pairs += [(corner["name"], bench) for bench in benches]
    return pairs


def check_of(row):
    """What a row judges, apart from its name and corners."""
    return (row.figure, row.min, row.max, row.unit, row.stretch, row.at)


def rows_of(config, bench):
    """The rows that `signoff sim --samples 0` judges on a bench, each check once.

    `signoff sim --corner` judges every row at the named corner, so a row that
    restates an earlier row's check at other corners, as crossing_clock_swing
    restates clock_swing, would count the same figure twice. Keep a row
    without corners of its own where there is one, and else the first."""
    rows = [row for row in config.rows.values() if row.bench == bench and not row.samples]
    chosen = {}
    for row in rows:
        held = chosen.get(check_of(row))
        if held is None or (held.corners and not row.corners):
            chosen[check_of(row)] = row
    kept = set(id(row) for row in chosen.values())
    return [row for row in rows if id(row) in kept]


def restated_rows(config, bench):
    """Names of the rows of a bench that rows_of leaves out as restated."""
    kept = {row.name for row in rows_of(config, bench)}
    return {row.name for row in config.rows.values()
            if row.bench == bench and not row.samples and row.name not in kept}


def run_folder(root, crossing, bench):
    return os.path.join(root, bench, crossing)


def command(crossing, bench, root=RUNS, config=CONFIG):
    return ["signoff", "sim", config, bench, "--corner", crossing, "--samples", "0", "-j", "1",
            "--out", os.path.join(root, bench, crossing)]


# Read the runs

def read_values(path):
    """The lines of one run's spec/values.csv, each value a finite number."""
    try:
        return signoff_values.read_lines(path)
    except signoff_values.ValuesError as error:
        raise CrossingError(str(error)) from None


def read_record(folder):
    """The commit, command and exit code that the run mode wrote beside a run."""
    path = os.path.join(folder, RECORD)
    if not os.path.isfile(path):
        raise CrossingError(f"{path} is missing: start the run with `{GENERATOR} --run`")
    with open(path) as handle:
        try:
            record = json.load(handle)
        except json.JSONDecodeError as error:
            raise CrossingError(f"{path} cannot be read ({error})") from None
    missing = [key for key in ("commit", "command", "exit_code") if key not in record]
    if missing:
        raise CrossingError(f"{path} lacks {', '.join(missing)}")
    # signoff sim ends with 1 when a row misses or a run fails, and with 2 when it cannot start
    if record["exit_code"] not in (0, 1):
        raise CrossingError(f"{path}: signoff sim ended with code {record['exit_code']}, see {CONSOLE} there")
    return record


# Judge the figures

@dataclasses.dataclass(frozen=True)
class Judgment:
    crossing: str
    where: str
    bench: str
    row: Row
    value: float = None

    @property
    def met(self):
        return self.value is not None and self.row.margin(self.value) >= 0

    @property
    def status(self):
        word = "met" if self.met else "missed" if self.value is not None else "missed, no figure"
        return word + ", stretch" * self.row.stretch


def judge(config, crossing, bench, entries, source="values.csv"):
    """One judgment for each row of the bench and each of its points, from the lines of one run."""
    rows = {row.name: row for row in rows_of(config, bench)}
    restated = restated_rows(config, bench)
    found = {}
    for entry in entries:
        if entry["row"] in restated:
            continue
        row = rows.get(entry["row"])
        if row is None:
            raise CrossingError(f"{source}: row {entry['row']!r} is no row of bench {bench}")
        if entry["where"] not in row.points(crossing):
            raise CrossingError(f"{source}: row {row.name} at {entry['where']!r}, not at crossing {crossing}")
        if entry["unit"] != row.unit:
            raise CrossingError(f"{source}: row {row.name} in {entry['unit']!r}, not {row.unit!r}")
        if entry["netlist"] != "layout":
            raise CrossingError(f"{source}: row {row.name} ran on the {entry['netlist']} netlist, not the extracted one")
        found.setdefault((row.name, entry["where"]), []).append(entry["value"])
    judgments = []
    for row in rows.values():
        for where in row.points(crossing):
            values = found.get((row.name, where))
            # Keep the value with the least margin, the first of equals
            worst = min(values, key=row.margin) if values else None
            judgments.append(Judgment(crossing, where, bench, row, worst))
    return judgments


def collect(config, root=RUNS):
    """Judgments and run records of every planned run under root."""
    judgments, records = [], []
    for crossing, bench in plan(config):
        folder = run_folder(root, crossing, bench)
        if not os.path.isdir(folder):
            raise CrossingError(f"no run of bench {bench} at {crossing}: {folder} is missing")
        records.append((crossing, bench, read_record(folder)))
        path = os.path.join(folder, "spec", "values.csv")
        judgments += judge(config, crossing, bench, read_values(path), path)
    return judgments, records


def count_runs(config, root=RUNS):
    """Periods and seconds of every ngspice run of every planned run, as doc/runtime.rst counts them."""
    counted = []
    for crossing, bench in plan(config):
        spec = os.path.join(run_folder(root, crossing, bench), "spec", bench)
        if not os.path.isdir(spec):
            raise CrossingError(f"{spec} is missing, so bench {bench} at {crossing} left no run")
        points = sorted(name for name in os.listdir(spec) if os.path.isdir(os.path.join(spec, name)))
        if not points:
            raise CrossingError(f"{spec} holds no run")
        for point in points:
            try:
                periods, seconds = runtime.read_run(os.path.join(spec, point))
            except runtime.TableError as error:
                raise CrossingError(str(error)) from None
            counted.append((crossing, bench, point, periods, seconds))
    return counted


# Write the tables

def commits(records):
    return sorted({record["commit"] for _, _, record in records})


def list_table(title, header, rows):
    lines = [f".. list-table:: {title}", "   :header-rows: 1", ""]
    for row in [header] + rows:
        lines.append(f"   * - {row[0]}")
        lines += [f"     - {cell}".rstrip() for cell in row[1:]]
    return lines


def table(judgments, records, counted, root=RUNS):
    """The generated RST of every figure at every crossing, and of every run's periods and seconds."""
    run = f"signoff sim on commit {', '.join(commits(records))}, {' '.join(command('NAME', 'BENCH', root))}"
    lines = [f".. Generated by {GENERATOR} from {root}, runs of {run}. Do not edit", ""]
    figures = []
    for item in judgments:
        value = f"{item.value:.6g}" if item.value is not None else "none"
        where = item.where.replace(" ", ", ")
        corners = ", ".join(item.row.corners) or "all"
        figures.append([where, item.bench, item.row.name, item.row.quantity, value, item.row.limit_text(), corners,
                        item.status])
    header = ["Crossing", "Bench", "Row", "Figure", "Value", "Limit", "Row's own corners", "Status"]
    lines += list_table("Figures of the crossings", header, figures)
    lines += ["", ""]
    rows = [[crossing, bench, point, str(periods), f"{seconds:.0f}"]
            for crossing, bench, point, periods, seconds in counted]
    rows.append(["all", "", str(len(counted)), str(sum(item[3] for item in counted)),
                 f"{sum(item[4] for item in counted):.0f}"])
    lines += list_table("Periods and seconds of the runs", ["Crossing", "Bench", "Run", "Periods", "Seconds"], rows)
    return "\n".join(lines) + "\n"


def pending_rows(config, judgments, records):
    """One signoff/pending row for each figure that misses, in the list's form."""
    done = {(crossing, bench): record for crossing, bench, record in records}
    corners = {corner["name"]: corner for corner in config.crossings}
    locked = sorted({corner["vdd"] for corner in config.lock_corners})
    lines = []
    for item in judgments:
        if item.met:
            continue
        record = done[(item.crossing, item.bench)]
        name = f"crossing_{item.crossing}_{item.row.name}"
        if item.where != item.crossing:
            name += "_" + item.where.split(" ", 1)[1].replace("=", "_").replace(".", "p").replace(" ", "_")
        figure = f"{item.row.quantity} {item.value:.6g} {item.row.unit}".rstrip() if item.value is not None \
            else f"no {item.row.quantity} printed"
        notes = []
        if item.row.corners:
            notes.append(f"The row's own corners are {', '.join(item.row.corners)}")
        vdd = corners[item.crossing]["vdd"]
        if vdd not in locked:
            notes.append(f"The crossing runs at VIN = {vdd:.2f} V, and the specification's corners at "
                         f"{', '.join(f'{volts:.2f}' for volts in locked)} V")
        case = f"{CASE_FILE}::{CASE_TEST}[{item.crossing}-{item.bench}-{item.row.name}]"
        lines.append(f"miss:{name:<46} case {case}, run outside CI by make outside-ci, "
                     f"bench {item.bench} at {item.where} on the extracted netlists: {figure} "
                     f"against the row {item.row.name}'s {item.row.limit_text()} "
                     f"(`{record['command']}` on {record['commit']})." + "".join(f" {note}." for note in notes))
    return lines


# Start the runs

def commit_of(root=ROOT):
    done = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=root, capture_output=True, text=True)
    if done.returncode != 0:
        raise CrossingError(f"git rev-parse failed: {done.stderr.strip()}")
    return done.stdout.strip()


def run_one(crossing, bench, root, config):
    """One signoff sim of one bench at one crossing, with its record and console written beside it."""
    words = command(crossing, bench, root, config)
    folder = run_folder(root, crossing, bench)
    commit = commit_of()
    say(f"start {bench} at {crossing}: {' '.join(words)}")
    # Run signoff sim
    began = time.time()
    done = subprocess.run(words, cwd=ROOT, capture_output=True, text=True)
    seconds = time.time() - began
    # Write the record after the run, since signoff sim empties its folder first
    os.makedirs(folder, exist_ok=True)
    with open(os.path.join(folder, CONSOLE), "w") as handle:
        handle.write(done.stdout + done.stderr)
    record = {"crossing": crossing, "bench": bench, "commit": commit, "command": " ".join(words),
              "exit_code": done.returncode, "seconds": round(seconds, 1)}
    with open(os.path.join(folder, RECORD), "w") as handle:
        json.dump(record, handle, indent=1)
    rows = [line for line in done.stdout.splitlines() if line.startswith("row ")]
    say(f"end {bench} at {crossing}, code {done.returncode}, {seconds:.0f} s")
    for line in rows:
        say(f"  {bench} at {crossing}: {line}")
    return record


def run_all(pairs, root, config, jobs):
    """Run the pairs, the longest benches first, jobs at a time."""
    order = {"startup": 0, "steady": 1, "clock": 2}
    pairs = sorted(pairs, key=lambda pair: order.get(pair[1], 3))
    with concurrent.futures.ThreadPoolExecutor(max_workers=jobs) as pool:
        futures = [pool.submit(run_one, crossing, bench, root, config) for crossing, bench in pairs]
        records = [future.result() for future in futures]
    failed = [record for record in records if record["exit_code"] not in (0, 1)]
    for record in failed:
        say(f"FAIL: {record['bench']} at {record['crossing']} ended with code {record['exit_code']}")
    return not failed


def main(argv=None):
    parser = argparse.ArgumentParser(prog=GENERATOR, description=__doc__)
    parser.add_argument("--config", default=CONFIG, help="configuration with the crossing corners")
    parser.add_argument("--from", dest="source", default=RUNS, help="folder of the runs")
    parser.add_argument("--out", help="file for the generated table")
    parser.add_argument("--run", action="store_true", help="start the runs first, outside CI")
    parser.add_argument("--jobs", type=int, default=3, help="runs at a time, one core each")
    parser.add_argument("--only", help="crossings to run, with commas between them")
    parser.add_argument("--pending", action="store_true", help="print a signoff/pending row for each miss")
    args = parser.parse_args(argv)
    try:
        config = read_config(args.config)
        # Start the runs
        if args.run:
            pairs = plan(config)
            if args.only:
                wanted = args.only.split(",")
                unknown = sorted(set(wanted) - {crossing for crossing, _ in pairs})
                if unknown:
                    raise CrossingError(f"no crossing {', '.join(unknown)} in {args.config}")
                pairs = [pair for pair in pairs if pair[0] in wanted]
            say(f"{len(pairs)} runs, {args.jobs} at a time")
            if not run_all(pairs, args.source, args.config, args.jobs):
                return 1
            if args.only:
                return 0
        # Judge and count
        judgments, records = collect(config, args.source)
        counted = count_runs(config, args.source)
    except (CrossingError, OSError) as error:
        say(f"FAIL: {error}")
        return 1
    # Print the figures
    for item in judgments:
        value = f"{item.value:.6g}" if item.value is not None else "none"
        say(f"{item.where} {item.row.name}: {item.row.quantity} {value} {item.row.unit}, "
            f"{item.row.limit_text()}, {item.status}")
    for crossing, bench, point, periods, seconds in counted:
        say(f"{bench} {point}: {periods} periods, {seconds:.0f} s")
    misses = [item for item in judgments if not item.met]
    say(f"{len(judgments)} figures at {len({item.crossing for item in judgments})} crossings, {len(misses)} missed")
    if args.pending:
        for line in pending_rows(config, judgments, records):
            print(line)
    if args.out:
        with open(args.out, "w") as handle:
            handle.write(table(judgments, records, counted, args.source))
        say(f"wrote {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

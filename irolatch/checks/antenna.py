"""Antenna check with the kit's KLayout deck."""

# Run as: python3 -m irolatch.checks.antenna FILE.gds [--topcell NAME] [--out DIR] [--timeout S]
#         [--threads N] [--deck RUN_DRC.PY]
# doc/checks.rst describes the run and what counts as a pass.

import math
import os
import re
import signal
import subprocess
import sys
import time
import xml.etree.ElementTree as ElementTree
from dataclasses import dataclass, field

try:
    import klayout.db as db
except ImportError as error:  # report the missing module as a failure, below
    db = None
    KLAYOUT_ERROR = str(error)

from irolatch import gds, kit, klayout_run
from irolatch.checks.frame import Parser, counted, guarded, verdict

TIMEOUT = 1200          # s, the pump takes about 3 s
THREADS = 2
DECK_PATH = ("ihp-sg13g2", "libs.tech", "klayout", "tech", "drc", "run_drc.py")
RULE_DECK = ("rule_decks", "antenna.drc")

# List the deck's antenna rules
METALS = ("Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2")
VIAS = ("Via1", "Via2", "Via3", "Via4", "TopVia1", "TopVia2")
RULES = (("Ant.a", "Ant.c")
         + tuple(f"Ant.{rule}_{metal}" for metal in METALS for rule in ("b", "e"))
         + tuple(f"Ant.{rule}_{via}" for via in VIAS for rule in ("d", "f"))
         + ("Ant.g", "Ant.h", "Ant.i"))

# Name each layer's cumulative ratio
RATIOS = {"Metal1": "m1_ratio", "Metal2": "sum_m1_m2", "Metal3": "sum_m1_m3", "Metal4": "sum_m1_m4",
          "Metal5": "sum_m1_m5", "TopMetal1": "sum_m1_tm1", "TopMetal2": "sum_m1_tm2", "Via1": "sum_v1",
          "Via2": "sum_v1_v2", "Via3": "sum_v1_v3", "Via4": "sum_v1_v4", "TopVia1": "sum_v1_tv1",
          "TopVia2": "sum_v1_tv2"}

QUOTED = re.compile(r"'((?:[^']|'')*)'")
NUMBER = re.compile(r"-?\d+(?:\.\d*)?(?:[eE][-+]?\d+)?")
VALUE = re.compile(r"^\[#(\w+)\]\s+float:\s+(\S+)$")


def say(line):
    print(f"antenna: {line}", flush=True)


class CheckError(Exception):
    """A deck run that cannot be judged."""


class ReportError(CheckError):
    """A report that cannot be read or lacks a section."""


@dataclass
class Marker:
    """One item of the deck's report."""

    rule: str
    cell: str
    shape: str
    count: int = 1
    values: dict = field(default_factory=dict)

    def box(self):
        """Bounding box of the marker's shape in um, or None."""
        numbers = [float(text) for text in NUMBER.findall(self.shape.partition(":")[2])]
        if len(numbers) < 2 or len(numbers) % 2:
            return None
        xs, ys = numbers[0::2], numbers[1::2]
        return min(xs), min(ys), max(xs), max(ys)

    def line(self):
        box = self.box()
        where = "at ({:.3f}, {:.3f}; {:.3f}, {:.3f}) um".format(*box) if box else f"at {self.shape!r}"
        words = [f"{self.rule} in cell {self.cell} {where}"]
        layer = self.rule.rpartition("_")[2]
        if RATIOS.get(layer) in self.values:
            words.append(f"ratio {self.values[RATIOS[layer]]:g}")
        if "has_diode" in self.values:
            words.append("with a diode" if self.values["has_diode"] else "without a diode")
        if self.count > 1:
            words.append(f"{self.count} times")
        return ", ".join(words)


@dataclass
class Report:
    """Categories and markers of one report file."""

    path: str
    top_cell: str
    categories: list
    markers: list


def category_name(text):
    """The category path of an item, without the quotes the report puts around names with dots."""
    text = (text or "").strip()
    parts = QUOTED.findall(text)
    if parts:
        return ".".join(part.replace("''", "'") for part in parts)
    return text


def category_names(element, prefix=""):
    """Names of the categories below one categories element, sub-categories joined with a dot."""
    names = []
    for category in element.findall("category"):
        name = (category.findtext("name") or "").strip()
        if not name:
            raise ReportError("a category has no name")
        full = prefix + name
        names.append(full)
        inner = category.find("categories")
        if inner is not None:
            names += category_names(inner, full + ".")
    return names


def parse_report(text, path="report"):
    """Read the XML text of a KLayout report database; return a Report or raise ReportError."""
    try:
        root = ElementTree.fromstring(text)
    except ElementTree.ParseError as error:
        raise ReportError(f"{path} cannot be parsed ({error})") from None
    if root.tag != "report-database":
        raise ReportError(f"{path} is not a KLayout report database (root element {root.tag})")
    categories = root.find("categories")
    items = root.find("items")
    if categories is None:
        raise ReportError(f"{path} has no categories section")
    if items is None:
        raise ReportError(f"{path} has no items section")
    names = category_names(categories)

    # Read every item as a marker
    markers = []
    for number, item in enumerate(items.findall("item"), 1):
        rule = category_name(item.findtext("category"))
        if not rule:
            raise ReportError(f"{path} item {number} has no category")
        multiplicity = (item.findtext("multiplicity") or "1").strip()
        if not multiplicity.isdigit() or int(multiplicity) < 1:
            raise ReportError(f"{path} item {number} has the multiplicity {multiplicity!r}")
        shape = ""
        values = {}
        for value in item.iterfind("values/value"):
            content = (value.text or "").strip()
            matched = VALUE.match(content)
            if matched:
                try:
                    values[matched.group(1)] = float(matched.group(2))
                except ValueError:
                    raise ReportError(f"{path} item {number} has the value {content!r}") from None
            elif not shape:
                shape = content
        cell = (item.findtext("cell") or "").strip() or "unknown"
        markers.append(Marker(rule, cell, shape, int(multiplicity), values))
    return Report(path, (root.findtext("top-cell") or "").strip(), names, markers)


def read_report(path):
    """Read one report file; return a Report or raise ReportError."""
    try:
        with open(path, encoding="utf-8") as handle:
            text = handle.read()
    except (OSError, UnicodeDecodeError) as error:
        raise ReportError(f"{path} cannot be read ({error})") from None
    if not text.strip():
        raise ReportError(f"{path} is empty")
    return parse_report(text, path)


def judge(reports, topcell):
    """Count the markers per rule; return the counts, the markers, the clean antenna rules and the problems."""
    problems = []
    counts = {}
    markers = []
    categories = set()
    for report in reports:
        if report.top_cell != topcell:
            problems.append(f"{report.path} is a report of cell {report.top_cell or 'none'}, not {topcell}")
        categories.update(report.categories)
        markers += report.markers
        for marker in report.markers:
            counts[marker.rule] = counts.get(marker.rule, 0) + marker.count

    # Require every antenna rule, so that a report of another deck fails
    missing = [rule for rule in RULES if rule not in categories]
    if len(missing) == len(RULES):
        problems.append(f"the report holds none of the {len(RULES)} antenna rules, so the deck ran none of them")
    elif missing:
        problems.append(f"the report lacks {counted(len(missing), 'antenna rule')} ({', '.join(missing)})")
    for marker in markers:
        problems.append(f"marker {marker.line()}")
    clean = [rule for rule in RULES if rule in categories and rule not in counts]
    return counts, markers, clean, problems


def deck(root=None):
    """Path of the kit's run_drc.py; raise CheckError when it or its antenna deck is missing."""
    root = root or klayout_run.kit_environment()["PDK_ROOT"]
    path = os.path.join(root, *DECK_PATH)
    if not os.path.isfile(path):
        raise CheckError(f"the kit's DRC runner is missing: {path}")
    rules = os.path.join(os.path.dirname(path), *RULE_DECK)
    if not os.path.isfile(rules):
        raise CheckError(f"the kit's antenna deck is missing: {rules}")
    return path


def stop_group(process):
    """Kill a process and every process it started."""
    try:
        os.killpg(process.pid, signal.SIGKILL)
    except ProcessLookupError:
        pass


def run_deck(script, path, topcell, out, timeout, threads):
    """Run the deck on one cell; return its exit code, its output and the run time, or raise CheckError."""
    # Pass --density_thr, since the antenna deck takes its thread count from it and
    # would otherwise use every core. The deck runs the klayout of PATH, not $KLAYOUT.
    command = [sys.executable, script, f"--path={os.path.abspath(path)}", f"--topcell={topcell}", "--antenna_only",
               f"--run_dir={os.path.abspath(out)}", f"--density_thr={threads}"]
    say(f"running {' '.join(command)}")
    start = time.monotonic()

    # Start the deck in a session of its own, so that a time-out also kills
    # the klayout process that the deck starts through a shell
    with klayout_run.private_tmpdir(klayout_run.kit_environment()) as environment:
        process = subprocess.Popen(command, env=environment, stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                                   text=True, errors="replace", start_new_session=True)
        try:
            output, _ = process.communicate(timeout=timeout)
        except subprocess.TimeoutExpired:
            stop_group(process)
            try:
                output, _ = process.communicate(timeout=30)
            except subprocess.TimeoutExpired:
                output = ""
            save_output(out, output)
            raise CheckError(f"the deck timed out after {timeout:g} s") from None
        finally:
            if process.poll() is None:
                stop_group(process)
                process.wait()
    save_output(out, output)
    return process.returncode, output, time.monotonic() - start


def save_output(out, output):
    """Keep the deck's output in its run folder."""
    with open(os.path.join(out, "run_drc.out"), "w") as handle:
        handle.write(output or "")


def prepare(out):
    """Make the run folder and delete the reports of an earlier run in it."""
    os.makedirs(out, exist_ok=True)
    stale = [name for name in os.listdir(out) if name.endswith(".lyrdb")]
    for name in stale:
        os.remove(os.path.join(out, name))
    if stale:
        say(f"deleted {counted(len(stale), 'report')} of an earlier run in {out}")


def check(arguments):
    """Run the deck on the cell and return the problems."""
    say(f"reading {arguments.file}")
    layout, cell = gds.read_cell(arguments.file, arguments.topcell)
    gates = (gds.flat(layout, cell, kit.LAYERS["GatPoly"]) & gds.flat(layout, cell, kit.LAYERS["Activ"])).count()
    say(f"{arguments.file}: cell {cell.name}, {counted(gates, 'gate polygon')}")
    script = arguments.deck if arguments.deck else deck()
    if not os.path.isfile(script):
        raise CheckError(f"the deck is missing: {script}")
    out = arguments.out or os.path.join("build", "antenna", cell.name)
    prepare(out)

    # Run the deck and read its reports
    code, output, seconds = run_deck(script, arguments.file, cell.name, out, arguments.timeout, arguments.threads)
    say(f"the deck exited {code} after {seconds:.1f} s, output in {os.path.join(out, 'run_drc.out')}")
    names = sorted(name for name in os.listdir(out) if name.endswith(".lyrdb"))
    if not names:
        tail(output)
        return [f"the deck wrote no report in {out}" + (f" and exited {code}" if code else "")]
    reports = []
    for name in names:
        report = read_report(os.path.join(out, name))
        say(f"{report.path}: {len(report.categories)} rule categories, {counted(len(report.markers), 'marker')}")
        reports.append(report)
    counts, markers, clean, problems = judge(reports, cell.name)

    # Count the markers per rule
    for rule in sorted(counts):
        say(f"{rule}: {counted(counts[rule], 'marker')}")
    say(f"{counted(sum(counts.values()), 'marker')} on {counted(len(counts), 'rule')}, "
        f"{counted(len(clean), 'antenna rule')} of {len(RULES)} clean")

    # Fail a silent non-zero exit
    if code != 0 and not markers:
        tail(output)
        problems.insert(0, f"the deck exited {code} without a marker")
    if code == 0 and markers:
        say("note: the deck exited 0 although its report holds markers")
    return problems


def tail(output, lines=10):
    """Print the deck's last lines."""
    for line in (output or "").strip().splitlines()[-lines:]:
        say(f"deck: {line}")


def parse(argv):
    parser = Parser(say, prog="python3 -m irolatch.checks.antenna", description=__doc__.splitlines()[0])
    parser.add_argument("file", metavar="FILE.gds", help="GDS file to check")
    parser.add_argument("--topcell", help="cell to check, by default the single top cell")
    parser.add_argument("--out", help="run folder of the deck, by default build/antenna/TOPCELL")
    parser.add_argument("--timeout", type=float, default=TIMEOUT, help=f"seconds the deck may take (default {TIMEOUT})")
    parser.add_argument("--threads", type=int, default=THREADS, help=f"threads of the deck (default {THREADS})")
    parser.add_argument("--deck", help="run_drc.py to run, by default the kit's under PDK_ROOT")
    arguments = parser.parse_args(argv)
    if not math.isfinite(arguments.timeout) or arguments.timeout <= 0:
        parser.error(f"--timeout {arguments.timeout} must be a time of more than 0 s")
    if arguments.threads < 1:
        parser.error(f"--threads {arguments.threads} must be 1 or more")
    return arguments


def run(arguments):
    """Check one file and return the exit code."""
    try:
        problems = check(arguments)
    except (gds.GdsError, CheckError, OSError) as error:
        say(f"FAIL: {error}")
        return 1
    return verdict(say, problems)


def main(argv=None):
    return guarded(say, lambda: run(parse(sys.argv[1:] if argv is None else argv)),
                   None if db is not None else KLAYOUT_ERROR)


if __name__ == "__main__":
    sys.exit(main())

"""Datasheet tables and plots of the pump.

Reads the spec/values.csv that a signoff run leaves, with the rows of its
configuration, and writes the tables and plots that doc/datasheet.rst shows.
Every file it writes names the run that made its figures.

Run as: python3 -m irolatch.datasheet --values build/signoff/pump/spec/values.csv --run "NAME OF THE RUN"
        [--config signoff/pump.toml] [--load-values X/spec/values.csv ... --load-run "NAME"]
        [--lef views/pump.lef] [--out doc]
"""

import argparse
import os
import re
import sys
import textwrap
import tomllib

from irolatch import signoff_values

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CONFIG = os.path.join("signoff", "pump.toml")
GENERATOR = "python3 -m irolatch.datasheet"
PICTURES = "pictures"
SPECIFICATION_TABLE = "datasheet_specification.rst"
OWN_TABLE = "datasheet_rows.rst"
LOAD_TABLE = "datasheet_load.rst"
LOAD_ROW = "load_output"
NO_LOAD_ROW = "noload_output"
MONTE_CARLO_ROW = "noload_output_mc"
AREA_FIGURE = ".area_um2"
LAYOUT_PLACE = "layout"
WHERE = re.compile(r"^(?P<corner>\w+)(?P<changes>(?: \w+=\S+)*)(?: sample (?P<seed>\d+))?$")


class DatasheetError(Exception):
    """An input that the datasheet cannot be made from."""


def say(message):
    print(f"datasheet: {message}", flush=True)


def read_config(path):
    """Corner names and rows of a signoff configuration with its included files."""
    rows, corners, seen = [], [], set()

    def load(name):
        full = os.path.join(ROOT, name) if not os.path.isabs(name) else name
        if full in seen:
            return
        seen.add(full)
        if not os.path.isfile(full):
            raise DatasheetError(f"configuration {name} is missing")
        with open(full, "rb") as handle:
            try:
                data = tomllib.load(handle)
            except tomllib.TOMLDecodeError as error:
                raise DatasheetError(f"configuration {name} cannot be read ({error})") from None
        includes = data.get("include", [])
        for included in [includes] if isinstance(includes, str) else includes:
            load(included)
        corners.extend(corner["name"] for corner in data.get("corner", []))
        for row in data.get("spec", []):
            if "figure" not in row:
                raise DatasheetError(f"row {row.get('name')} of {name} has no figure")
            rows.append({"name": row["name"], "figure": row["figure"], "min": row.get("min"), "max": row.get("max"),
                         "unit": row.get("unit", ""), "about": row.get("about", row["name"]),
                         "stretch": bool(row.get("stretch")), "locked": "limits" in os.path.basename(full)})

    load(path)
    if not corners or not rows:
        raise DatasheetError(f"configuration {path} names no corner or no row")
    return corners, rows


def read_values(path):
    """{row: [(corner, changes, seed, value)]} from a signoff values.csv."""
    try:
        entries = signoff_values.read_lines(path)
    except signoff_values.ValuesError as error:
        raise DatasheetError(str(error)) from None
    values = {}
    for entry in entries:
        match = WHERE.match(entry["where"])
        if not match:
            raise DatasheetError(f"{path} line {entry['line']}: place {entry['where']!r} is no corner,"
                                 f" conditions and sample")
        changes = tuple(match["changes"].split())
        seed = int(match["seed"]) if match["seed"] else None
        values.setdefault(entry["row"], []).append((match["corner"], changes, seed, entry["value"]))
    if not values:
        raise DatasheetError(f"{path} holds no values")
    return values


def margin(row, value):
    """How far a value lies inside the row's limits, in its unit; negative when it misses."""
    margins = []
    if row["min"] is not None:
        margins.append(value - row["min"])
    if row["max"] is not None:
        margins.append(row["max"] - value)
    if not margins:
        raise DatasheetError(f"row {row['name']} has no limit")
    return min(margins)


def worst(row, values):
    """The value with the least margin."""
    if not values:
        raise DatasheetError(f"row {row['name']} has no value to pick the worst of")
    return min(values, key=lambda value: margin(row, value))


def limit_text(row):
    """The row's limits as the table shows them."""
    parts = []
    if row["min"] is not None:
        parts.append(f"at least {row['min']:g}")
    if row["max"] is not None:
        parts.append(f"at most {row['max']:g}")
    return " and ".join(parts)


def number(value):
    """A figure with four significant digits."""
    return f"{value:.4g}"


def table_rows(rows, values, corners):
    """Lines of one table: each row's worst figure at each corner, over its samples, and its status."""
    header = ["Row", "Limit", "Unit", *corners, "Monte Carlo", "Worst", "Status"]
    lines = [header]
    for row in rows:
        found = values.get(row["name"])
        if not found:
            raise DatasheetError(f"row {row['name']} has no value in the run")
        cells = []
        for corner in corners:
            plain = [value for where, _, seed, value in found if where == corner and seed is None]
            cells.append(number(worst(row, plain)) if plain else "")
        samples = [value for _, _, seed, value in found if seed is not None]
        cells.append(f"{number(worst(row, samples))} ({len(samples)} samples)" if samples else "")
        least = worst(row, [value for *_, value in found])
        status = "met" if margin(row, least) >= 0 else "missed"
        if row["stretch"]:
            status += " (stretch)"
        lines.append([row["about"], limit_text(row), row["unit"], *cells, number(least), status])
    return lines


def list_table(lines, title=None):
    """An RST list-table of lines whose first line is the header."""
    text = [f".. list-table::{' ' + title if title else ''}", "   :header-rows: 1", ""]
    for line in lines:
        text.append(f"   * - {line[0]}")
        text += [f"     - {cell}" for cell in line[1:]]
    return "\n".join(text) + "\n"


def stamp(run, sources):
    """The comment that heads every generated file."""
    return (f".. Generated by {GENERATOR} from {', '.join(sources)}, do not edit.\n\n"
            f"Figures of {run}.\n\n")


def used_corners(corners, rows, values):
    """The configuration's corners at which any of the rows has a value, in its order."""
    present = {where for row in rows for where, *_ in values.get(row["name"], [])}
    return [corner for corner in corners if corner in present]


def load_curve(values, row_name=LOAD_ROW):
    """{corner: [(current A, output V)]} of a load sweep, sorted by current."""
    curves = {}
    for corner, changes, seed, value in values.get(row_name, []):
        current = [change.split("=", 1)[1] for change in changes if change.startswith("iload=")]
        if len(current) != 1 or seed is not None:
            raise DatasheetError(f"{row_name} at {corner} {' '.join(changes)} is no point of a load sweep")
        try:
            amperes = float(current[0])
        except ValueError:
            raise DatasheetError(f"load current {current[0]!r} is no number") from None
        curves.setdefault(corner, []).append((amperes, value))
    if not curves or any(len(points) < 3 for points in curves.values()):
        raise DatasheetError(f"the load sweep holds fewer than three currents at some corner of {sorted(curves)}")
    return {corner: sorted(points) for corner, points in curves.items()}


def read_pins(path):
    """{pin: [(layer, x0, y0, x1, y1)]} and the size of a LEF macro."""
    if not os.path.isfile(path):
        raise DatasheetError(f"{path} is missing: run `make lef`")
    with open(path) as handle:
        text = handle.read()
    size = re.search(r"^\s*SIZE (\S+) BY (\S+) ;", text, re.MULTILINE)
    if not size:
        raise DatasheetError(f"{path} gives no SIZE")
    pins = {}
    for name, body in re.findall(r"^\s*PIN (\w+)\n(.*?)^\s*END \1\b", text, re.MULTILINE | re.DOTALL):
        layer = re.search(r"LAYER (\w+) ;", body)
        rects = re.findall(r"RECT (\S+) (\S+) (\S+) (\S+) ;", body)
        if not layer or not rects:
            raise DatasheetError(f"{path}: pin {name} has no layer or no RECT")
        pins[name] = [(layer[1], *map(float, rect)) for rect in rects]
    if not pins:
        raise DatasheetError(f"{path} holds no PIN")
    return (float(size[1]), float(size[2])), pins


def add_areas(rows, values, lef):
    """Give the area rows, which a sim run leaves without values, the LEF's width times height."""
    (width, height), _ = read_pins(lef)
    for row in rows:
        if row["figure"].endswith(AREA_FIGURE) and row["name"] not in values:
            values[row["name"]] = [(LAYOUT_PLACE, (), None, width * height)]
            say(f"row {row['name']}: {width:g} um by {height:g} um from {lef}")


def figure(width=6.4, height=3.6):
    from matplotlib.backends.backend_agg import FigureCanvasAgg
    from matplotlib.figure import Figure

    picture = Figure(figsize=(width, height), dpi=110)
    FigureCanvasAgg(picture)
    return picture


def save(picture, path, run):
    words = textwrap.wrap(f"{run}, drawn by {GENERATOR}", 150)
    picture.text(0.01, 0.01, "\n".join(words), fontsize=6, color="0.4")
    picture.tight_layout(rect=(0, 0.03 * len(words), 1, 1))
    picture.savefig(path)
    say(f"wrote {path}")


def draw_corners(rows, values, corners, path, run):
    """The no-load and loaded output at each corner, with their limits."""
    picture = figure()
    axes = picture.add_subplot(1, 1, 1)
    for name, marker in ((NO_LOAD_ROW, "o"), (LOAD_ROW, "s")):
        row = next(row for row in rows if row["name"] == name)
        points = [(index, worst(row, [v for where, _, seed, v in values[name] if where == corner and seed is None]))
                  for index, corner in enumerate(corners)
                  if any(where == corner and seed is None for where, _, seed, _ in values[name])]
        axes.plot([x for x, _ in points], [y for _, y in points], marker, label=row["about"])
        axes.axhline(row["min"], linestyle="--", linewidth=0.8, color=axes.lines[-1].get_color())
    axes.set_xticks(range(len(corners)), corners)
    axes.set_ylabel("VOUT (V)")
    axes.set_title("Output at each corner, VIN = 0.40 V, 1 pF load")
    axes.legend(fontsize=7)
    save(picture, path, run)


def draw_histogram(rows, values, path, run):
    """The Monte Carlo samples of the no-load output, with the row's limit."""
    row = next(row for row in rows if row["name"] == MONTE_CARLO_ROW)
    picture = figure()
    axes = picture.add_subplot(1, 1, 1)
    for corner in sorted({where for where, _, seed, _ in values[MONTE_CARLO_ROW] if seed is not None}):
        samples = [v for where, _, seed, v in values[MONTE_CARLO_ROW] if where == corner and seed is not None]
        axes.hist(samples, bins=12, alpha=0.6, label=f"{corner}, {len(samples)} samples")
    axes.axvline(row["min"], linestyle="--", color="0.3", label=f"limit {row['min']:g} V")
    axes.set_xlabel("no-load VOUT (V)")
    axes.set_ylabel("samples")
    axes.set_title("Monte Carlo of the no-load output")
    axes.legend(fontsize=7)
    save(picture, path, run)


def draw_load(curves, path, run):
    """The output against the load current at each corner of a sweep."""
    picture = figure()
    axes = picture.add_subplot(1, 1, 1)
    for corner, points in sorted(curves.items()):
        axes.plot([a * 1e9 for a, _ in points], [v for _, v in points], "o-", label=corner)
    axes.set_xlabel("load current (nA)")
    axes.set_ylabel("VOUT (V)")
    axes.set_title("Output against load current, VIN = 0.40 V, 1 pF load")
    axes.legend(fontsize=7)
    save(picture, path, run)


def draw_pins(size, pins, path, run):
    """The block's outline and its pins, from the LEF."""
    from matplotlib.patches import Rectangle

    width, height = size
    picture = figure(6.4, 6.4 * height / width + 0.6)
    axes = picture.add_subplot(1, 1, 1)
    axes.add_patch(Rectangle((0, 0), width, height, fill=False, linewidth=1.2))
    for name, rects in sorted(pins.items()):
        for layer, x0, y0, x1, y1 in rects:
            axes.add_patch(Rectangle((x0, y0), max(x1 - x0, 0.8), max(y1 - y0, 0.8), color="tab:red"))
        layer, x0, y0, x1, y1 = rects[0]
        axes.annotate(f"{name} ({layer})", ((x0 + x1) / 2, (y0 + y1) / 2), xytext=(4, 4),
                      textcoords="offset points", fontsize=8)
    axes.set_xlim(-5, width + 5)
    axes.set_ylim(-5, height + 5)
    axes.set_aspect("equal")
    axes.set_xlabel("x (um)")
    axes.set_ylabel("y (um)")
    axes.set_title(f"Pins of the pump, {width:g} x {height:g} um")
    save(picture, path, run)


def write(path, text):
    with open(path, "w") as handle:
        handle.write(text)
    say(f"wrote {path}")


def make(values_path, run, config=CONFIG, load_values=None, load_run=None, lef=None, out="doc"):
    """Write every table and plot of the datasheet into out."""
    corners, rows = read_config(config)
    values = read_values(values_path)
    say(f"read {sum(map(len, values.values()))} values of {len(values)} rows from {values_path}")
    if lef:
        add_areas(rows, values, lef)
    pictures = os.path.join(out, PICTURES)
    os.makedirs(pictures, exist_ok=True)
    sources = [os.path.relpath(values_path, ROOT) if os.path.isabs(values_path) else values_path]
    for name, chosen in ((SPECIFICATION_TABLE, [row for row in rows if row["locked"]]),
                         (OWN_TABLE, [row for row in rows if not row["locked"]])):
        shown = used_corners(corners, chosen, values)
        write(os.path.join(out, name), stamp(run, sources) + list_table(table_rows(chosen, values, shown)))
    plain = used_corners(corners, [row for row in rows if row["name"] in (NO_LOAD_ROW, LOAD_ROW)], values)
    draw_corners(rows, values, plain, os.path.join(pictures, "datasheet_corners.png"), run)
    draw_histogram(rows, values, os.path.join(pictures, "datasheet_monte_carlo.png"), run)
    if load_values:
        merged = {}
        for path in load_values:
            for row, found in read_values(path).items():
                merged.setdefault(row, []).extend(found)
        curves = load_curve(merged)
        draw_load(curves, os.path.join(pictures, "datasheet_load.png"), load_run or run)
        lines = [["Load (nA)", *sorted(curves)]]
        currents = sorted({amperes for points in curves.values() for amperes, _ in points})
        for amperes in currents:
            lines.append([f"{amperes * 1e9:g}"] + [next((number(v) for a, v in curves[c] if a == amperes), "")
                                                    for c in sorted(curves)])
        write(os.path.join(out, LOAD_TABLE), stamp(load_run or run, load_values) + list_table(lines))
    if lef:
        size, pins = read_pins(lef)
        draw_pins(size, pins, os.path.join(pictures, "datasheet_pins.png"), f"{lef}")
    return 0


def main(argv=None):
    parser = argparse.ArgumentParser(prog=GENERATOR, description=__doc__.splitlines()[0])
    parser.add_argument("--values", required=True, help="spec/values.csv of a signoff run")
    parser.add_argument("--run", required=True, help="the run that made the values, as the datasheet names it")
    parser.add_argument("--config", default=CONFIG, help="signoff configuration whose rows the run judged")
    parser.add_argument("--load-values", action="append", help="spec/values.csv of a load sweep, once for each sweep")
    parser.add_argument("--load-run", help="the run that made the load sweep")
    parser.add_argument("--lef", help="LEF of the pump, for the pin picture")
    parser.add_argument("--out", default="doc", help="folder of the tables; plots go to its pictures folder")
    args = parser.parse_args(argv)
    if not args.run.strip():
        say("FAIL: --run names no run")
        return 1
    try:
        return make(args.values, args.run, args.config, args.load_values, args.load_run, args.lef, args.out)
    except DatasheetError as error:
        say(f"FAIL: {error}")
        return 1


if __name__ == "__main__":
    sys.exit(main())

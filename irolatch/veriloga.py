"""Verilog-A model of the pump."""

import argparse
import datetime
import math
import os
import re
import shutil
import subprocess
import sys
import time
import tomllib

from irolatch import signoff_values, sizes, spice

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SOURCE = os.path.join(ROOT, "views", "pump.va")
CARD = os.path.join(ROOT, "views", "pump_tt27.spice")
OUT = os.path.join(ROOT, "build", "veriloga")
RUNS = os.path.join(ROOT, "build", "signoff", "pump", "spec")
LIMITS = os.path.join(ROOT, "signoff", "pump.limits.toml")
BENCHES = os.path.join(ROOT, "benches")
GENERATOR = "irolatch/veriloga.py"

CORNER = "tt_27"
LOW_CORNER = "tt_27_vdd_0.3"    # signoff's folder of the self_start_030 row
VIN = 0.40                      # V, the corner's supply
VIN_LOW = 0.30                  # V, the self_start_030 row's supply
LOAD = 100e-9                   # A, the load deck's default sink
STAGES = 3
TOLERANCE = 0.10                # model against the extracted pump, relative
TIMEOUT = 120                   # s, the longest any model run may take
COMPILE_TIMEOUT = 120           # s

# Figures that the comparison judges: specification row, bench, figure, unit, label
JUDGED = (
    ("noload_output", "steady", "vout_v", "V", "output, no load"),
    ("load_output", "load", "vout_v", "V", "output at 100 nA"),
    ("settling", "startup", "settle_us", "us", "settling time"),
    ("input_power_typical", "steady", "pin_uw", "uW", "input power, no load"),
)
# Figures that the table shows and does not judge: run folder, figure, unit, label
SHOWN = (
    ("steady", "fclk_mhz", "MHz", "clock frequency, no load"),
    ("startup", "start_us", "us", "time to 3 VIN from zero"),
)

# Leakage, which no specification bench prints. Take the parked output leakage
# from the droop at tt 27 C of the regulation run on e42c3ef, 0.005 mV/us
# over about 16 pF at 1.26 V. The run on f827d07 gave 0.020 mV/us
# (doc/regulation.rst, Parked droop), and both lie far below the 6.2 mV/us
# that 100 nA takes, so the value stays. Take the input leakage from an op of signoff's
# steady deck of `signoff sim signoff/pump.toml steady startup load --corner
# tt_27 --samples 0 --out build/veriloga_reference` on 20cae8b, with STOP at VIN
# and VOUT left open, which settled at 0.387 V and drew 0.833 nA from VIN.
OUTPUT_LEAK = 1.26 / (0.005e3 * 16e-12)     # ohm
INPUT_LEAK = 0.833e-9                       # A

# Model settings that no figure fits
EDGE = 1e-9                     # s, CLKOUT edge time constant
FLOOR = 0.20                    # V, lowest VIN at which the model's ring runs, assumed
VIN_UP = 2e-9                   # s, end of the start-up deck's VIN step
LAG_SHARE = 5.322               # time of three equal lags to 90% of a step, in time constants
HOLD = 1e-3                     # s, lag of the stage levels behind VOUT while parked, beyond any bench
FIT_STEPS = 8
FIT_CLOSE = 0.002               # relative settling error at which the fit stops

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
MODEL_LINE = re.compile(r"^\.model\s+(\w+)\s+pump\b", re.IGNORECASE | re.MULTILINE)
DUT_LINE = re.compile(r"^xdut\s+vin\s+vout\s+stop\s+clkout\s+0\s+pump\s*$", re.IGNORECASE)
JUNCTIONS = re.compile(r"^\.include\s+\$ROOT/build/pump_bench/junctions\.spice\s*$", re.IGNORECASE)
PAIR = re.compile(r"v\(([^)\s]+)\)\s*=\s*(\S+)", re.IGNORECASE)
CARD_PARAMETER = re.compile(r"^\+\s*(\w+)=(\S+)\s*$", re.MULTILINE)
LET = re.compile(r"^\s*let\s+(\w+)\s*=", re.IGNORECASE)
PERIODS = re.compile(r"^periods = (" + NUMBER + r")\s*$", re.MULTILINE)


class ModelError(RuntimeError):
    """A model that cannot be built, fitted, run or compared."""


def say(message):
    print(f"veriloga: {message}", flush=True)


def shown(path):
    """A path as the project names it, or whole when it lies outside the project."""
    path = os.path.abspath(path)
    return os.path.relpath(path, ROOT) if path.startswith(ROOT + os.sep) else path


# Build

def compile_model(source=SOURCE, out=OUT, openvaf="openvaf", timeout=COMPILE_TIMEOUT):
    """Compile the Verilog-A source into out/pump.osdi and return its path."""
    tool = shutil.which(openvaf)
    if not tool:
        raise ModelError(f"OpenVAF is not on PATH as {openvaf}")
    if not os.path.isfile(source):
        raise ModelError(f"the Verilog-A source {source} is missing")
    os.makedirs(out, exist_ok=True)
    target = os.path.join(out, "pump.osdi")
    if os.path.exists(target):
        os.remove(target)
    say(f"compiling {shown(source)} with {tool}")
    try:
        result = subprocess.run([tool, source, "-o", target], capture_output=True, text=True, timeout=timeout)
    except subprocess.TimeoutExpired:
        raise ModelError(f"OpenVAF timed out after {timeout} s on {source}") from None
    output = result.stdout + result.stderr
    with open(os.path.join(out, "openvaf.log"), "w") as handle:
        handle.write(output)
    if result.returncode != 0 or not os.path.isfile(target):
        raise ModelError(f"OpenVAF failed on {source} (exit {result.returncode}):\n{output[-2000:]}")
    say(f"wrote {shown(target)}")
    return target


# Extracted figures

def check_rows(path=LIMITS):
    """Refuse a specification whose judged rows read other figures than the benches' here."""
    try:
        with open(path, "rb") as handle:
            table = tomllib.load(handle)
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise ModelError(f"cannot read the specification {path}: {error}") from None
    rows = {row.get("name"): row for row in table.get("spec", [])}
    for name, bench, figure, unit, _ in JUDGED:
        row = rows.get(name)
        if row is None or row.get("figure") != f"{bench}.{figure}" or row.get("unit") != unit:
            raise ModelError(f"the specification {path} has no row {name} of {bench}.{figure} in {unit}")


def read_values(path, corner=CORNER):
    """The judged figures of signoff's values.csv at one corner, by row name."""
    if not os.path.isfile(path):
        raise ModelError(f"{path} is missing: run `signoff run signoff/pump.toml` first")
    try:
        entries = signoff_values.read_lines(path)
    except signoff_values.ValuesError as error:
        raise ModelError(f"values.csv is garbled: {error}") from None
    found = {}
    for entry in entries:
        key, value, line = (entry["row"], entry["where"]), entry["value"], entry["line"]
        if key in found and found[key][0] != value:
            raise ModelError(f"{path}:{line} gives row {key[0]} at {key[1]} a second value")
        if entry["netlist"] != "layout":
            raise ModelError(f"{path}:{line} comes from the {entry['netlist']} netlist, not the extracted pump")
        found[key] = (value, entry["unit"])
    values = {}
    for name, _, _, unit, _ in JUDGED:
        if (name, corner) not in found:
            raise ModelError(f"{path} has no figure of row {name} at {corner}")
        value, printed = found[(name, corner)]
        if printed != unit:
            raise ModelError(f"{path} gives row {name} at {corner} in {printed!r}, not {unit}")
        values[name] = value
    return values


def read_log(runs, bench, folder, names):
    """Figures that one of signoff's run logs printed, by name."""
    path = os.path.join(runs, bench, folder, "run.log")
    if not os.path.isfile(path):
        raise ModelError(f"{path} is missing: run `signoff run signoff/pump.toml` first")
    with open(path, errors="replace") as handle:
        text = handle.read()
    try:
        return spice.values(text, names)
    except spice.SimulationError as error:
        raise ModelError(f"{path}: {error}") from None


def extracted(runs):
    """Every figure of the extracted pump that the fit and the comparison read."""
    figures = {"values": read_values(os.path.join(runs, "values.csv"))}
    figures["steady"] = read_log(runs, "steady", CORNER, ["fclk_mhz"])
    figures["startup"] = read_log(runs, "startup", CORNER, ["fclk_mhz", "clock_first", "start_us"])
    figures["startup_low"] = read_log(runs, "startup", LOW_CORNER, ["fclk_mhz"])
    return figures


# Fit

def fit(figures):
    """Model parameters from the extracted figures at tt 27 C, before the settling refinement."""
    values = figures["values"]
    frequency = figures["steady"]["fclk_mhz"] * 1e6
    high, low = figures["startup"]["fclk_mhz"], figures["startup_low"]["fclk_mhz"]
    if not high > low > 0 or not frequency > 0:
        raise ModelError(f"the clock does not rise with VIN: {low} MHz at {VIN_LOW} V, {high} MHz at {VIN} V")
    cpump = sizes.PREDICTIONS["pump_cap_pf_ss_0"] * 1e-12
    cpar = sizes.PREDICTIONS["node_parasitic_ff_ss_0"] * 1e-15
    open_v, loaded_v = values["noload_output"], values["load_output"]
    # Solve both outputs with the output leakage drawing beside the load
    resistance = (open_v - loaded_v) / (LOAD - (open_v - loaded_v) / OUTPUT_LEAK)
    if not resistance > 0:
        raise ModelError(f"the loaded output {loaded_v} V is not below the open one {open_v} V")
    source = open_v * (1 + resistance / OUTPUT_LEAK)
    lift = STAGES * VIN * cpump / (cpump + cpar)
    current = values["input_power_typical"] * 1e-6 / VIN - INPUT_LEAK - (STAGES + 1) * open_v / OUTPUT_LEAK
    delay = figures["startup"]["clock_first"] - VIN_UP
    if not delay > 0 or not current > 0:
        raise ModelError(f"no start-up delay ({delay} s) or no switched current ({current} A) is left to fit")
    settle = values["settling"] * 1e-6
    if not settle > delay:
        raise ModelError(f"the settling time {settle} s is not beyond the start-up delay {delay} s")
    return {
        "cpump": cpump,
        "cpar": cpar,
        "kvoc": (source - VIN) / lift,
        "krout": resistance * 2 * frequency * (cpump + cpar) / STAGES,
        "fclk": frequency,
        "vref": VIN,
        "vslope": (VIN - VIN_LOW) / math.log(high / low),
        "vmin": FLOOR,
        "tedge": EDGE,
        "delay": delay,
        "settle_periods": (settle - delay) * frequency / LAG_SHARE,
        "hold": HOLD,
        "csw": current / (VIN * frequency),
        "ileak": INPUT_LEAK,
        "rleak": OUTPUT_LEAK,
    }


def card_text(parameters, name, source, figures):
    """Text of the model card."""
    values = figures["values"]
    lines = [
        f"* {name}: generated by {GENERATOR} from the values.csv of {source}, do not edit",
        "",
        f"* Parameters of views/pump.va at tt 27 C and VIN {VIN:.2f} V, fitted to these figures of that",
        f"* run: steady.vout_v {values['noload_output']:g} V, load.vout_v {values['load_output']:g} V at 100 nA,",
        f"* startup.settle_us {values['settling']:g} us, steady.pin_uw {values['input_power_typical']:g} uW, and from",
        f"* its logs fclk_mhz {figures['steady']['fclk_mhz']:g} of the steady deck, {figures['startup']['fclk_mhz']:g}"
        f" of the start-up deck",
        f"* at {VIN:.2f} V and {figures['startup_low']['fclk_mhz']:g} at {VIN_LOW:.2f} V, and its first CLKOUT rise"
        f" at {figures['startup']['clock_first']:g} s.",
        "* cpump and cpar are the sizing's ss 0 C figures of irolatch/sizes.py, which kvoc and",
        "* krout calibrate. settle_periods is refined on the model's own start-up deck.",
        "* ileak and rleak are INPUT_LEAK and OUTPUT_LEAK of irolatch/veriloga.py, which name",
        "* their sources. vmin, tedge and hold are set there and not fitted. vmin is assumed,",
        "* since no bench ran the extracted ring below 0.30 V.",
        "* Load the model with `pre_osdi build/veriloga/pump.osdi` in the .control block.",
        f".model {name} pump (",
    ]
    for key, value in parameters.items():
        lines.append(f"+ {key}={value:.6g}")
    lines.append("+ )")
    return "\n".join(lines) + "\n"


def card_parameters(text):
    """The model card's parameters by name."""
    found = {}
    for key, value in CARD_PARAMETER.findall(text):
        try:
            found[key] = float(value)
        except ValueError:
            raise ModelError(f"the model card gives {key} as {value!r}, no number") from None
    return found


def read_card(path=CARD):
    """The model card's text and model name."""
    if not os.path.isfile(path):
        raise ModelError(f"the model card {path} is missing: run `python3 -m irolatch.veriloga fit` first")
    with open(path) as handle:
        text = handle.read()
    names = MODEL_LINE.findall(text)
    if len(names) != 1:
        raise ModelError(f"the model card {path} holds {len(names)} .model lines of pump, not one")
    return text, names[0]


# Model benches

def model_deck(bench, card, osdi):
    """The text of one of benches/*.sp with the model in place of the extracted pump.

    Keep the deck's sources, loads, start of VOUT and measures, so that the model
    runs under the extracted pump's conditions. Drop the junctions and the start
    of the pump's inner nodes, which the model does not have, and every control
    line that reads an inner node."""
    path = bench if bench.endswith(".sp") else os.path.join(BENCHES, f"{bench}.sp")
    if not os.path.isfile(path):
        raise ModelError(f"the bench deck {path} is missing")
    with open(path) as handle:
        lines = handle.read().splitlines()
    _, name = read_card(card)
    out = [f"{lines[0]} with the Verilog-A model", f".include {os.path.abspath(card)}", ".option seed=1"]
    duts = 0
    dropped = set()
    control = False
    for number, line in enumerate(lines[1:], 2):
        stripped = line.strip()
        lower = stripped.lower()
        if DUT_LINE.match(stripped):
            out.append(f"Npump vin vout stop clkout 0 {name}")
            duts += 1
            continue
        if JUNCTIONS.match(stripped):
            continue
        if "$root" in lower:
            raise ModelError(f"{path}:{number} reads a project file that the model deck cannot: {stripped}")
        if lower.startswith((".ic", ".nodeset")):
            keyword = stripped.split()[0]
            pairs = [f"v({node})={value}" for node, value in PAIR.findall(stripped) if "." not in node]
            if pairs:
                out.append(f"{keyword} {' '.join(pairs)}")
            continue
        if lower == ".control":
            control = True
            out += [line, f"pre_osdi {os.path.abspath(osdi)}"]
            if not re.search(r"^\s*set\s+num_threads\s*=\s*1\s*$", "\n".join(lines), re.MULTILINE):
                out.append("set num_threads=1")
            continue
        if lower == ".endc":
            control = False
        if control and "xdut." in lower:
            match = LET.match(stripped)
            if not match:
                raise ModelError(f"{path}:{number} reads an inner node of the pump outside a let: {stripped}")
            dropped.add(match.group(1).lower())
            continue
        if control and any(re.search(rf"\$&{variable}\b", lower) for variable in dropped):
            continue
        if "xdut" in lower and not stripped.startswith("*"):
            raise ModelError(f"{path}:{number} names the extracted pump in a way the model deck cannot: {stripped}")
        out.append(line)
    if duts != 1:
        raise ModelError(f"{path} instantiates the pump {duts} times, not once as xdut vin vout stop clkout 0 pump")
    return "\n".join(out) + "\n"


def run_deck(text, folder, timeout=TIMEOUT):
    """Run a model deck in its own folder; return what ngspice printed and the seconds it took."""
    start = time.monotonic()
    try:
        output = spice.run(text, folder, kit=False, timeout=timeout)
    except spice.SimulationError as error:
        raise ModelError(f"the model run in {folder} failed: {error}") from None
    return output, time.monotonic() - start


def bench_figures(bench, output, names, folder):
    """Figures that a model bench printed, by name, and its periods."""
    try:
        found = spice.values(output, names)
    except spice.SimulationError as error:
        raise ModelError(f"the model's {bench} bench in {folder}: {error}") from None
    periods = PERIODS.findall(output)
    if not periods:
        raise ModelError(f"the model's {bench} bench in {folder} prints no periods")
    return found, int(float(periods[-1]))


def run_benches(card, osdi, out, benches=("steady", "load", "startup"), timeout=TIMEOUT):
    """Run the model's benches; return each bench's figures, periods and seconds."""
    wanted = {"steady": ["vout_v", "pin_uw", "fclk_mhz"], "load": ["vout_v"],
              "startup": ["settle_us", "start_us", "clock_first"]}
    results = {}
    for bench in benches:
        folder = os.path.join(out, "runs", bench)
        if os.path.isdir(folder):
            shutil.rmtree(folder)
        output, seconds = run_deck(model_deck(bench, card, osdi), folder, timeout)
        found, periods = bench_figures(bench, output, wanted[bench], folder)
        results[bench] = {"figures": found, "periods": periods, "seconds": seconds}
        shown = ", ".join(f"{key} {value:.6g}" for key, value in found.items())
        say(f"model {bench} bench: {shown}, {periods} periods in {seconds:.1f} s")
    return results


def refine(parameters, figures, name, source, osdi, out, timeout=TIMEOUT):
    """Refine settle_periods on the model's own start-up deck until it meets the extracted settling."""
    target = figures["values"]["settling"]
    trial = os.path.join(out, "fit", "pump_trial.spice")
    os.makedirs(os.path.dirname(trial), exist_ok=True)
    history = []
    for step in range(FIT_STEPS):
        with open(trial, "w") as handle:
            handle.write(card_text(parameters, name, source, figures))
        result = run_benches(trial, osdi, os.path.join(out, "fit", f"step{step}"), ("startup",), timeout)
        settle = result["startup"]["figures"]["settle_us"]
        say(f"fit step {step}: settle_periods {parameters['settle_periods']:.5g} gives {settle:.5g} us"
            f" against {target:.5g} us")
        if abs(settle - target) <= FIT_CLOSE * target:
            return parameters
        history.append((parameters["settle_periods"], settle))
        if len(history) < 2:
            # Scale the lag part of the settling time, past the delay
            delay = parameters["delay"] * 1e6
            new = parameters["settle_periods"] * (target - delay) / (settle - delay)
        else:
            (x0, y0), (x1, y1) = history[-2:]
            if y1 == y0:
                raise ModelError("the model's settling time does not move with settle_periods")
            new = x1 + (target - y1) * (x1 - x0) / (y1 - y0)
        if not new > 0:
            raise ModelError(f"the settling fit left the range at settle_periods {new}")
        parameters = dict(parameters, settle_periods=new)
    raise ModelError(f"the settling fit did not come within {FIT_CLOSE:.1%} in {FIT_STEPS} steps")


# Comparison

def judge(extracted_value, model_value, tolerance=TOLERANCE):
    """Difference of the model from the extracted pump in percent, and whether it is within the tolerance."""
    for label, value in (("extracted", extracted_value), ("model", model_value)):
        if not isinstance(value, (int, float)) or not math.isfinite(value):
            raise ModelError(f"the {label} figure {value!r} is no finite number")
    if extracted_value == 0:
        raise ModelError("the extracted figure is zero, so no relative difference can be judged")
    difference = (model_value - extracted_value) / abs(extracted_value)
    return 100 * difference, abs(model_value - extracted_value) <= tolerance * abs(extracted_value)


def compare(figures, results):
    """Rows of the comparison: label, figure, unit, extracted, model, difference in %, verdict."""
    rows = []
    for name, bench, figure, unit, label in JUDGED:
        reference = figures["values"][name]
        model = results[bench]["figures"][figure]
        difference, within = judge(reference, model)
        rows.append((label, f"{bench}.{figure}", unit, reference, model, difference, "met" if within else "missed"))
    for bench, figure, unit, label in SHOWN:
        reference = figures[bench][figure]
        model = results[bench]["figures"][figure]
        difference = 100 * (model - reference) / abs(reference) if reference else math.nan
        rows.append((label, f"{bench}.{figure}", unit, reference, model, difference, "not judged"))
    return rows


def table(rows, source, card):
    """The comparison as an RST list table."""
    lines = [f".. Generated by python3 -m irolatch.veriloga compare from {source} and {card}, do not edit",
             "", ".. list-table::", "   :header-rows: 1", ""]
    header = ["Figure", "Bench figure", "Extracted", "Model", "Difference", "Within 10%"]
    body = [[label, figure, f"{reference:.5g} {unit}", f"{model:.5g} {unit}", f"{difference:+.2f}%", verdict]
            for label, figure, unit, reference, model, difference, verdict in rows]
    for row in [header] + body:
        lines.append(f"   * - {row[0]}")
        lines += [f"     - {cell}" for cell in row[1:]]
    return "\n".join(lines) + "\n"


def runtime_table(results):
    """Periods and seconds of the model benches, for doc/runtime.rst."""
    lines = ["", "Model benches:", ""]
    for bench, result in results.items():
        lines.append(f"   {bench}: {result['periods']} periods, {result['seconds']:.1f} s")
    return "\n".join(lines) + "\n"


# Commands

def command_fit(args):
    check_rows()
    figures = extracted(args.runs)
    say(f"read the extracted figures of {shown(args.runs)} at {CORNER}")
    osdi = compile_model(out=args.out)
    source = f"`{args.command}` on commit {args.commit}, {args.date} ({shown(args.runs)})"
    parameters = refine(fit(figures), figures, args.name, source, osdi, args.out)
    with open(args.card, "w") as handle:
        handle.write(card_text(parameters, args.name, source, figures))
    for key, value in parameters.items():
        say(f"{key} = {value:.6g}")
    say(f"wrote {shown(args.card)}")
    return 0


def command_compare(args):
    check_rows()
    figures = extracted(args.runs)
    say(f"read the extracted figures of {shown(args.runs)} at {CORNER}")
    read_card(args.card)
    osdi = compile_model(out=args.out)
    results = run_benches(args.card, osdi, args.out)
    rows = compare(figures, results)
    text = table(rows, shown(os.path.join(args.runs, "values.csv")), shown(args.card))
    path = os.path.join(args.out, "comparison.rst")
    with open(path, "w") as handle:
        handle.write(text)
    with open(os.path.join(args.out, "runtime.txt"), "w") as handle:
        handle.write(runtime_table(results))
    missed = 0
    for label, figure, unit, reference, model, difference, verdict in rows:
        say(f"{label}: extracted {reference:.5g} {unit}, model {model:.5g} {unit}, {difference:+.2f}%, {verdict}")
        missed += verdict == "missed"
    say(f"wrote {shown(path)}")
    if missed:
        say(f"FAIL: {missed} figures differ from the extracted pump's by more than {TOLERANCE:.0%}")
        return 1
    say(f"PASS: every judged figure within {TOLERANCE:.0%} of the extracted pump's")
    return 0


def command_compile(args):
    compile_model(out=args.out)
    return 0


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m irolatch.veriloga", description=__doc__)
    commands = parser.add_subparsers(dest="action", required=True)
    build = commands.add_parser("compile", help="compile views/pump.va into build/veriloga/pump.osdi")
    build.set_defaults(run=command_compile)
    fitting = commands.add_parser("fit", help="write the model card from a signoff run's figures")
    fitting.add_argument("--command", required=True, help="the signoff command of the run, for the card")
    fitting.add_argument("--commit", required=True, help="the commit that the run judged")
    fitting.add_argument("--date", default=datetime.date.today().isoformat(), help="the run's date")
    fitting.add_argument("--name", default="pump_tt27", help="the model card's model name")
    fitting.add_argument("--card", default=CARD, help="model card to write")
    fitting.set_defaults(run=command_fit)
    comparing = commands.add_parser("compare", help="run the model's benches against a signoff run's figures")
    comparing.add_argument("--card", default=CARD, help="model card to compare")
    comparing.set_defaults(run=command_compare)
    for sub in (build, fitting, comparing):
        sub.add_argument("--out", default=OUT, help="folder for the compiled model and the runs")
    for sub in (fitting, comparing):
        sub.add_argument("--runs", default=RUNS, help="signoff's spec folder, holding values.csv and the run logs")
    args = parser.parse_args(argv)
    try:
        return args.run(args)
    except (ModelError, OSError) as error:
        say(f"FAIL: {error}")
        return 1


if __name__ == "__main__":
    sys.exit(main())

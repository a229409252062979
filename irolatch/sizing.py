"""Pump sizing."""

import argparse
import copy
import math
import os
import sys
import tomllib
from dataclasses import dataclass, field

from irolatch import corners, draw, operating_point as op
from irolatch.primitives import cts_pair
from irolatch.primitives import switch as sw
from irolatch.primitives import tub

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
LIMITS = os.path.join(ROOT, "signoff", "pump.limits.toml")

# Pump and load bench
VIN = corners.VIN
STAGES = 3
LOAD = 100e-9               # A, the load bench's sink
LOAD_CAP = 1e-12            # F, every bench's load capacitor
LENGTH = 0.13               # um, every switch

# Worst clock that the clock generator will be allowed (third review, R1)
SWING_MIN = 0.95            # lowest clock swing, fraction of VIN
DUTY_MIN = 0.45             # CLK high fraction, lowest
DUTY_MAX = 0.55             # CLK high fraction, highest
CURRENT_MARGIN = 1.5        # switch current over the charge a phase must move
FREQUENCY_MARGIN = 1.25     # ring frequency inside the window at each end

# Widest switch finger, um. Narrower fingers lose current to the narrow-width
# effect (an NMOS of 2 um fingers carries 40% less per um than one of 5 um at
# ss 0 C), and wider ones make tall tubs.
FINGER = 5.0

# Candidate switch widths, um
WIDTH_STEP = 5.0
WIDTH_MAX = 80.0
WINDOW_SHARE = 0.95         # take the narrowest width this close to the widest window

# Wiring on each pump node before layout. Take 5 fF, the Metal1 to Metal4 run
# of about 100 um that the placed pump needs, until extraction gives the figure.
WIRE = 5e-15

# Pumping capacitor, after the cap_array primitive
CAP_UNIT_W = 15.8           # um
CAP_UNIT_L = 15.8           # um
CAP_UNITS = 4


class SizingError(RuntimeError):
    """Sizing that cannot run or cannot be written."""


def limits(path=LIMITS):
    """The specification's rows that bind the sizing, by name, in V, W and s."""
    try:
        with open(path, "rb") as handle:
            table = tomllib.load(handle)
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise SizingError(f"cannot read the specification {path}: {error}") from None
    rows = {row.get("name"): row for row in table.get("spec", [])}
    wanted = {"load_output": "min", "input_power_fast_hot": "max", "input_power_typical": "max",
              "noload_output": "min", "settling": "max"}
    scale = {"V": 1.0, "uW": 1e-6, "us": 1e-6}
    found = {}
    for name, bound in wanted.items():
        row = rows.get(name, {})
        if bound not in row or row.get("unit") not in scale:
            raise SizingError(f"the specification {path} has no {bound} in V, uW or us on row {name}")
        found[name] = float(row[bound]) * scale[row["unit"]]
    return found


def aux_width(width):
    """Auxiliary width, a tenth of the switch inside the core's range, on the grid."""
    return min(max(draw.snap(width / 10), sw.MIN_AUX), sw.MAX_AUX)


def switch(kind, width):
    """A switch of that width in the fewest fingers of at most FINGER on the grid."""
    for fingers in range(1, sw.MAX_FINGERS + 1):
        finger = width / fingers
        if finger <= FINGER + 1e-9 and abs(draw.snap(finger) - finger) < 1e-9 and finger >= sw.MIN_FINGER:
            return sw.Switch(kind, width, LENGTH, fingers, aux_width(width), LENGTH)
    raise SizingError(f"no finger count draws a {width} um switch on the grid")


def box_figures(box):
    width, height = box[2] - box[0], box[3] - box[1]
    return width * height, 2 * (width + height)


def tub_junction(nmos):
    """Isolbox figures of the tub around an NMOS switch, as tub.Geometry draws it."""
    geometry = tub.Geometry(nmos)
    area, perimeter = box_figures(geometry.inner)
    outer_area, outer_perimeter = box_figures(geometry.well)
    return ("isolbox", area, perimeter, outer_area, outer_perimeter)


def well_junction(pmos):
    """N-well figures around a PMOS switch, as cts_pair.WellGeometry draws it."""
    area, perimeter = box_figures(cts_pair.WellGeometry(pmos).well)
    return ("ddnwpsub", area, perimeter, 0.0, 0.0)


@dataclass
class Corner:
    """What the sizing measured at one corner."""

    name: str
    unit_cap: float = 0.0                   # F, one cap_cmim unit
    current: dict = field(default_factory=dict)     # kind: {gate drive: A per um}
    leak: dict = field(default_factory=dict)        # kind: A per um, off with VIN across
    devices: dict = field(default_factory=dict)     # device name: summary at the chosen sizes
    junctions: dict = field(default_factory=dict)   # name: F

    @property
    def pump_cap(self):
        return self.unit_cap * CAP_UNITS

    def slope(self, kind):
        """n kT/q of one device kind in weak inversion, from two gate drives 20 mV apart, V."""
        table = self.current[kind]
        high, low = VIN * SWING_MIN, VIN * SWING_MIN - 0.02
        return (high - low) / math.log(table[high] / table[low])

    def on_current(self, kind, width, drive):
        """Saturated current at a gate drive, from the figure at the lowest swing."""
        reference = VIN * SWING_MIN
        return width * self.current[kind][reference] * math.exp((drive - reference) / self.slope(kind))


REFERENCE_WIDTH = 10.0      # um, the device whose figures scale with width


def drives():
    return (VIN, VIN * SWING_MIN, VIN * SWING_MIN - 0.02)


def characterise(corner_name, folder):
    """Per-um currents, leakage and one MIM unit at a corner."""
    result = Corner(corner_name)
    devices = []
    for kind in ("n", "p"):
        reference = switch(kind, REFERENCE_WIDTH)
        devices += op.current_devices(kind, reference.w, LENGTH, reference.ng, drives(), VIN, prefix="ref")
        devices.append(op.leak_device(kind, reference.w, LENGTH, reference.ng, VIN, f"{kind}leak"))
    measured = op.measure(corner_name, devices, os.path.join(folder, "currents"))
    for kind in ("n", "p"):
        result.current[kind] = {drive: measured[f"{kind}ref{index}"]["ids"] / REFERENCE_WIDTH
                                for index, drive in enumerate(drives())}
        result.leak[kind] = measured[f"{kind}leak"]["ids"] / REFERENCE_WIDTH
    unit = op.junction_capacitances(corner_name, {"unit": ("cap_cmim", CAP_UNIT_W, CAP_UNIT_L, 0, 0)}, 0.0,
                                    os.path.join(folder, "capacitor"))
    result.unit_cap = unit["unit"]
    return result


def device_figures(corner, nmos, pmos, folder):
    """Op-point capacitances of both switches and their auxiliary devices, and their junctions."""
    devices = []
    for part in (nmos, pmos):
        devices += op.off_devices(part.kind, part.w, LENGTH, part.ng, part.aux_w, LENGTH, VIN)
        devices += op.on_devices(part.kind, part.w, LENGTH, part.ng, part.aux_w, LENGTH, VIN)
    corner.devices = op.measure(corner.name, devices, os.path.join(folder, "devices"))
    corner.junctions = op.junction_capacitances(
        corner.name, {"tub": tub_junction(nmos), "well": well_junction(pmos)}, VIN, os.path.join(folder, "junctions"))


def alpha(corner, kind):
    """Bulk-divider ratio of eq. (5) of the reference paper, Section 2.2, with its parts, F.

    Take the p-side drain term Cdb of the switch into the denominator, as eq. (4)
    has it, because eq. (5) as printed repeats Cdb of the auxiliary device there."""
    switch_off = corner.devices[f"{kind}sw_off"]
    aux_off = corner.devices[f"{kind}aux_off"]
    stray = corner.junctions["tub" if kind == "n" else "well"]
    q_side = switch_off["csb"] + aux_off["csb"]
    gate_side = switch_off["cgb"] + aux_off["cgb"]
    p_side = switch_off["cdb"]
    return {
        "alpha": (q_side + stray) / (gate_side + p_side),
        "q_side": q_side, "gate_side": gate_side, "p_side": p_side, "stray": stray,
        "total": q_side + gate_side + p_side + stray,
    }


def bulk_step(parts, q_step, gate_step, p_step=0.0):
    """Step of a floating bulk when its terminals step, by charge conservation on eq. (3)'s capacitances."""
    return (parts["q_side"] * q_step + parts["gate_side"] * gate_step + parts["p_side"] * p_step) / parts["total"]


def node_parasitic(corner):
    """Switched parasitic of one pump node P or Q, F.

    The node carries the gates of the opposite switch pair and their auxiliary
    devices, and the q-side junctions of its own NMOS and PMOS switch, whose
    bodies stay at their on-state level while the node swings. The tub and
    n-well junctions hang on those bodies, not on the node, so they are not
    switched."""
    d = corner.devices
    gates = 0.0
    for name in ("nsw", "naux", "psw", "paux"):
        gates += (d[f"{name}_on"]["cgg"] + d[f"{name}_off"]["cgg"]) / 2
    junctions = d["nsw_off"]["csb"] + d["naux_off"]["csb"] + d["psw_off"]["csb"] + d["paux_off"]["csb"]
    return gates + junctions + WIRE


def coupled_swing(corner, swing):
    """Swing of a pump node when its bottom plate moves by swing, V."""
    c = corner.pump_cap
    return swing * c / (c + node_parasitic(corner))


def required_current(corner, frequency, kind, duty=DUTY_MIN, load=LOAD):
    """Switch current at the full gate drive that moves a phase's charge within the on time, A.

    A latched branch passes load / (2 f) in each period. The node falls by x = load / (2 f C)
    while the opposite node, the switch's gate, rises by as much, so the gate drive
    runs from s + x down to s - x. In weak inversion this gives
    I(s) = C nVt (u - 1/u) / (2 t_on) with u = exp(x / nVt)."""
    c = corner.pump_cap
    slope = corner.slope(kind)
    excursion = load / (2 * frequency * c)
    u = math.exp(min(excursion / slope, 700))
    on_time = duty / frequency
    return c * slope * (u - 1 / u) / (2 * on_time)


def output(corner, frequency, swing, load=LOAD):
    """Output of eq. (1), Section 2.1, for N latched stages of two branches, V.

    Vout = VIN + N s / (1 + alpha_p) - N I_L / (2 f C (1 + alpha_p)), alpha_p = C_p / C."""
    c = corner.pump_cap
    cp = node_parasitic(corner)
    return VIN + STAGES * swing * c / (c + cp) - STAGES * load / (2 * frequency * (c + cp))


def current_margin(corner, frequency, nmos_w, pmos_w, swing, duty=DUTY_MIN, load=LOAD):
    """The smaller of the two switches' current over the required current."""
    drive = coupled_swing(corner, swing)
    margins = []
    for kind, width in (("n", nmos_w), ("p", pmos_w)):
        margins.append(corner.on_current(kind, width, drive) / required_current(corner, frequency, kind, duty, load))
    return min(margins)


def bisect(test, low, high, steps=60):
    """Lowest value in [low, high] at which test holds, on a log scale; test must rise with the value."""
    if not test(high):
        return None
    if test(low):
        return low
    for _ in range(steps):
        middle = math.sqrt(low * high)
        if test(middle):
            high = middle
        else:
            low = middle
    return high


def lowest_frequency(corner, nmos_w, pmos_w, output_min, swing=None, duty=DUTY_MIN):
    """Lowest clock at which the load row holds with the current margin, Hz, and what binds."""
    swing = VIN * SWING_MIN if swing is None else swing
    by_current = bisect(lambda f: current_margin(corner, f, nmos_w, pmos_w, swing, duty) >= CURRENT_MARGIN,
                        1e4, 1e9)
    by_output = bisect(lambda f: output(corner, f, swing) >= output_min, 1e4, 1e9)
    if by_current is None or by_output is None:
        return math.inf, "no frequency up to 1 GHz"
    if by_current >= by_output:
        return by_current, "switch current"
    return by_output, "output equation"


def pump_switched(corner):
    """Switched capacitance that the pump's six nodes present to the clocks, F."""
    c = corner.pump_cap
    cp = node_parasitic(corner)
    return 2 * STAGES * c * cp / (c + cp)


def pump_leakage(corner, nmos_w, pmos_w):
    """Input power that replaces the off switches' leakage, W.

    In each stage one NMOS and one PMOS switch are off with about VIN across. Charge
    lost at stage k was lifted through k stages, so it costs k VIN."""
    current = corner.leak["n"] * nmos_w + corner.leak["p"] * pmos_w
    return VIN * current * STAGES * (STAGES + 1) / 2


def highest_frequency(corner, nmos_w, pmos_w, clock_switched, clock_static, power_max):
    """Highest clock at which input power stays within power_max, Hz."""
    switched = pump_switched(corner) + clock_switched
    spare = power_max - pump_leakage(corner, nmos_w, pmos_w) - clock_static
    if spare <= 0:
        return 0.0
    return spare / (switched * VIN ** 2)


def input_power(corner, frequency, nmos_w, pmos_w, clock_switched, clock_static):
    """Input power at no load, W."""
    switched = pump_switched(corner) + clock_switched
    return switched * VIN ** 2 * frequency + pump_leakage(corner, nmos_w, pmos_w) + clock_static


def settling(corner, frequency, nmos_w, pmos_w, swing=VIN, duty=0.5, periods=3000):
    """Time from an all-zero start to 90% of the final no-load output, s, and the final output.

    Step the pump as charge sharing between the pumping capacitors, the 1 pF load and
    the input, half a period at a time. Each sharing moves a fraction 1 - exp(-b) of
    the way, b = t_on I(s) / (C nVt), the weak-inversion switch's small-signal time
    constant against the on time."""
    c = corner.pump_cap
    cp = node_parasitic(corner)
    lift = swing * c / (c + cp)
    drive = coupled_swing(corner, swing)
    currents = min(corner.on_current("n", nmos_w, drive) / corner.slope("n"),
                   corner.on_current("p", pmos_w, drive) / corner.slope("p"))
    fraction = 1 - math.exp(-min(duty, 1 - duty) / frequency * currents / c)
    tops = [[0.0, 0.0] for _ in range(STAGES)]     # top plates of P and Q of each stage
    bottoms = [[0, 0] for _ in range(STAGES)]
    output_node = 0.0
    trace = []
    for half in range(2 * periods):
        clock_high = half % 2 == 0
        # Step the bottom plates, P on CLK in stages 1 and 3, on CLKB in stage 2
        for k in range(STAGES):
            p_high = clock_high if k % 2 == 0 else not clock_high
            for branch, level in ((0, int(p_high)), (1, int(not p_high))):
                tops[k][branch] += (level - bottoms[k][branch]) * lift
                bottoms[k][branch] = level
        # Share charge at the input, between stages and at the output
        delivering = [0 if bottoms[k][0] else 1 for k in range(STAGES)]
        charging = [1 - branch for branch in delivering]
        tops[0][charging[0]] += (VIN - tops[0][charging[0]]) * fraction
        for k in range(STAGES - 1):
            first, second = tops[k][delivering[k]], tops[k + 1][charging[k + 1]]
            shared = (first + second) / 2
            tops[k][delivering[k]] += (shared - first) * fraction
            tops[k + 1][charging[k + 1]] += (shared - second) * fraction
        last = tops[-1][delivering[-1]]
        shared = (c * last + LOAD_CAP * output_node) / (c + LOAD_CAP)
        tops[-1][delivering[-1]] += (shared - last) * fraction
        output_node += (shared - output_node) * fraction
        if half % 2:
            trace.append(output_node)
    final = trace[-1]
    if abs(trace[-1] - trace[-11]) > 1e-4:
        raise SizingError(f"the settling model did not settle in {periods} periods at {frequency:g} Hz")
    for index, value in enumerate(trace):
        if value >= 0.9 * final:
            return (index + 1) / frequency, final
    raise SizingError("the settling model never reached 90% of its final value")


@dataclass
class Clock:
    """What the clock-path study measured for the chosen ring, per corner."""

    frequency: dict         # corner: Hz
    switched: dict          # corner: F, ring, CLKOUT, bootstrap, buffers, without the pump
    static: dict            # corner: W, the clock generator's leakage

    @property
    def spread(self):
        return self.frequency["ff_75"] / self.frequency["ss_0"]


def nmos_for(corner, pmos_w):
    """NMOS width, on a 5 um step, that carries at least the PMOS switch's current at the lowest swing."""
    drive = VIN * SWING_MIN
    ratio = corner.on_current("p", 1.0, drive) / corner.on_current("n", 1.0, drive)
    return max(WIDTH_STEP, math.ceil(pmos_w * ratio / WIDTH_STEP - 1e-9) * WIDTH_STEP)


@dataclass
class Candidate:
    """One pair of switch widths and what the sizing finds for it."""

    nmos: object
    pmos: object
    corners: dict
    low: float              # Hz, lowest clock of the load row at ss 0 C
    low_binds: str
    high: float             # Hz, highest clock of the power row at ff 75 C
    window: float           # high / low


def evaluate(measured, pmos_w, clock, rows, folder):
    """Measure the devices at one pair of widths and find its frequency window."""
    nmos = switch("n", nmos_for(measured["ss_0"], pmos_w))
    pmos = switch("p", pmos_w)
    own = {}
    for name in corners.SIZING:
        own[name] = copy.copy(measured[name])
        device_figures(own[name], nmos, pmos, os.path.join(folder, f"w{pmos_w:g}", name))
    low, binds = lowest_frequency(own["ss_0"], nmos.w, pmos.w, rows["load_output"])
    high = highest_frequency(own["ff_75"], nmos.w, pmos.w, clock.switched["ff_75"], clock.static["ff_75"],
                             rows["input_power_fast_hot"])
    window = high / low
    return Candidate(nmos, pmos, own, low, binds, high, window)


def say(message):
    print(f"sizing: {message}", flush=True)


def choose(measured, clock, rows, folder):
    """Narrowest PMOS width whose window is within WINDOW_SHARE of the widest found.

    Wider switches lower the load row's lowest clock but add gate capacitance that
    lowers the power row's highest clock, so past some width the window narrows
    again. Return the chosen candidate, every candidate tried, and the verdict
    against the ring's spread with margin at both ends."""
    tried = []
    width = 2 * WIDTH_STEP
    while width <= WIDTH_MAX + 1e-9:
        candidate = evaluate(measured, width, clock, rows, folder)
        tried.append(candidate)
        say(f"PMOS {candidate.pmos.w:g} um, NMOS {candidate.nmos.w:g} um: window "
            f"{candidate.low / 1e6:.3g} to {candidate.high / 1e6:.3g} MHz, ratio {candidate.window:.3g}")
        width += WIDTH_STEP
    chosen, verdict = pick(tried, clock.spread)
    return chosen, tried, verdict


def pick(tried, spread):
    """The narrowest candidate within WINDOW_SHARE of the widest window, and its verdict."""
    if not tried:
        raise SizingError("no candidate widths to choose from")
    needed = spread * FREQUENCY_MARGIN ** 2
    widest = max(candidate.window for candidate in tried)
    if not widest > 0:
        raise SizingError("no candidate width holds the load row at any frequency")
    narrowest = sorted((candidate for candidate in tried if candidate.window >= WINDOW_SHARE * widest),
                       key=lambda candidate: candidate.pmos.w)
    chosen = narrowest[0]
    if chosen.window >= needed:
        return chosen, "met"
    return chosen, f"not met: the window of {chosen.window:.3g} is below the {needed:.3g} needed"


def significant(value, digits=4):
    """A float rounded to a number of significant digits, for a stable sizes file."""
    if value == 0 or not math.isfinite(value):
        return value
    return float(f"{value:.{digits}g}")


def predictions(chosen, clock, rows):
    """Figures that the sizing predicts for the pump at the chosen sizes."""
    slow, typical, fast = (chosen.corners[name] for name in corners.SIZING)
    nmos_w, pmos_w = chosen.nmos.w, chosen.pmos.w
    result = {}
    for name in corners.SIZING:
        corner = chosen.corners[name]
        result[f"fclk_mhz_{name}"] = clock.frequency[name] / 1e6
        result[f"switched_pf_{name}"] = (pump_switched(corner) + clock.switched[name]) * 1e12
        result[f"pump_switched_pf_{name}"] = pump_switched(corner) * 1e12
    for name, corner in (("tt_27", typical), ("ff_75", fast)):
        power = input_power(corner, clock.frequency[name], nmos_w, pmos_w, clock.switched[name], clock.static[name])
        result[f"pin_uw_{name}"] = power * 1e6
        result[f"vout_v_{name}"] = output(corner, clock.frequency[name], VIN, load=0.0)
    result["load_vout_v_ss_0"] = output(slow, clock.frequency["ss_0"], VIN)
    result["worst_clock_vout_v_ss_0"] = output(slow, chosen.low, VIN * SWING_MIN)
    result["worst_clock_margin_ss_0"] = min(
        current_margin(slow, chosen.low, nmos_w, pmos_w, VIN * SWING_MIN, duty) for duty in (DUTY_MIN, DUTY_MAX))
    intact, final = settling(slow, clock.frequency["ss_0"], nmos_w, pmos_w)
    tenth, _ = settling(slow, clock.frequency["ss_0"], nmos_w / 10, pmos_w / 10)
    result["settle_us_ss_0"] = intact * 1e6
    result["settle_tenth_us_ss_0"] = tenth * 1e6
    result["settle_final_v_ss_0"] = final
    for kind in ("n", "p"):
        parts = alpha(slow, kind)
        result[f"alpha_{kind}_ss_0"] = parts["alpha"]
        result[f"bulk_step_mv_{kind}_ss_0"] = 1e3 * bulk_step(parts, VIN, -VIN) * (1 if kind == "n" else -1)
    result["node_parasitic_ff_ss_0"] = node_parasitic(slow) * 1e15
    result["pump_cap_pf_ss_0"] = slow.pump_cap * 1e12
    return {key: significant(value) for key, value in result.items()}


HEADER = '''"""Pump sizes."""

# Generated by `make sizes` (python3 -m irolatch.sizing build/sizes.py) from
# irolatch/sizing.py. Do not edit. Copy build/sizes.py over this file when the
# sizes are meant to change; signoff's rebuilt check compares the two.
'''


def render(chosen, clock, design, window, predicted):
    """Text of the sizes file."""
    nmos, pmos = chosen.nmos, chosen.pmos
    lines = [HEADER]
    lines += [
        f"LENGTH = {LENGTH!r}          # channel length of every switch, um",
        "",
        f"CTS_NMOS_W = {nmos.w!r}     # NMOS charge-transfer switch, total width, um",
        f"CTS_NMOS_NG = {nmos.ng!r}       # its fingers",
        f"CTS_PMOS_W = {pmos.w!r}     # PMOS charge-transfer switch, total width, um",
        f"CTS_PMOS_NG = {pmos.ng!r}",
        "",
        f"AUX_NMOS_W = {nmos.aux_w!r}      # auxiliary bulk-tie NMOS, um",
        f"AUX_PMOS_W = {pmos.aux_w!r}      # auxiliary well-tie PMOS, um",
        "",
        f"TUB_RING = {design['tub_ring']!r}      # net of every tub's NWell ring and nBuLay: \"VOUT\" or \"OUT\"",
        "",
    ]
    for name, value, note in design["clock_sizes"]:
        lines.append(f"{name} = {value!r}    # {note}")
    lines += [
        "",
        f"PUMP_CAP_UNIT_W = {CAP_UNIT_W!r}     # one cap_cmim unit, width, um",
        f"PUMP_CAP_UNIT_L = {CAP_UNIT_L!r}     # one cap_cmim unit, length, um",
        f"PUMP_CAP_UNITS = {CAP_UNITS!r}         # units of each capacitor",
        "",
        "# Clock that the sizing assumed, for the clock generator's own rows",
        f"CLOCK_LOW_HZ = {significant(window[0], 3)!r}     # lowest clock of the 100 nA row at ss 0 C",
        f"CLOCK_HIGH_HZ = {significant(window[1], 3)!r}    # highest clock of the power row at ff 75 C",
        f"CLOCK_SWING_MIN = {significant(VIN * SWING_MIN)!r}      # lowest swing at the pumping capacitors, V",
        f"CLOCK_DUTY_MIN = {DUTY_MIN!r}",
        f"CLOCK_DUTY_MAX = {DUTY_MAX!r}",
        "",
        "# Predictions at these sizes, compared with simulations in tests/test_sizing.py",
        "PREDICTIONS = {",
    ]
    for key, value in predicted.items():
        lines.append(f"    {key!r}: {value!r},")
    lines.append("}")
    return "\n".join(lines) + "\n"


def run(folder, clock, design, rows=None):
    """Measure, choose and predict; return the sizes file's text and a report."""
    rows = rows or limits()
    measured = {}
    for name in corners.SIZING:
        say(f"measuring currents, leakage and the MIM unit at {name}")
        measured[name] = characterise(name, os.path.join(folder, name))
    chosen, tried, verdict = choose(measured, clock, rows, folder)
    low = chosen.low
    high = chosen.high
    predicted = predictions(chosen, clock, rows)
    report = {"verdict": verdict, "tried": tried, "chosen": chosen, "predicted": predicted,
              "window": (low, high), "spread": clock.spread}
    return render(chosen, clock, design, (low, high), predicted), report


def print_report(report):
    chosen = report["chosen"]
    say(f"chosen: NMOS {chosen.nmos.w:g} um in {chosen.nmos.ng} fingers, PMOS {chosen.pmos.w:g} um in "
        f"{chosen.pmos.ng} fingers, auxiliary {chosen.nmos.aux_w:g} and {chosen.pmos.aux_w:g} um")
    low, high = report["window"]
    say(f"window: {low / 1e6:.3g} MHz (100 nA row at ss 0 C, bound by {chosen.low_binds}) to "
        f"{high / 1e6:.3g} MHz (power row at ff 75 C), ratio {high / low:.3g}")
    say(f"ring spread from ss 0 C to ff 75 C: {report['spread']:.3g}, needed with margin "
        f"{report['spread'] * FREQUENCY_MARGIN ** 2:.3g}: {report['verdict']}")
    for key, value in report["predicted"].items():
        say(f"predicted {key} = {value:g}")


def main(argv=None):
    parser = argparse.ArgumentParser(description="Size the pump and write the sizes file.")
    parser.add_argument("out", help="sizes file to write, such as build/sizes.py")
    parser.add_argument("--work", default=os.path.join("build", "sizing"), help="run folder")
    args = parser.parse_args(argv)
    try:
        text, report = run(args.work, CLOCK, DESIGN)
    except (SizingError, op.spice.SimulationError, KeyError, ValueError) as error:
        print(f"sizing: FAIL: {error}", file=sys.stderr)
        return 1
    print_report(report)
    os.makedirs(os.path.dirname(os.path.abspath(args.out)), exist_ok=True)
    with open(args.out, "w") as handle:
        handle.write(text)
    say(f"wrote {args.out}")
    if report["verdict"] != "met":
        say(f"the window does not hold the ring's spread: {report['verdict']}")
    return 0


CLOCK = Clock(frequency={"ss_0": 0.7e6, "tt_27": 10e6, "ff_75": 50e6},
              switched={"ss_0": 0.4e-12, "tt_27": 0.4e-12, "ff_75": 0.4e-12},
              static={"ss_0": 0.0, "tt_27": 0.1e-6, "ff_75": 0.5e-6})
DESIGN = {"tub_ring": "VOUT", "clock_sizes": []}


if __name__ == "__main__":
    sys.exit(main())

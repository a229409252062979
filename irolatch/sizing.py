"""Pump sizing."""

import argparse
import math
import os
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field

from irolatch import clock_study, corners, draw, operating_point as op
from irolatch.primitives import cts_pair
from irolatch.primitives import switch as sw
from irolatch.primitives import tub
from irolatch.study_decks import DUTY_MAX, DUTY_MIN, LOAD, LOAD_CAP, STAGES, SWING_MIN, VIN, cut

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
LIMITS = os.path.join(ROOT, "signoff", "pump.limits.toml")

LENGTH = 0.13               # um, the shortest switch

# Margins on the worst clock of irolatch/study_decks.py (third review, R1)
CURRENT_MARGIN = 1.5        # switch current over the charge a phase must move
FREQUENCY_MARGIN = 1.25     # ring frequency inside the window at each end

# Widest switch finger, um. Narrower fingers lose current to the narrow-width
# effect (an NMOS of 2 um fingers carries 40% less per um than one of 5 um at
# ss 0 C), and wider ones make tall tubs.
FINGER = 5.0

# Candidate switches. The kit's low-voltage devices carry far more current in weak
# inversion at longer channels (an NMOS at 0.26 um carries 18 times its 0.13 um
# current per um at ss 0 C), so the sizing searches lengths as well as widths.
LENGTHS = (0.13, 0.18, 0.26, 0.35, 0.5)     # um
WIDTH_STEP = 5.0            # PMOS width step, um
WIDTH_MAX = 60.0            # widest PMOS, um
NMOS_EXTRA = 2.0            # NMOS current over the PMOS's, for the NMOS's narrow fingers
NMOS_MIN_W = 1.0            # narrowest NMOS switch, um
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


def switch(kind, width, length=LENGTH):
    """A switch of that width in the fewest fingers of at most FINGER on the grid."""
    for fingers in range(1, sw.MAX_FINGERS + 1):
        finger = width / fingers
        if finger <= FINGER + 1e-9 and abs(draw.snap(finger) - finger) < 1e-9 and finger >= sw.MIN_FINGER:
            return sw.Switch(kind, width, length, fingers, aux_width(width), length)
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


def drives():
    """Gate drives of the current figures: VIN, the lowest swing and 20 mV below it, V."""
    low = VIN * SWING_MIN
    return (VIN, low, low - 0.02)


@dataclass
class Corner:
    """One pair of switches measured at one corner."""

    name: str
    unit_cap: float = 0.0                           # F, one cap_cmim unit
    devices: dict = field(default_factory=dict)     # device name: capacitances in F, current in A
    junctions: dict = field(default_factory=dict)   # "tub" and "well": F

    @property
    def pump_cap(self):
        return self.unit_cap * CAP_UNITS

    def slope(self, kind):
        """n kT/q of one switch in weak inversion, from two gate drives 20 mV apart, V."""
        high, low = self.devices[f"{kind}cur1"]["ids"], self.devices[f"{kind}cur2"]["ids"]
        if not high > low > 0:
            raise SizingError(f"{self.name}: the {kind} switch's current does not rise with its gate drive")
        return (drives()[1] - drives()[2]) / math.log(high / low)

    def on_current(self, kind, drive):
        """Saturated current of one switch at a gate drive, from the figure at the lowest swing, A."""
        return self.devices[f"{kind}cur1"]["ids"] * math.exp((drive - drives()[1]) / self.slope(kind))

    def leak(self, kind):
        """Current of one switch held off with VIN across it, A."""
        return self.devices[f"{kind}leak"]["ids"]


def design_devices(nmos, pmos, prefix=""):
    """Every device figure that the sizing reads for one pair of switches."""
    devices = []
    for part in (nmos, pmos):
        kind = part.kind
        devices += op.off_devices(kind, part.w, part.l, part.ng, part.aux_w, part.aux_l, VIN, prefix)
        devices += op.on_devices(kind, part.w, part.l, part.ng, part.aux_w, part.aux_l, VIN, prefix)
        devices += op.current_devices(kind, part.w, part.l, part.ng, drives(), VIN, prefix)
        devices.append(op.leak_device(kind, part.w, part.l, part.ng, VIN, f"{prefix}{kind}leak"))
    return devices


def measure(corner_name, designs, folder):
    """Measure pairs of switches at one corner in one op deck and one AC deck.

    designs maps a key to (nmos, pmos); returns the key's Corner."""
    devices = []
    junction_list = {"unit": ("cap_cmim", CAP_UNIT_W, CAP_UNIT_L, 0, 0)}
    prefixes = {}
    for index, (key, (nmos, pmos)) in enumerate(designs.items()):
        prefix = f"d{index}_"
        prefixes[key] = prefix
        devices += design_devices(nmos, pmos, prefix)
        junction_list[f"d{index}_tub"] = tub_junction(nmos)
        junction_list[f"d{index}_well"] = well_junction(pmos)
    figures = op.measure(corner_name, devices, os.path.join(folder, "devices"))
    junctions = op.junction_capacitances(corner_name, junction_list, VIN, os.path.join(folder, "junctions"))
    result = {}
    for key, prefix in prefixes.items():
        own = {name[len(prefix):]: value for name, value in figures.items() if name.startswith(prefix)}
        result[key] = Corner(corner_name, junctions["unit"], own,
                             {"tub": junctions[f"{prefix}tub"], "well": junctions[f"{prefix}well"]})
    return result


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
    """Parasitic of one pump node P or Q, as it divides the clock swing, F.

    P carries the gates of N2, P2 and their auxiliary devices, whose sources sit on
    Q, and is the source of N1, P1 and theirs, whose gates sit on Q. Those gate to
    source capacitances join P and Q, which swing in opposite directions, so each
    counts twice. The gate to drain and gate to body parts of the devices gated by
    P, and the q-side junctions on P, go to nodes that hold still.

    Take every device in its off state. Each switch turns off or on during the
    edge that divides the swing. With the mean of the on and off states the pump's
    switched capacitance came out 45% above the ideal-clock pump's at tt 27 C (an
    earlier 10 um PMOS of 0.26 um), and with the off state it lies within 30% of
    the swing division of a single-stage run (tests/test_sizing_predictions.py)."""
    d = corner.devices
    across = 0.0
    still = 0.0
    for name in ("nsw", "naux", "psw", "paux"):
        off = d[f"{name}_off"]
        across += 2 * off["cgs"]            # gated by P with source on Q, and the mirror image
        still += off["cgd"] + off["cgb"] + off["csb"]
    return 2 * across + still + WIRE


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


def current_margin(corner, frequency, swing, duty=DUTY_MIN, load=LOAD):
    """The smaller of the two switches' current over the required current."""
    drive = coupled_swing(corner, swing)
    margins = []
    for kind in ("n", "p"):
        margins.append(corner.on_current(kind, drive) / required_current(corner, frequency, kind, duty, load))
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


def lowest_frequency(corner, output_min, swing=None, duty=DUTY_MIN):
    """Lowest clock at which the load row holds with the current margin, Hz, and what binds."""
    swing = VIN * SWING_MIN if swing is None else swing
    by_current = bisect(lambda f: current_margin(corner, f, swing, duty) >= CURRENT_MARGIN,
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


def pump_leakage(corner):
    """Input power that replaces the off switches' leakage, W.

    In each stage one NMOS and one PMOS switch are off with about VIN across. Charge
    lost at stage k was lifted through k stages, so it costs k VIN."""
    current = corner.leak("n") + corner.leak("p")
    return VIN * current * STAGES * (STAGES + 1) / 2


def highest_frequency(corner, clock_switched, clock_static, power_max):
    """Highest clock at which input power stays within power_max, Hz."""
    switched = pump_switched(corner) + clock_switched
    spare = power_max - pump_leakage(corner) - clock_static
    if spare <= 0:
        return 0.0
    return spare / (switched * VIN ** 2)


def input_power(corner, frequency, clock_switched, clock_static):
    """Input power at no load, W."""
    switched = pump_switched(corner) + clock_switched
    return switched * VIN ** 2 * frequency + pump_leakage(corner) + clock_static


SUBSTEPS = 24               # steps of each transfer in the settling model


def transfer(first, second, first_cap, second_cap, current, slope, time):
    """Move charge from node first to node second through a weak-inversion switch for a time.

    The switch passes current (1 - exp(-V / nVt)) for V across it, so a large
    deficit moves at the saturated current and a small one decays. Return the two
    node voltages after the time."""
    step = time / SUBSTEPS
    for _ in range(SUBSTEPS):
        across = first - second
        flow = math.copysign(current * (1 - math.exp(-abs(across) / slope)), across) * step
        # Stop at the shared level rather than overshoot it
        limit = across / (1 / first_cap + 1 / second_cap)
        flow = min(flow, limit) if across > 0 else max(flow, limit)
        first -= flow / first_cap
        second += flow / second_cap
    return first, second


def settling(corner, frequency, swing=VIN, duty=0.5, periods=3000):
    """Time from an all-zero start to 90% of the final no-load output, s, and the final output.

    Step the pump half a period at a time. At each edge the bottom plates move the
    top plates by the coupled swing, then each delivering capacitor passes charge
    to the next stage's charging capacitor, or to the 1 pF load, through the
    weaker of the PMOS and NMOS switches, and stage 1 charges from VIN through its
    NMOS. A weak-inversion switch carries at most its saturated current at the gate
    drive of the coupled swing, so a start from zero is current-limited."""
    c = corner.pump_cap
    cp = node_parasitic(corner)
    lift = swing * c / (c + cp)
    drive = coupled_swing(corner, swing)
    nmos, pmos = corner.on_current("n", drive), corner.on_current("p", drive)
    slope = max(corner.slope("n"), corner.slope("p"))
    on_time = min(duty, 1 - duty) / frequency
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
        # Charge from VIN, between stages and into the load
        delivering = [0 if bottoms[k][0] else 1 for k in range(STAGES)]
        charging = [1 - branch for branch in delivering]
        k0 = charging[0]
        _, tops[0][k0] = transfer(VIN, tops[0][k0], 1.0, c + cp, nmos, slope, on_time)
        for k in range(STAGES - 1):
            up, down = delivering[k], charging[k + 1]
            tops[k][up], tops[k + 1][down] = transfer(tops[k][up], tops[k + 1][down], c + cp, c + cp,
                                                      min(nmos, pmos), slope, on_time)
        last = delivering[-1]
        tops[-1][last], output_node = transfer(tops[-1][last], output_node, c + cp, LOAD_CAP, pmos, slope, on_time)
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


def gate_area(candidate):
    """Gate area of the two switches, um2, the tie-breaker between near-equal windows."""
    return candidate.nmos.w * candidate.nmos.l + candidate.pmos.w * candidate.pmos.l


@dataclass
class Candidate:
    """One pair of switches and what the sizing finds for it."""

    nmos: object
    pmos: object
    corners: dict
    low: float              # Hz, lowest clock of the load row at ss 0 C
    low_binds: str
    high: float             # Hz, highest clock of the power row at ff 75 C
    window: float           # high / low


def references(folder):
    """Current at the lowest swing and gate capacitance, per um, of a 10 um switch of each kind and length at ss 0 C."""
    designs = {length: (switch("n", 10.0, length), switch("p", 10.0, length)) for length in LENGTHS}
    measured = measure("ss_0", designs, os.path.join(folder, "references"))
    table = {}
    for length, corner in measured.items():
        for kind in ("n", "p"):
            table[(kind, length)] = (corner.devices[f"{kind}cur1"]["ids"] / 10.0,
                                     corner.devices[f"{kind}sw_on"]["cgg"] / 10.0)
    return table


def pairs(table):
    """Candidate pairs: every PMOS length and width, each with the NMOS of least gate capacitance
    that carries NMOS_EXTRA times the PMOS current at the lowest swing, on a 0.5 um step."""
    found = []
    for pmos_length in LENGTHS:
        width = WIDTH_STEP
        while width <= WIDTH_MAX + 1e-9:
            needed = NMOS_EXTRA * width * table[("p", pmos_length)][0]
            options = []
            for nmos_length in LENGTHS:
                current, gate = table[("n", nmos_length)]
                nmos_w = max(NMOS_MIN_W, math.ceil(needed / current / 0.5 - 1e-9) * 0.5)
                options.append((nmos_w * gate, nmos_length, nmos_w))
            _, nmos_length, nmos_w = min(options)
            found.append((switch("n", nmos_w, nmos_length), switch("p", width, pmos_length)))
            width += WIDTH_STEP
    return found


def evaluate(designs, clock, rows, folder):
    """Measure candidate pairs at the three sizing corners and find each one's frequency window."""
    keyed = {index: pair for index, pair in enumerate(designs)}
    with ThreadPoolExecutor(max_workers=len(corners.SIZING)) as pool:
        futures = {name: pool.submit(measure, name, keyed, os.path.join(folder, name)) for name in corners.SIZING}
        measured = {name: future.result() for name, future in futures.items()}
    result = []
    for index, (nmos, pmos) in keyed.items():
        own = {name: measured[name][index] for name in corners.SIZING}
        low, binds = lowest_frequency(own["ss_0"], rows["load_output"])
        high = highest_frequency(own["ff_75"], clock.switched["ff_75"], clock.static["ff_75"],
                                 rows["input_power_fast_hot"])
        result.append(Candidate(nmos, pmos, own, low, binds, high, high / low))
    return result


def say(message):
    print(f"sizing: {message}", flush=True)


def describe(candidate):
    return (f"NMOS {candidate.nmos.w:g}/{candidate.nmos.l:g} um, PMOS {candidate.pmos.w:g}/{candidate.pmos.l:g} um")


def choose(clock, rows, folder):
    """The candidate of least gate area whose window is within WINDOW_SHARE of the widest found.

    Wider switches lower the load row's lowest clock but add gate capacitance that
    lowers the power row's highest clock, so past some width the window narrows
    again. Return the chosen candidate, every candidate tried, and the verdict
    against the ring's spread with margin at both ends."""
    say("measuring a 10 um switch of each kind and length at ss_0")
    table = references(folder)
    designs = pairs(table)
    say(f"measuring {len(designs)} candidate pairs at {', '.join(corners.SIZING)}")
    tried = evaluate(designs, clock, rows, folder)
    for candidate in tried:
        say(f"{describe(candidate)}: window {candidate.low / 1e6:.3g} to {candidate.high / 1e6:.3g} MHz, "
            f"ratio {candidate.window:.3g}")
    chosen, verdict = pick(tried, clock.spread)
    return chosen, tried, verdict


def pick(tried, spread):
    """The candidate of least gate area within WINDOW_SHARE of the widest window, and its verdict."""
    if not tried:
        raise SizingError("no candidate widths to choose from")
    needed = spread * FREQUENCY_MARGIN ** 2
    widest = max(candidate.window for candidate in tried)
    if not widest > 0:
        raise SizingError("no candidate width holds the load row at any frequency")
    near = sorted((candidate for candidate in tried if candidate.window >= WINDOW_SHARE * widest), key=gate_area)
    chosen = near[0]
    if chosen.window >= needed:
        return chosen, "met"
    return chosen, f"not met: the window of {chosen.window:.3g} is below the {needed:.3g} needed"


def margins(window, frequency):
    """The ring's margins inside the window: its ss 0 C clock over the low end, the high end over its ff 75 C clock."""
    low, high = window
    return frequency["ss_0"] / low, high / frequency["ff_75"]


def significant(value, digits=4):
    """A float rounded to a number of significant digits, for a stable sizes file."""
    if value == 0 or not math.isfinite(value):
        return value
    return float(f"{value:.{digits}g}")


def predictions(chosen, clock, folder):
    """Figures that the sizing predicts for the pump at the chosen sizes."""
    slow, typical, fast = (chosen.corners[name] for name in corners.SIZING)
    result = {}
    for name in corners.SIZING:
        corner = chosen.corners[name]
        hand = clock_study.hand_estimate(clock_study.CHOSEN_RING, clock_study.CHOSEN_BODY, name,
                                         os.path.join(folder, "ring", name), clock_study.CHOSEN_DRIVE)
        result[f"fclk_mhz_{name}"] = hand.frequency / 1e6
        result[f"clock_mhz_{name}"] = clock.frequency[name] / 1e6
        result[f"switched_pf_{name}"] = (pump_switched(corner) + clock.switched[name]) * 1e12
        result[f"pump_switched_pf_{name}"] = pump_switched(corner) * 1e12
    for name, corner in (("tt_27", typical), ("ff_75", fast)):
        power = input_power(corner, clock.frequency[name], clock.switched[name], clock.static[name])
        result[f"pin_uw_{name}"] = power * 1e6
        result[f"vout_v_{name}"] = output(corner, clock.frequency[name], VIN, load=0.0)
    result["pump_pin_uw_ff_75"] = (pump_switched(fast) * VIN ** 2 * clock.frequency["ff_75"]
                                   + pump_leakage(fast)) * 1e6
    result["noload_ideal_v_ss_0"] = output(slow, clock.frequency["ss_0"], VIN, load=0.0)
    result["load_vout_v_ss_0"] = output(slow, clock.frequency["ss_0"], VIN)
    result["worst_clock_vout_v_ss_0"] = output(slow, chosen.low, VIN * SWING_MIN)
    result["worst_clock_margin_ss_0"] = min(
        current_margin(slow, chosen.low, VIN * SWING_MIN, duty) for duty in (DUTY_MIN, DUTY_MAX))
    tenth = measure("ss_0", {"tenth": (cut(chosen.nmos, 0.1), cut(chosen.pmos, 0.1))},
                    os.path.join(folder, "tenth"))["tenth"]
    intact_time, final = settling(slow, clock.frequency["ss_0"])
    tenth_time, _ = settling(tenth, clock.frequency["ss_0"])
    result["settle_us_ss_0"] = intact_time * 1e6
    result["settle_tenth_us_ss_0"] = tenth_time * 1e6
    result["settle_final_v_ss_0"] = final
    for kind in ("n", "p"):
        parts = alpha(slow, kind)
        result[f"alpha_{kind}_ss_0"] = parts["alpha"]
        # Report the step towards forward bias of the p-side junction, positive for both kinds
        step = bulk_step(parts, VIN, -VIN)
        result[f"bulk_forward_mv_{kind}_ss_0"] = 1e3 * step
    result["node_parasitic_ff_ss_0"] = node_parasitic(slow) * 1e15
    result["pump_cap_pf_ss_0"] = slow.pump_cap * 1e12
    return {key: significant(value) for key, value in result.items()}


# Regulation band that the burst controller holds, a target and not a limit of
# the specification (architecture, Burst controller)
BAND_LOW = 1.14             # V
BAND_HIGH = 1.26            # V
LOOP_BUDGET = 0.100         # rise after the crossing plus droop before the restart, V
BURST_EDGES = 2             # CLKOUT rises from ABOVE's rise to STOP's, the controller's minimum burst
PARK_RISES = 1              # CLK rises after STOP rises, the clock generator's budget
RESTART_PERIODS = 1.5       # periods from STOP's fall to the first CLK rise, the clock's budget
RESERVOIR_STEP = 1e-12      # F


def loop_rise(fast, threshold, total_cap):
    """Rise of VOUT over the periods pumped after it crosses the threshold, V.

    Take the no-load output of eq. (1) at the fast cold corner as the open-circuit
    value and the pump's transfer capacitance 2 (C + Cp) / N of the same equation,
    which shares each period's charge with the output capacitance."""
    transfer = 2 * (fast.pump_cap + node_parasitic(fast)) / STAGES
    gap = output(fast, 1.0, VIN, load=0.0) - threshold
    pumped = BURST_EDGES + PARK_RISES
    return gap * (1 - (total_cap / (total_cap + transfer)) ** pumped)


def loop_droop(frequency, total_cap):
    """Droop of VOUT at 100 nA from the threshold until the ring pumps again, V.

    Count the restart latency and one more period, in which the first transfer
    starts."""
    return LOAD * (RESTART_PERIODS + 1) / frequency / total_cap


def droop_budget(threshold, frequency):
    """Fastest parked droop of VOUT that keeps the trough in the band, V/s.

    VOUT may fall from the threshold to the band's bottom over the restart
    latency and one more period, as loop_droop counts them."""
    if not BAND_LOW < threshold < BAND_HIGH or not frequency > 0:
        raise SizingError(f"threshold {threshold} V and clock {frequency} Hz give no droop budget")
    return (threshold - BAND_LOW) * frequency / (RESTART_PERIODS + 1)


def regulation(fast, slow_frequency):
    """Reservoir and threshold of the burst controller's loop (fourth review, F3).

    Return (reservoir, threshold, rise, droop) in F and V. Take the smallest
    reservoir in whole picofarads whose rise and droop together stay within the
    loop budget, and the threshold that leaves equal room to both band edges."""
    reservoir = RESERVOIR_STEP
    while reservoir < 200 * RESERVOIR_STEP:
        total = reservoir + LOAD_CAP
        droop = loop_droop(slow_frequency, total)
        threshold = bisect(lambda v: v + loop_rise(fast, v, total) - BAND_HIGH > BAND_LOW - (v - droop),
                           BAND_LOW, BAND_HIGH)
        if threshold is not None:
            rise = loop_rise(fast, threshold, total)
            if rise + droop <= LOOP_BUDGET and threshold < 1.20:
                return reservoir, threshold, rise, droop
        reservoir += RESERVOIR_STEP
    raise SizingError("no reservoir up to 200 pF keeps the loop's rise and droop within the budget")


HEADER = '''"""Pump sizes."""

# Generated by `make sizes` (python3 -m irolatch.sizing build/sizes.py) from
# irolatch/sizing.py. Do not edit. Copy build/sizes.py over this file when the
# sizes are meant to change; signoff's rebuilt check compares the two.
'''


def render(chosen, clock, design, window, predicted, loop):
    """Text of the sizes file."""
    nmos, pmos = chosen.nmos, chosen.pmos
    lines = [HEADER]
    lines += [
        f"CTS_NMOS_W = {nmos.w!r}     # NMOS charge-transfer switch, total width, um",
        f"CTS_NMOS_L = {nmos.l!r}    # its channel length and its auxiliary device's, um",
        f"CTS_NMOS_NG = {nmos.ng!r}       # its fingers",
        f"CTS_PMOS_W = {pmos.w!r}     # PMOS charge-transfer switch, total width, um",
        f"CTS_PMOS_L = {pmos.l!r}",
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
        f"CLOCK_PARK_RISES = {PARK_RISES!r}       # CLK rises after STOP rises",
        f"CLOCK_RESTART_PERIODS = {RESTART_PERIODS!r}  # periods from STOP's fall to the first CLK rise",
        "",
        "# Burst controller's loop, outside the pump cell (fourth review, F3)",
        f"RESERVOIR_PF = {round(loop[0] * 1e12, 3)!r}      # reservoir capacitor at VOUT beside the 1 pF load, pF",
        f"THRESHOLD_V = {round(loop[1], 3)!r}     # comparator threshold on VOUT, V",
        f"PARKED_DROOP_MV_US = {significant(loop[4] * 1e-3, 3)!r}    # fastest parked droop that keeps the trough in the band",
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
    chosen, tried, verdict = choose(clock, rows, folder)
    predicted = predictions(chosen, clock, folder)
    fast_cold = measure("ff_0", {"chosen": (chosen.nmos, chosen.pmos)}, os.path.join(folder, "regulation"))["chosen"]
    slow = clock.frequency["ss_0"] / FREQUENCY_MARGIN
    loop = regulation(fast_cold, slow)
    loop = loop + (droop_budget(loop[1], slow),)
    report = {"verdict": verdict, "tried": tried, "chosen": chosen, "predicted": predicted,
              "window": (chosen.low, chosen.high), "spread": clock.spread, "clock": clock, "loop": loop}
    return render(chosen, clock, design, (chosen.low, chosen.high), predicted, loop), report


def print_report(report):
    chosen = report["chosen"]
    say(f"chosen: {describe(chosen)}, in {chosen.nmos.ng} and {chosen.pmos.ng} fingers, auxiliary "
        f"{chosen.nmos.aux_w:g} and {chosen.pmos.aux_w:g} um")
    low, high = report["window"]
    say(f"window: {low / 1e6:.3g} MHz (100 nA row at ss 0 C, bound by {chosen.low_binds}) to "
        f"{high / 1e6:.3g} MHz (power row at ff 75 C), ratio {high / low:.3g}")
    say(f"ring spread from ss 0 C to ff 75 C: {report['spread']:.3g}, needed with margin "
        f"{report['spread'] * FREQUENCY_MARGIN ** 2:.3g}: {report['verdict']}")
    above, below = margins(report["window"], report["clock"].frequency)
    say(f"ring at ss 0 C {above:.3g} times the low end, at ff 75 C {below:.3g} times below the high end")
    for key, value in report["predicted"].items():
        say(f"predicted {key} = {value:g}")
    reservoir, threshold, rise, droop, budget = report["loop"]
    say(f"loop: reservoir {reservoir * 1e12:.3g} pF, threshold {threshold:.3f} V, rise {rise * 1e3:.1f} mV at ff 0 C"
        f" and droop {droop * 1e3:.1f} mV at ss 0 C and 100 nA")
    say(f"loop: parked droop of at most {budget * 1e-3:.3g} mV/us keeps the trough in the band at ss 0 C")


def main(argv=None):
    parser = argparse.ArgumentParser(description="Size the pump and write the sizes file.")
    parser.add_argument("out", help="sizes file to write, such as build/sizes.py")
    parser.add_argument("--work", default=os.path.join("build", "sizing"), help="run folder")
    args = parser.parse_args(argv)
    try:
        text, report = run(args.work, CLOCK, {"tub_ring": TUB_RING, "clock_sizes": clock_sizes()})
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



STAGE_PERIODS = 20          # periods of the single-stage run; the figures come from the last


def stage_deck(corner_name, nmos, pmos, frequency):
    """A single latched stage with ideal cross clocks, junctions attached, its output held at 2 VIN.

    P rides on CLK, which is high in the first half of each period. At the CLK fall
    N2 (gate P) turns off while Q rises, and at the CLK rise P2 (gate P) turns off
    while Q falls. The deck prints each floating body and its terminals just before
    and a tenth of a period after those edges, and the body against Q at the end of
    its on phase."""
    period = 1 / frequency
    edge = period / 100
    tub_model = ("isolbox",) + tub_junction(nmos)[1:]
    well_model = well_junction(pmos)
    cap = [f"XC{branch}{unit} {branch.lower()} {clock} cap_cmim w={CAP_UNIT_W:g}u l={CAP_UNIT_L:g}u"
           for branch, clock in (("P", "clk"), ("Q", "clkb")) for unit in range(CAP_UNITS)]
    last = (STAGE_PERIODS - 1) * period
    fall, rise = last + period / 2, last + period
    probes = {"before_fall": fall - 2 * edge, "after_fall": fall + period / 10,
              "before_rise": rise - 2 * edge, "after_rise": rise + period / 10}
    lines = [f"single latched stage at {corner_name}", corners.corner(corner_name).header().rstrip(),
             tub.netlist(nmos, "tub").rstrip(), cts_pair.netlist((nmos, pmos), "cts_pair", "tub").rstrip(),
             f"Vin in 0 {VIN}", f"Vout out 0 {2 * VIN}",
             f"Vclk clk 0 pulse(0 {VIN} 0 {edge:.6g} {edge:.6g} {period / 2 - edge:.6g} {period:.6g})",
             f"Vclkb clkb 0 pulse({VIN} 0 0 {edge:.6g} {edge:.6g} {period / 2 - edge:.6g} {period:.6g})",
             "Xs in out p q out 0 cts_pair", *cap]
    for index, (model, area, perimeter, outer_area, outer_perimeter) in enumerate((tub_model, tub_model)):
        lines.append(f"Xtub{index + 1} xs.bn{index + 1} out 0 isolbox aw={area:.6g}p pw={perimeter:.6g}u "
                     f"ab={outer_area:.6g}p pb={outer_perimeter:.6g}u")
    for index in (1, 2):
        lines.append(f"Xwell{index} xs.wp{index} 0 ddnwpsub ab={well_model[1]:.6g}p pb={well_model[2]:.6g}u")
    lines += [".control", "set num_threads=1",
              f"tran {period / 200:.6g} {rise + period / 5:.6g} 0 {period / 200:.6g} uic"]
    for name, time in probes.items():
        for node in ("xs.bn2", "xs.wp2", "q", "p"):
            label = node.replace("xs.", "")
            lines += [f"meas tran {label}_{name} find v({node}) at={time:.9g}"]
    lines += [f"meas tran bn2_end find v(xs.bn2) at={fall - 2 * edge:.9g}",
              f"meas tran q_end find v(q) at={fall - 2 * edge:.9g}"]
    # Probe P and CLK just either side of the fall, before the switches move charge
    for label, time in (("edge_before", fall - 1.5 * edge), ("edge_after", fall + 1.5 * edge)):
        lines += [f"meas tran p_{label} find v(p) at={time:.9g}", f"meas tran clk_{label} find v(clk) at={time:.9g}"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def stage_check(corner, nmos, pmos, frequency, folder):
    """Bulk steps of the single-stage run against eq. (3)'s charge division, V.

    corner is a measured Corner whose device figures are at these switches."""
    output = op.spice.run(stage_deck(corner.name, nmos, pmos, frequency), folder)
    names = [f"{node}_{probe}" for node in ("bn2", "wp2", "q", "p")
             for probe in ("before_fall", "after_fall", "before_rise", "after_rise")]
    edges = [f"{node}_edge_{side}" for node in ("p", "clk") for side in ("before", "after")]
    found = op.spice.values(output, names + edges + ["bn2_end", "q_end"])

    def step(node, edge):
        return found[f"{node}_after_{edge}"] - found[f"{node}_before_{edge}"]

    result = {}
    for kind, body, edge in (("n", "bn2", "fall"), ("p", "wp2", "rise")):
        parts = alpha(corner, kind)
        result[f"{kind}_simulated"] = step(body, edge)
        result[f"{kind}_predicted"] = bulk_step(parts, step("q", edge), step("p", edge))
        result[f"{kind}_q_step"] = step("q", edge)
    result["n_on_error"] = found["bn2_end"] - found["q_end"]
    result["p_edge_step"] = found["p_edge_after"] - found["p_edge_before"]
    result["clock_edge_step"] = found["clk_edge_after"] - found["clk_edge_before"]
    return result



# Clock path, measured by `python3 -m irolatch.clock_study path --jobs 3 --out
# build/clock_budget/extracted_sizes` with the path driving the three-stage
# pump at these switch sizes (doc/clock_study.rst).
# The path's switched capacitance is its VIN charge per period, less what the
# pump takes, over VIN, so it holds the path's leakage as well.
CLOCK = Clock(frequency={"ss_0": 1.677e6, "tt_27": 6.772e6, "ff_75": 16.734e6},
              switched={"ss_0": 0.5117e-12, "tt_27": 0.6555e-12, "ff_75": 0.9043e-12},
              static={"ss_0": 0.0, "tt_27": 0.0, "ff_75": 0.0})

# Tub rings on VOUT. With rings on each stage's output the start-up run from zero
# forward-biased a stage-1 tub by 269 mV at ss 0 C, against 12.5 mV on VOUT, and
# the 1 uA overload by 731 mV against 377 mV (`python3 -m irolatch.ideal_pump
# study c`, at these switches and the ring's clock).
TUB_RING = "VOUT"


def clock_sizes():
    """The clock path's sizes that the clock-path study chose, as (name, value, note)."""
    ring, drive = clock_study.CHOSEN_RING, clock_study.CHOSEN_DRIVE
    return [
        ("RING_NMOS_W", ring.nmos_w, "each of the two series NMOS of a ring stage, um"),
        ("RING_PMOS_W", ring.pmos_w, "each of the two series PMOS, um"),
        ("RING_LENGTH", ring.length, "channel length of the ring, um"),
        ("RING_BODY", clock_study.CHOSEN_BODY, "body option of the ring: \"tied\", \"dynamic\" or \"static\""),
        ("STOP_NMOS_W", ring.stop_nmos_w, "STOP NMOS of the ring's NOR stage, um"),
        ("STOP_PMOS_W", ring.stop_pmos_w, "STOP PMOS, four ring PMOS wide against skew, um"),
        ("LOGIC_LENGTH", drive.logic_length, "channel length of every VIN-level stage behind the ring, um"),
        ("INPUT_NMOS_W", drive.input_nmos_w, "bootstrap driver's input pair, first stage NMOS, um"),
        ("INPUT_PMOS_W", drive.input_pmos_w, "its PMOS, which sets the CLK duty, um"),
        ("INPUT_TAPER", drive.input_taper, "second input stage over the first"),
        ("BOOT_CAP_W", drive.driver_cap, "bootstrap driver's CB1 and CB2, cap_cmim width, um"),
        ("BOOT_CAP_L", drive.driver_cap, "their length, um"),
        ("BOOT_NMOS_W", drive.driver_device_w, "NB1 to NB3, um"),
        ("BOOT_PMOS_W", drive.driver_device_w, "PB1 to PB3, um"),
        ("BOOT_LENGTH", drive.driver_length, "channel length of the six bootstrap devices, um"),
        ("PHASE_FIRST_NMOS_W", drive.phase_first_nmos_w, "phase generator, NA1 and NB1 on the boosted gates, um"),
        ("PHASE_FIRST_PMOS_W", drive.phase_first_pmos_w, "PA1 and PB1, um"),
        ("PHASE_SECOND_NMOS_W", drive.phase_second_nmos_w, "NA2, the inverter of path A, um"),
        ("PHASE_SECOND_PMOS_W", drive.phase_second_pmos_w, "PA2, um"),
        ("PHASE_PASS_NMOS_W", drive.phase_pass_nmos_w, "NB2, the transmission gate of path B, um"),
        ("PHASE_PASS_PMOS_W", drive.phase_pass_pmos_w, "PB2, um"),
        ("CELL_INB_NMOS_W", drive.gate_nmos_w, "inverter that gives the last bootstrap cell's INB, um"),
        ("CELL_INB_PMOS_W", drive.gate_pmos_w, "its PMOS, um"),
        ("CELL_IN_NMOS_W", drive.cell_nmos_w, "inverter that gives the last bootstrap cell's IN, um"),
        ("CELL_IN_PMOS_W", drive.cell_pmos_w, "its PMOS, um"),
        ("FINAL_CAP_W", drive.final_cap, "last-stage bootstrap cell's CB1 and CB2, cap_cmim width, um"),
        ("FINAL_CAP_L", drive.final_cap, "their length, um"),
        ("FINAL_BOOT_W", drive.final_device_w, "its NB and PB devices, um"),
        ("FINAL_BOOT_LENGTH", drive.final_length, "their channel length, um"),
        ("FINAL_NMOS_W", drive.final_nmos_w, "final driver NMOS, body on its source, um"),
        ("FINAL_PMOS_W", drive.final_pmos_w, "final driver PMOS, body on its source, um"),
    ]

if __name__ == "__main__":
    sys.exit(main())

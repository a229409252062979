"""Pump parts, switches and clock limits that the study decks share."""

import bisect
import math
from dataclasses import dataclass

from irolatch import corners, junctions, sizes
from irolatch.primitives import cap_array, cts_pair, tub
from irolatch.primitives import switch as sw

# Pump and its benches
VIN = corners.VIN
STAGES = 3
LOAD = 100e-9               # A, the load row's sink
LOAD_CAP = 1e-12            # F, every bench's load capacitor at VOUT
START_NAMES = ("twothirds", "zero")
RINGS = ("VOUT", "OUT")     # nets that the tub rings may take

# Worst clock that the clock generator will be allowed (third review, R1)
SWING_MIN = 0.95            # lowest clock swing at the pumping capacitors, fraction of VIN
DUTY_MIN = 0.45             # CLK high fraction, lowest
DUTY_MAX = 0.55             # CLK high fraction, highest

# Map bottom plates to clocks by stage
CLOCKS = {1: ("clk", "clkb"), 2: ("clkb", "clk"), 3: ("clk", "clkb")}


# Check the bench settings

def number(name, value, low=None, high=None, low_open=False):
    """A finite number inside its range, or a clear error."""
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise ValueError(f"{name} must be a finite number, got {value!r}")
    if low is not None and (value < low or (low_open and value == low)):
        raise ValueError(f"{name} = {value!r} is below its range ({'above' if low_open else 'from'} {low:g})")
    if high is not None and value > high:
        raise ValueError(f"{name} = {value!r} is above its range (up to {high:g})")
    return float(value)


def check_start(start, vin=VIN):
    """A start of START_NAMES or an output voltage up to 1.5 times the ideal output, or a clear error."""
    if isinstance(start, str):
        if start not in START_NAMES:
            raise ValueError(f"start must be one of {START_NAMES} or a voltage, got {start!r}")
    else:
        number("start", start, 0, (STAGES + 1) * vin * 1.5)


# Make the switches and the capacitor

@dataclass(frozen=True)
class ModelSwitch:
    """A switch for the models and benches alone, never drawn, so it may lie outside the generators' range."""

    kind: str
    w: float
    l: float
    ng: int
    aux_w: float
    aux_l: float

    @property
    def model(self):
        return sw.Switch.model.fget(self)

    @property
    def finger(self):
        return self.w / self.ng


def cut(part, fraction):
    """A switch with only its CTS width scaled, fingers and auxiliary device kept."""
    return ModelSwitch(part.kind, round(part.w * fraction, 6), part.l, part.ng, part.aux_w, part.aux_l)


def pump_switches():
    """The NMOS and PMOS switches at the pump's sizes."""
    return cts_pair.default_switches()


def pump_cap():
    """The pumping capacitor at the pump's sizes, as (unit_w, unit_l, units)."""
    return (sizes.PUMP_CAP_UNIT_W, sizes.PUMP_CAP_UNIT_L, sizes.PUMP_CAP_UNITS)


# Wire the stages

def stage_output(stage):
    return "vout" if stage == STAGES else f"out{stage}"


def stage_input(stage):
    return "vin" if stage == 1 else f"out{stage - 1}"


def ring_nets(ring):
    """Tub ring net of each stage."""
    if ring == "VOUT":
        return {stage: "vout" for stage in range(1, STAGES + 1)}
    return {stage: stage_output(stage) for stage in range(1, STAGES + 1)}


# Measure tubs and n-wells

def box_figures(box):
    """Width, height, area and perimeter of a box, um."""
    width = round(box[2] - box[0], 6)
    height = round(box[3] - box[1], 6)
    return width, height, round(width * height, 9), round(2 * (width + height), 6)


def tub_figures(nmos):
    """Outer size, outer area and perimeter, p-well area and perimeter of the tub around one NMOS."""
    geometry = tub.Geometry(nmos)
    width, height, outer_area, outer_perimeter = box_figures(geometry.well)
    _, _, inner_area, inner_perimeter = box_figures(geometry.inner)
    return {"l": width, "w": height, "ab": outer_area, "pb": outer_perimeter, "aw": inner_area, "pw": inner_perimeter}


def well_figures(pmos):
    """Size, area and perimeter of the n-well around one PMOS."""
    width, height, well_area, well_perimeter = box_figures(cts_pair.WellGeometry(pmos).well)
    return {"l": width, "w": height, "ab": well_area, "pb": well_perimeter}


def junction_parameters(figures):
    """Instance parameters of one junction, in the form that irolatch.junctions writes."""
    text = f"l={junctions.length(figures['l'])}u w={junctions.length(figures['w'])}u"
    if "aw" in figures:
        text += f" aw={junctions.area(figures['aw'])}p pw={junctions.length(figures['pw'])}u"
    return text + f" ab={junctions.area(figures['ab'])}p pb={junctions.length(figures['pb'])}u"


def junction_lines(switches, ring):
    """Junction instances of every tub and n-well of the three stages."""
    nmos, pmos = switches
    tub_text = junction_parameters(tub_figures(nmos))
    well_text = junction_parameters(well_figures(pmos))
    rings = ring_nets(ring)
    lines = [f"* Junctions at drawn sizes, tub rings on {ring}, from the generators' geometry classes"]
    for stage in range(1, STAGES + 1):
        for key, (kind, _, _, _, bulk) in cts_pair.SWITCHES.items():
            node = f"xstage{stage}.{bulk.lower()}"
            if kind == "n":
                lines.append(f"Xjunction{stage}_{key.lower()} {node} {rings[stage]} 0 isolbox {tub_text}")
            else:
                lines.append(f"Xjunction{stage}_{key.lower()} {node} 0 ddnwpsub {well_text}")
    return lines


# Place the pump

def pump_cells(switches, capacitor):
    """Subcircuits of the tub, the stage and the pumping capacitors, by name."""
    nmos, pmos = switches
    return {
        "tub": tub.netlist(nmos, "tub"),
        "cts_pair": cts_pair.netlist((nmos, pmos), "cts_pair", "tub"),
        "pump_caps": cap_array.netlist(capacitor, "pump_caps"),
    }


def stage_lines(ring):
    """The three stages, ports IN OUT P Q VOUT VSS, and their pumping capacitors on clk and clkb."""
    rings = ring_nets(ring)
    lines = [f"xstage{stage} {stage_input(stage)} {stage_output(stage)} p{stage} q{stage} {rings[stage]} 0 cts_pair"
             for stage in range(1, STAGES + 1)]
    clocks = [node for stage in range(1, STAGES + 1) for node in (f"p{stage}", CLOCKS[stage][0], f"q{stage}", CLOCKS[stage][1])]
    lines.append(f"xcaps {' '.join(clocks)} pump_caps")
    return lines


def start_levels(start, vin=VIN):
    """Initial node voltages of the stages, or an empty dict when every node starts from the operating point.

    start is a name of START_NAMES or the output's start voltage, V."""
    check_start(start, vin)
    if start == "zero":
        return {}
    scale = 2.0 / 3.0 if start == "twothirds" else start / ((STAGES + 1) * vin)
    levels = {}
    for stage in range(1, STAGES + 1):
        low, high = stage * vin, (stage + 1) * vin
        levels[stage_output(stage)] = scale * high
        # Start CLK low, so the node on CLK is at the stage's input level
        p_clock, q_clock = CLOCKS[stage]
        levels[f"p{stage}"] = scale * (low if p_clock == "clk" else high)
        levels[f"q{stage}"] = scale * (low if q_clock == "clk" else high)
    # Start each body at the terminal that its auxiliary device ties it to,
    # because the operating point leaves a floating body at several volts
    for stage in range(1, STAGES + 1):
        level_in = scale * stage * vin
        levels[f"xstage{stage}.bn1"] = min(level_in, levels[f"p{stage}"])
        levels[f"xstage{stage}.bn2"] = min(level_in, levels[f"q{stage}"])
        levels[f"xstage{stage}.wp1"] = max(levels[stage_output(stage)], levels[f"p{stage}"])
        levels[f"xstage{stage}.wp2"] = max(levels[stage_output(stage)], levels[f"q{stage}"])
    return levels


# Read the waves

def value_at(time, values, moment):
    """A sampled wave at one moment inside its span, by linear interpolation."""
    index = bisect.bisect_left(time, moment)
    if index == 0:
        return values[0]
    if index >= len(time):
        return values[-1]
    t0, t1 = time[index - 1], time[index]
    return values[index - 1] + (values[index] - values[index - 1]) * (moment - t0) / (t1 - t0)

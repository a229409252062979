"""Clock-path study at schematic level."""

import argparse
import json
import math
import os
import sys
import time
from concurrent.futures import ProcessPoolExecutor
from dataclasses import asdict, dataclass

from irolatch import corners, junctions, kit, spice, study_decks
from irolatch.primitives import bootstrap, cap_array
from irolatch.primitives import stacked_inverter as si
from irolatch.study_decks import DUTY_MAX, DUTY_MIN, LOAD, SWING_MIN, VIN, value_at

CORNERS = corners.SIZING            # ss_0, tt_27, ff_75
BODIES = si.BODIES                  # tied, dynamic, static
OUT = os.path.join("build", "clock_study")
PATH_OUT = os.path.join("build", "clock_path")

# Measure between these rising crossings of VIN / 2, counted from 1
FIRST_CROSSING = 3
LAST_CROSSING = 8

# Run each transient for this many periods of its expected frequency, and
# expect at most this factor between the expected and the real frequency
BOUND_PERIODS = 10
RING_SLACK = 2.5        # the hand estimate of a ring run

# Keep the ring this far inside the window at its ends
WINDOW_MARGIN = 1.25

# Targets of the clock path into the pump, at every corner. The swing and
# duty are the sizing's worst clock, SWING_MIN and DUTY_MIN to DUTY_MAX.
LEVEL_LIMIT = 0.020     # V, each level's distance from its rail
DUTY_RANGE = (DUTY_MIN, DUTY_MAX)
EDGE_MAX = 0.05         # largest 10-90% edge and CLK to CLKB skew as a fraction of the period
POWER_MAX = {"tt_27": 3.5e-6, "ff_75": 10e-6}   # W, against the specification's 5 uW and 15 uW
TOTAL_SWITCHED_MAX = {"ff_75": 1.2e-12}         # F, Pin / (VIN^2 f), the plan's budget (design review B4)
VOUT_MIN = 1.30         # V, no load
LOAD_VOUT_MIN = 1.00    # V, 100 nA at ss_0
LOAD_START = 0.9        # V
DRIFT_LIMIT = 1e-3      # V over DRIFT_PERIODS periods, the steady bench's rule

# Measure over the last periods of CLK
WINDOW_PERIODS = 5
DRIFT_PERIODS = 10


CLKOUT_LOAD = 5.0       # fF, the burst controller's input

# Rate the hand estimate's node delay as k C VIN / I_on. The node moves by
# VIN / 2 in C VIN / (2 I_on) at the full on current, and its driver reaches
# that current only at the end of the input's own edge, which doubles the time.
HAND_K = 1.0

# Size the well of an undrawn single device as the stacked inverter's row does
WELL_MARGIN = 0.40      # um beyond the Activ
TAP_ROW = 0.90          # um of tap and tap gap in the row


class MeasurementError(ValueError):
    """A waveform that the study cannot measure, or a run that gave none."""


# ---------------------------------------------------------------- sizes

@dataclass(frozen=True)
class Ring:
    """Sizes of the ring and its STOP NOR, um and fF."""

    nmos_w: float = 0.3
    pmos_w: float = 0.6
    length: float = 0.13
    node_cap: float = 0.0       # extra capacitance on each ring node, fF
    stop_nmos_w: float = 0.3
    stop_pmos_w: float = 2.4    # four times the ring PMOS, see third review R3

    def stage(self, body):
        return si.StackedInverter(self.nmos_w, self.pmos_w, self.length, body)

    def label(self):
        return (f"n{self.nmos_w:g}/p{self.pmos_w:g}/l{self.length:g}"
                f" c{self.node_cap:g} stop{self.stop_pmos_w:g}")


@dataclass(frozen=True)
class Drive:
    """Sizes of the clock path behind the ring, um."""

    logic_length: float = 0.5       # every VIN-level stage behind the ring
    input_nmos_w: float = 0.6       # bootstrap driver's input pair, first stage
    input_pmos_w: float = 2.6
    input_taper: float = 3.0        # second stage over the first
    driver_cap: float = 4.0         # driver bootstrap, CB1 and CB2 side
    driver_device_w: float = 0.5    # driver bootstrap, NB and PB widths
    driver_length: float = 0.5      # driver bootstrap, device length
    phase_first_nmos_w: float = 1.0     # phase generator, NA1 and NB1 on the boosted gates
    phase_first_pmos_w: float = 2.0     # PA1 and PB1
    phase_second_nmos_w: float = 1.0    # NA2, the inverter of path A
    phase_second_pmos_w: float = 2.0    # PA2
    phase_pass_nmos_w: float = 1.0      # NB2, the transmission gate of path B
    phase_pass_pmos_w: float = 2.0      # PB2
    buffer_nmos_w: float = 1.0      # tapered buffer, first stage
    buffer_pmos_w: float = 2.0
    buffer_taper: float = 2.0       # each stage over the one before
    buffer_stages: int = 0          # VIN stages before the last stage, even
    delay_stages: int = 1           # inverters of the late copy, from the other phase, odd
    gate_nmos_w: float = 0.6        # inverter that gives the cell's INB, NAND, NOR and delay
    gate_pmos_w: float = 2.4
    cell_nmos_w: float = 1.0        # inverters that drive the cells' IN
    cell_pmos_w: float = 4.0
    split_cells: bool = False       # one bootstrap cell per final device, with the overlap gates
    final_cap: float = 6.0          # last-stage bootstrap cells, CB1 and CB2 side
    final_device_w: float = 0.5     # last-stage bootstrap cells, NB and PB widths
    final_length: float = 0.5       # last-stage bootstrap cells, device length
    final_nmos_w: float = 2.0       # final driver NMOS
    final_pmos_w: float = 4.0       # final driver PMOS

    def __post_init__(self):
        for name, parity in (("buffer_stages", 0), ("delay_stages", 1)):
            count = getattr(self, name)
            if isinstance(count, bool) or not isinstance(count, int) or count < 0 or count % 2 != parity:
                kind = "an even" if parity == 0 else "an odd"
                raise ValueError(f"{name} must be {kind} whole number, got {count!r}")

    def buffer(self, index, body):
        """Stage index of a tapered buffer as a stacked inverter and its number of copies."""
        scale = self.buffer_taper ** index
        return copies(self.buffer_nmos_w * scale, self.buffer_pmos_w * scale, self.logic_length, body)

    def input_stage(self, index, body):
        scale = self.input_taper ** index
        return copies(self.input_nmos_w * scale, self.input_pmos_w * scale, self.logic_length, body)

    def gate_stage(self, body):
        return copies(self.gate_nmos_w, self.gate_pmos_w, self.logic_length, body)

    def cell_stage(self, body):
        return copies(self.cell_nmos_w, self.cell_pmos_w, self.logic_length, body)

    def phase_widths(self):
        """Width of each phase generator device by name, um."""
        return {"NA1": self.phase_first_nmos_w, "PA1": self.phase_first_pmos_w,
                "NA2": self.phase_second_nmos_w, "PA2": self.phase_second_pmos_w,
                "NB1": self.phase_first_nmos_w, "PB1": self.phase_first_pmos_w,
                "NB2": self.phase_pass_nmos_w, "PB2": self.phase_pass_pmos_w}

    def driver_bootstrap(self):
        w = self.driver_device_w
        return bootstrap.Bootstrap(self.driver_cap, self.driver_cap, w, w, self.driver_length)

    def final_bootstrap(self):
        w = self.final_device_w
        return bootstrap.Bootstrap(self.final_cap, self.final_cap, w, w, self.final_length)

    def label(self):
        split = f" split delay{self.delay_stages}" if self.split_cells else ""
        return (f"boot{self.driver_cap:g}/{self.driver_device_w:g} taper{self.buffer_taper:g}x{self.buffer_stages}{split}"
                f" final{self.final_cap:g}/{self.final_device_w:g}/l{self.final_length:g}"
                f" drive{self.final_nmos_w:g}/{self.final_pmos_w:g}")


def grid(value):
    """A width on the 5 nm grid."""
    return round(round(value / kit.GRID) * kit.GRID, 3)


def copies(nmos_w, pmos_w, length, body):
    """A stacked inverter of the given total widths as copies of the widest drawable cell."""
    count = max(1, math.ceil(max(nmos_w, pmos_w) / si.MAX_WIDTH - 1e-9))
    params = si.StackedInverter(grid(max(nmos_w / count, si.MIN_WIDTH)), grid(max(pmos_w / count, si.MIN_WIDTH)),
                                length, body)
    return params, count


# ---------------------------------------------------------------- junctions

def box_size(box):
    """Width, height, area and perimeter of a box (x1, y1, x2, y2), um."""
    width, height = box[2] - box[0], box[3] - box[1]
    return width, height, width * height, 2 * (width + height)


def isolbox_line(name, nodes, outer, inner):
    """An isolbox instance for a tub of outer box outer and p-well inner."""
    w, h, area, perimeter = box_size(outer)
    _, _, inner_area, inner_perimeter = box_size(inner)
    return (f"X{name} {nodes['isosub']} {nodes['NWell']} {nodes['bn']} isolbox l={w:.3f}u w={h:.3f}u"
            f" aw={inner_area:.4f}p pw={inner_perimeter:.3f}u ab={area:.4f}p pb={perimeter:.3f}u")


def nwell_line(name, nodes, box):
    """A ddnwpsub instance for a plain n-well, as irolatch/junctions.py writes it."""
    w, h, area, perimeter = box_size(box)
    return f"X{name} {nodes['NWell']} {nodes['bn']} ddnwpsub l={w:.3f}u w={h:.3f}u ab={area:.4f}p pb={perimeter:.3f}u"


def inverter_junctions(params, instance, ports):
    """Junction lines of one stacked inverter instance at its drawn tub and well."""
    geometry = si.Geometry(params)
    bound = junctions.bind(si.claims(params), instance, ports)
    lines = []
    for claim in bound:
        if claim.kind == "isolbox":
            lines.append(isolbox_line(f"j_{instance}_tub", claim.nodes, geometry.well, geometry.inner))
        else:
            lines.append(nwell_line(f"j_{instance}_well", claim.nodes, geometry.pmos_well))
    return lines


def bootstrap_junctions(params, instance, ports):
    """Junction lines of one bootstrap instance at its drawn tub and n-wells."""
    plan = bootstrap.Plan(params)
    bound = junctions.bind(bootstrap.claims(params), instance, ports)
    tub, well_t1, well_vin = bound
    return [
        isolbox_line(f"j_{instance}_tub", tub.nodes, plan.ring, plan.inner),
        nwell_line(f"j_{instance}_t1", well_t1.nodes, plan.well_t1),
        nwell_line(f"j_{instance}_vin", well_vin.nodes, plan.well_vin),
    ]


def single_well(pmos_w, length):
    """Estimated n-well box of one undrawn PMOS with its tap."""
    return (0.0, 0.0, 2 * WELL_MARGIN + TAP_ROW + length + 0.68, 2 * WELL_MARGIN + pmos_w)


# ---------------------------------------------------------------- netlists

def device(name, drain, gate, source, body, model, width, length):
    """One kit device, in fingers of at most 5 um."""
    fingers = max(1, math.ceil(width / si.MAX_WIDTH - 1e-9))
    return f"X{name} {drain} {gate} {source} {body} {model} w={width:g}u l={length:g}u ng={fingers}"


def stop_nor(ring, body, name="stop_nor"):
    """Stacked NOR of A and STOP, written for the study since it is not drawn yet.

    The A devices carry the ring's body option. The STOP devices take a static
    forward bias from the rails in the dynamic and static options (NMOS body on
    VIN, PMOS well on VSS) and none in the tied option, so no body is on STOP."""
    params = ring.stage(body)
    n, p = params.nmos_body, params.pmos_body
    stop_n, stop_p = ("VSS", "VIN") if body == "tied" else ("VIN", "VSS")
    ports = ("A", "STOP", "Y", "VIN", "VSS") + (("BN", "BP") if body == "static" else ())
    nmos, pmos, l = kit.NMOS_MODEL, kit.PMOS_MODEL, ring.length
    lines = [
        f".subckt {name} {' '.join(ports)}",
        device("N1", "Y", "A", "NSERIES", n, nmos, ring.nmos_w, l),
        device("N2", "NSERIES", "A", "VSS", n, nmos, ring.nmos_w, l),
        device("NS", "Y", "STOP", "VSS", stop_n, nmos, ring.stop_nmos_w, l),
        device("P1", "Y", "A", "PSERIES", p, pmos, ring.pmos_w, l),
        device("P2", "PSERIES", "A", "PSTOP", p, pmos, ring.pmos_w, l),
        device("PS", "PSTOP", "STOP", "VIN", stop_p, pmos, ring.stop_pmos_w, l),
        f".ends {name}",
    ]
    return "\n".join(lines) + "\n"


def stop_nor_junctions(ring, body, instance, ports):
    """Junction lines of the NOR: a stage's tub and well, and the STOP devices' own in the dynamic option.

    The static option keeps the STOP devices in the shared wells, and the tied
    option has the STOP NMOS on the substrate and its PMOS in the VIN well."""
    lines = inverter_junctions(ring.stage(body), instance, ports)
    if body == "dynamic":
        stop = si.StackedInverter(grid(max(ring.stop_nmos_w, si.MIN_WIDTH)),
                                  grid(min(ring.stop_pmos_w, si.MAX_WIDTH)), ring.length, "static")
        geometry = si.Geometry(stop)
        vin, vss = ports["VIN"], ports["VSS"]
        lines.append(isolbox_line(f"j_{instance}_stoptub", {"isosub": vin, "NWell": vin, "bn": vss},
                                  geometry.well, geometry.inner))
        lines.append(nwell_line(f"j_{instance}_stopwell", {"NWell": vss, "bn": vss}, geometry.pmos_well))
    return lines


def split_inverter(name, nmos_w, pmos_w):
    """Inverter whose NMOS gate GN and PMOS gate GP come from a bootstrap cell.

    Both gates swing beyond the rails, so both bodies sit on their sources (finding O5)."""
    l = kit.MOS_MIN_L
    lines = [
        f".subckt {name} GN GP Y VIN VSS",
        device("N", "Y", "GN", "VSS", "VSS", kit.NMOS_MODEL, nmos_w, l),
        device("P", "Y", "GP", "VIN", "VIN", kit.PMOS_MODEL, pmos_w, l),
        f".ends {name}",
    ]
    return "\n".join(lines) + "\n"


def pass_gate(name, nmos_w, pmos_w):
    """Transmission gate that is always on, matching one inverter's delay."""
    l = kit.MOS_MIN_L
    lines = [
        f".subckt {name} A Y VIN VSS",
        device("N", "A", "VIN", "Y", "VSS", kit.NMOS_MODEL, nmos_w, l),
        device("P", "A", "VSS", "Y", "VIN", kit.PMOS_MODEL, pmos_w, l),
        f".ends {name}",
    ]
    return "\n".join(lines) + "\n"


def phase_generator(drive, name="phase_generator"):
    """Eight transistors that turn the driver's boosted pair into CLK and CLKB with equal delay.

    Path A is a split-gate inverter and an inverter, path B a split-gate
    inverter and a transmission gate, so A follows IN and B follows INB."""
    w, short, l = drive.phase_widths(), kit.MOS_MIN_L, drive.logic_length
    nmos, pmos = kit.NMOS_MODEL, kit.PMOS_MODEL
    lines = [
        f".subckt {name} GN GP A B VIN VSS",
        device("NA1", "A1", "GN", "VSS", "VSS", nmos, w["NA1"], short),
        device("PA1", "A1", "GP", "VIN", "VIN", pmos, w["PA1"], short),
        device("NA2", "A", "A1", "VSS", "VSS", nmos, w["NA2"], l),
        device("PA2", "A", "A1", "VIN", "VIN", pmos, w["PA2"], l),
        device("NB1", "B1", "GN", "VSS", "VSS", nmos, w["NB1"], short),
        device("PB1", "B1", "GP", "VIN", "VIN", pmos, w["PB1"], short),
        device("NB2", "B1", "VIN", "B", "VSS", nmos, w["NB2"], l),
        device("PB2", "B1", "VSS", "B", "VIN", pmos, w["PB2"], l),
        f".ends {name}",
    ]
    return "\n".join(lines) + "\n"


class Deck:
    """Lines of one deck, its subcircuits and its junctions."""

    def __init__(self, title, corner):
        self.title = title
        self.corner = corners.corner(corner)
        self.subcircuits = {}
        self.lines = []
        self.junctions = []
        self.initial = {}
        self.attach = True

    def subcircuit(self, name, text):
        self.subcircuits.setdefault(name, text)
        return name

    def inverter(self, instance, params, a, y, supply, body_nets, count=1):
        """Place one stacked inverter, or count copies in parallel, and attach their junctions."""
        if isinstance(params, tuple):
            params, count = params
        name = f"inv_{params.body}_{params.nmos_w:g}_{params.pmos_w:g}_{params.length:g}".replace(".", "p")
        self.subcircuit(name, si.netlist(params, name))
        ports = {"A": a, "Y": y, "VIN": supply, "VSS": "vss"}
        if params.body == "static":
            ports.update(BN=body_nets[0], BP=body_nets[1])
        for copy in range(count):
            label = instance if count == 1 else f"{instance}_{copy + 1}"
            self.lines.append(f"X{label} {' '.join(ports[port] for port in params.ports)} {name}")
            self.junctions += inverter_junctions(params, f"x{label}", ports)

    def bootstrap(self, instance, params, nets, supply):
        """Place one bootstrap cell and attach its junctions."""
        name = f"boot_{params.cap_w:g}_{params.nmos_w:g}_{params.length:g}".replace(".", "p")
        self.subcircuit(name, bootstrap.netlist(params, name))
        ports = dict(zip(("IN", "INB", "OUT", "OUTB"), nets), VIN=supply, VSS="vss")
        self.lines.append(f"X{instance} {' '.join(ports[port] for port in bootstrap.PORTS)} {name}")
        self.junctions += bootstrap_junctions(params, f"x{instance}", ports)

        # Start the capacitor tops at their precharge levels, since T2 has no DC path
        self.initial[f"x{instance}.t1"] = VIN
        self.initial[f"x{instance}.t2"] = 0.0

    def text(self, control):
        parts = [f"* {self.title}", "* Written by irolatch/clock_study.py", self.corner.header()]
        parts += [text for text in self.subcircuits.values()]
        parts += ["* Circuit"] + self.lines
        if self.attach:
            parts += ["* Tub and well junctions at drawn sizes"] + self.junctions
        else:
            parts += ["* No tub and well junctions"]
        if self.initial:
            parts.append(".ic " + " ".join(f"v({node})={value:g}" for node, value in self.initial.items()))
        parts += [".control", "set num_threads=1", "set rndseed=1"] + control + [".endc", ".end", ""]
        return "\n".join(parts)


def ring_nodes():
    return [f"r{index}" for index in range(1, 6)]


def build_ring(deck, ring, drive, body, phase_supply="vdrive"):
    """Place the ring, the CLKOUT buffer and the bootstrap driver with the phase generator.

    Return the nets that the tapered buffers take."""
    deck.lines += [
        f"Vvring vring 0 {VIN}", f"Vvclkout vclkout 0 {VIN}", f"Vvdrive vdrive 0 {VIN}",
        "Vvss vss 0 0", "Vstop stop 0 0",
    ]
    if phase_supply != "vdrive":
        deck.lines.append(f"V{phase_supply} {phase_supply} 0 {VIN}")
    nodes = ring_nodes()
    stage = ring.stage(body)
    body_nets = ("vring", "vss")

    # Place four stacked stages and the STOP NOR
    for index in range(4):
        deck.inverter(f"ring{index + 1}", stage, nodes[index - 1], nodes[index], "vring", body_nets)
    nor = deck.subcircuit("stop_nor", stop_nor(ring, body))
    ports = {"A": nodes[3], "STOP": "stop", "Y": nodes[4], "VIN": "vring", "VSS": "vss", "BN": "vring", "BP": "vss"}
    order = ("A", "STOP", "Y", "VIN", "VSS") + (("BN", "BP") if body == "static" else ())
    deck.lines.append(f"Xring5 {' '.join(ports[port] for port in order)} {nor}")
    deck.junctions += stop_nor_junctions(ring, body, "xring5", ports)
    if ring.node_cap > 0:
        deck.lines += [f"Cnode{index + 1} {node} vss {ring.node_cap:g}f" for index, node in enumerate(nodes)]

    # Hang CLKOUT buffer on r1
    small = si.StackedInverter(0.3, 0.6, ring.length, body)
    deck.inverter("clkout1", small, nodes[0], "clkoutb", "vclkout", ("vclkout", "vss"))
    deck.inverter("clkout2", small, "clkoutb", "clkout", "vclkout", ("vclkout", "vss"))
    deck.lines.append(f"Cclkout clkout vss {CLKOUT_LOAD:g}f")

    # Drive bootstrap driver from r3
    deck.inverter("input1", drive.input_stage(0, body), nodes[2], "drive_inb", "vdrive", ("vdrive", "vss"))
    deck.inverter("input2", drive.input_stage(1, body), "drive_inb", "drive_in", "vdrive", ("vdrive", "vss"))
    deck.bootstrap("driver", drive.driver_bootstrap(), ("drive_in", "drive_inb", "drive_out", "drive_outb"), "vdrive")

    # Place phase generator
    generator = deck.subcircuit("phase_generator", phase_generator(drive))
    deck.lines.append(f"Xphase drive_out drive_outb phase_a phase_b {phase_supply} vss {generator}")
    widths = drive.phase_widths()
    for index, name in enumerate(("PA1", "PA2", "PB1", "PB2")):
        well = single_well(widths[name], kit.MOS_MIN_L)
        deck.junctions.append(nwell_line(f"j_phase_well{index + 1}", {"NWell": phase_supply, "bn": "vss"}, well))
    deck.initial.update({node: VIN if index % 2 else 0.0 for index, node in enumerate(nodes[:4])})
    return "phase_a", "phase_b"


def logic_gate(name, kind, nmos_w, pmos_w, length):
    """Two-input NAND or NOR with bodies on the rails."""
    nmos, pmos = kit.NMOS_MODEL, kit.PMOS_MODEL
    # Double the series pair, so that each edge sees the inverter's drive
    if kind == "nand":
        body = [device("NA", "Y", "A", "NMID", "VSS", nmos, 2 * nmos_w, length),
                device("NB", "NMID", "B", "VSS", "VSS", nmos, 2 * nmos_w, length),
                device("PA", "Y", "A", "VIN", "VIN", pmos, pmos_w, length),
                device("PB", "Y", "B", "VIN", "VIN", pmos, pmos_w, length)]
    elif kind == "nor":
        body = [device("NA", "Y", "A", "VSS", "VSS", nmos, nmos_w, length),
                device("NB", "Y", "B", "VSS", "VSS", nmos, nmos_w, length),
                device("PA", "Y", "A", "PMID", "VIN", pmos, 2 * pmos_w, length),
                device("PB", "PMID", "B", "VIN", "VIN", pmos, 2 * pmos_w, length)]
    else:
        raise ValueError(f"unknown gate {kind!r}, expected nand or nor")
    return "\n".join([f".subckt {name} A B Y VIN VSS"] + body + [f".ends {name}"]) + "\n"


def final_device(name, kind, width):
    """One final driver device with its body on its source (finding O5)."""
    model, supply = (kit.NMOS_MODEL, "VSS") if kind == "n" else (kit.PMOS_MODEL, "VIN")
    lines = [f".subckt {name} D G VIN VSS", device("M", "D", "G", supply, supply, model, width, kit.MOS_MIN_L),
             f".ends {name}"]
    return "\n".join(lines) + "\n"


# Supplies of the path's parts, each read on its own
PATH_SUPPLIES = ("vring", "vclkout", "vdrive", "vphase", "vbuffer", "vcells", "vfinal")


def build_taper(deck, drive, body, side, phase):
    """Place one tapered buffer and return its output X, in phase with its input."""
    net = phase
    for index in range(drive.buffer_stages):
        following = f"buf_{side}{index + 1}"
        deck.inverter(f"buffer_{side}{index + 1}", drive.buffer(index, body), net, following, "vbuffer",
                      ("vbuffer", "vss"))
        net = following
    return net


def build_final(deck, drive, body, side, early, other, clock):
    """Place the overlap gates, the two bootstrap cells and the final pair of one phase.

    The late copy of X is the other phase's X through delay_stages inverters,
    so the gap is one small inverter delay. The NMOS cell takes the AND of X
    and its late copy and the PMOS cell their OR, so the NMOS turns on late
    and off early and the PMOS the other way. The final pair drives clock
    low while X is high."""
    supply, rails = "vbuffer", ("vbuffer", "vss")
    if drive.split_cells:
        build_overlap_gates(deck, drive, body, side, early, other)
    else:
        # Feed one cell, INB leading IN by one inverter
        deck.inverter(f"cellb_{side}", drive.gate_stage(body), early, f"cellb_{side}", supply, rails)
        deck.inverter(f"cell_{side}", drive.cell_stage(body), f"cellb_{side}", f"cell_in_{side}", supply, rails)
        nets = (f"cell_in_{side}", f"cellb_{side}", f"boost_n{side}", f"boostb_p{side}")
        deck.bootstrap(f"bootstrap_{side}", drive.final_bootstrap(), nets, "vcells")

    # Place final pair
    drain = f"drive_{clock}"
    nmos = deck.subcircuit("final_nmos", final_device("final_nmos", "n", drive.final_nmos_w))
    pmos = deck.subcircuit("final_pmos", final_device("final_pmos", "p", drive.final_pmos_w))
    deck.lines.append(f"Xdriver_n{side} {drain} boost_n{side} vfinal vss {nmos}")
    deck.lines.append(f"Xdriver_p{side} {drain} boostb_p{side} vfinal vss {pmos}")
    deck.junctions.append(nwell_line(f"j_driver_p{side}_well", {"NWell": "vfinal", "bn": "vss"},
                                     single_well(drive.final_pmos_w, kit.MOS_MIN_L)))
    deck.lines.append(f"Vsense_{clock} {drain} {clock} 0")


def build_overlap_gates(deck, drive, body, side, early, other):
    """Feed a bootstrap cell for each final device through a NAND and a NOR."""
    supply, rails = "vbuffer", ("vbuffer", "vss")

    # Delay copy of X from the other phase
    net = other
    for index in range(drive.delay_stages):
        following = f"delay_{side}{index + 1}"
        deck.inverter(f"delay_{side}{index + 1}", drive.gate_stage(body), net, following, supply, rails)
        net = following
    late = net

    # Gate overlap with NAND and NOR
    well = single_well(2 * drive.gate_pmos_w, drive.logic_length)
    for kind in ("nand", "nor"):
        name = deck.subcircuit(kind, logic_gate(kind, kind, drive.gate_nmos_w, drive.gate_pmos_w, drive.logic_length))
        deck.lines.append(f"X{kind}_{side} {early} {late} {kind}_{side} {supply} vss {name}")
        deck.junctions.append(nwell_line(f"j_{kind}_{side}_well", {"NWell": supply, "bn": "vss"}, well))

    # Boost each final gate
    for kind, gate in (("nand", "n"), ("nor", "p")):
        cell_in = f"cell_in_{gate}{side}"
        deck.inverter(f"cell_{gate}{side}", drive.cell_stage(body), f"{kind}_{side}", cell_in, supply, rails)
        nets = (cell_in, f"{kind}_{side}", f"boost_{gate}{side}", f"boostb_{gate}{side}")
        deck.bootstrap(f"bootstrap_{gate}{side}", drive.final_bootstrap(), nets, "vcells")



def pump_parts(deck, corner, load, start):
    """Place the three-stage pump of the ideal-clock bench on the nets clk and clkb, tub rings on VOUT."""
    # Check the settings as the bench does, before the deck takes any line
    corners.corner(corner)
    study_decks.number("load", load, 0, 1e-3)
    study_decks.check_start(start)
    switches = study_decks.pump_switches()
    capacitor = cap_array.CapArray(*study_decks.pump_cap())
    for name, text in study_decks.pump_cells(switches, capacitor).items():
        deck.subcircuit(name, text)
    deck.lines += [f"Vvin vin 0 {VIN}", f"Cload vout 0 {study_decks.LOAD_CAP:g}", f"Iload vout 0 {load:g}"]
    deck.lines += study_decks.stage_lines("VOUT")
    deck.junctions += study_decks.junction_lines(switches, "VOUT")[1:]
    deck.initial.update(study_decks.start_levels(start))


SUPPLIES = ("vring", "vclkout", "vdrive")


def ring_deck(ring, drive, body, corner, stop_time, attach=True):
    deck = Deck(f"Clock study ring, {body} body, {ring.label()}, {corner}", corner)
    deck.attach = attach
    build_ring(deck, ring, drive, body)
    vectors = ["v(r3)", "v(r1)", "v(clkout)"] + [f"i(v{name})" for name in SUPPLIES]
    return deck.text(transient(stop_time, vectors))


def path_deck(ring, drive, body, corner, load, start, stop_time, step, probes=()):
    """Deck of the clock path driving the pump, with every path part on its own supply."""
    deck = Deck(f"Clock path into the pump, {body} body, {ring.label()}, {drive.label()}, {corner},"
                f" load {load:g} A, start {start}", corner)
    phases = build_ring(deck, ring, drive, body, phase_supply="vphase")
    deck.lines += [f"Vvbuffer vbuffer 0 {VIN}", f"Vvcells vcells 0 {VIN}", f"Vvfinal vfinal 0 {VIN}"]
    # Drive CLK low while phase_a is high, so CLK starts low as the pump's start levels assume
    early = [build_taper(deck, drive, body, side, phase) for side, phase in zip("ab", phases)]
    build_final(deck, drive, body, "a", early[0], early[1], "clk")
    build_final(deck, drive, body, "b", early[1], early[0], "clkb")
    pump_parts(deck, corner, load, start)
    vectors = (["v(clk)", "v(clkb)", "v(vout)"] + [f"v({net})" for net in probes] + [f"i(v{name})" for name in PATH_SUPPLIES + ("vin",)]
               + ["i(vsense_clk)", "i(vsense_clkb)"])
    control = [f"tran {step:.4g} {stop_time:.4g} 0 {step:.4g}", "set wr_singlescale", "set wr_vecnames",
               "option numdgt=7", f"wrdata waves.txt {' '.join(vectors)}", "echo \"done = 1\""]
    return deck.text(control)


def transient(stop_time, vectors):
    """Control lines of a transient that writes its vectors to waves.txt."""
    step = stop_time / (BOUND_PERIODS * 400)
    return [
        f"tran {step:.4g} {stop_time:.4g} 0 {step:.4g}",
        "set wr_singlescale", "set wr_vecnames", "option numdgt=7",
        f"wrdata waves.txt {' '.join(vectors)}",
        "echo \"done = 1\"",
    ]


# ---------------------------------------------------------------- measurements

def read_waves(path):
    """Columns of an ngspice wrdata file with its vector names, as lists of floats."""
    if not os.path.isfile(path):
        raise MeasurementError(f"{path}: no waveform file")
    with open(path) as handle:
        lines = [line.split() for line in handle if line.strip()]
    if len(lines) < 3:
        raise MeasurementError(f"{path}: fewer than two points")
    names = lines[0]
    columns = {name: [] for name in names}
    if len(set(names)) != len(names):
        raise MeasurementError(f"{path}: repeated column names {names}")
    for number, words in enumerate(lines[1:], 2):
        if len(words) != len(names):
            raise MeasurementError(f"{path}:{number}: {len(words)} values for {len(names)} columns")
        try:
            values = [float(word) for word in words]
        except ValueError:
            raise MeasurementError(f"{path}:{number}: not a number in {words}") from None
        if any(value != value or abs(value) == float("inf") for value in values):
            raise MeasurementError(f"{path}:{number}: a value is not finite")
        for name, value in zip(names, values):
            columns[name].append(value)

    # Keep the later of two points at one time, since ngspice can write a breakpoint twice
    times = columns[names[0]]
    keep = [index for index in range(len(times)) if index + 1 == len(times) or times[index + 1] != times[index]]
    if len(keep) < len(times):
        columns = {name: [values[index] for index in keep] for name, values in columns.items()}
    check_time(columns[names[0]], path)
    return columns


def check_time(times, where="waveform"):
    if len(times) < 2:
        raise MeasurementError(f"{where}: fewer than two points")
    for before, after in zip(times, times[1:]):
        if not after > before:
            raise MeasurementError(f"{where}: time does not rise at {after:.6g} s")


def check_pair(times, values):
    if len(times) != len(values):
        raise MeasurementError(f"{len(times)} times for {len(values)} values")
    check_time(times)


def crossings(times, values, level, rising=True):
    """Times at which the waveform crosses level, interpolated, rising or falling."""
    check_pair(times, values)
    found = []
    for index in range(1, len(values)):
        before, after = values[index - 1], values[index]
        if (before < level <= after) if rising else (before > level >= after):
            fraction = (level - before) / (after - before)
            found.append(times[index - 1] + fraction * (times[index] - times[index - 1]))
    return found


def periods(times, values, level=VIN / 2, first=FIRST_CROSSING, last=LAST_CROSSING):
    """Start and end of the measured periods, the first and last counted rising crossings."""
    rises = crossings(times, values, level)
    if len(rises) < last:
        raise MeasurementError(f"{len(rises)} rising crossings of {level:g} V within the bound, {last} needed")
    return rises[first - 1], rises[last - 1], last - first


def frequency(times, values, level=VIN / 2):
    """Mean frequency between the counted rising crossings, Hz."""
    start, end, count = periods(times, values, level)
    return count / (end - start)


def duty(times, values, level=VIN / 2):
    """Fraction of the counted periods that the waveform spends above level."""
    start, end, count = periods(times, values, level)
    falls = [t for t in crossings(times, values, level, rising=False) if start < t < end]
    rises = [t for t in crossings(times, values, level) if start <= t <= end]
    if len(falls) != count:
        raise MeasurementError(f"{len(falls)} falling crossings in {count} periods")
    high = sum(fall - rise for rise, fall in zip(rises, falls))
    return high / (end - start)


def window(times, values, start, end):
    """Points of the waveform from start to end, both included."""
    return [(t, v) for t, v in zip(times, values) if start <= t <= end]


def levels(times, values, reference, level=VIN / 2):
    """Worst low and high levels over the counted periods of the reference waveform.

    Each period gives its lowest and highest value, and the result keeps the
    highest low and the lowest high."""
    check_pair(times, values)
    rises = crossings(times, reference, level)
    if len(rises) < LAST_CROSSING:
        raise MeasurementError(f"{len(rises)} rising crossings of the reference, {LAST_CROSSING} needed")
    lows, highs = [], []
    for start, end in zip(rises[FIRST_CROSSING - 1:LAST_CROSSING - 1], rises[FIRST_CROSSING:LAST_CROSSING]):
        points = [v for _, v in window(times, values, start, end)]
        if not points:
            raise MeasurementError(f"no point between {start:.6g} and {end:.6g} s")
        lows.append(min(points))
        highs.append(max(points))
    return max(lows), min(highs)


def edges(times, values, low, high):
    """Longest 10-90% rise and fall times between the counted crossings of the waveform itself, s."""
    middle = (low + high) / 2
    start, end, _ = periods(times, values, middle)
    ten, ninety = low + 0.1 * (high - low), low + 0.9 * (high - low)
    rise_low = crossings(times, values, ten)
    rise_high = crossings(times, values, ninety)
    fall_high = crossings(times, values, ninety, rising=False)
    fall_low = crossings(times, values, ten, rising=False)

    def spans(starts, ends):
        result = []
        for t in starts:
            if not start <= t < end:
                continue
            later = [e for e in ends if e > t]
            if not later:
                raise MeasurementError(f"an edge from {t:.6g} s never completes")
            result.append(later[0] - t)
        if not result:
            raise MeasurementError("no edge between the counted crossings")
        return result

    return max(spans(rise_low, rise_high)), max(spans(fall_high, fall_low))


def integral(times, values, start, end):
    """Trapezoidal integral from start to end, interpolated at both ends."""
    check_pair(times, values)
    if not times[0] <= start < end <= times[-1]:
        raise MeasurementError(f"cannot integrate from {start:.6g} to {end:.6g} s")

    def at(t):
        for index in range(1, len(times)):
            if times[index] >= t:
                t0, t1 = times[index - 1], times[index]
                return values[index - 1] + (values[index] - values[index - 1]) * (t - t0) / (t1 - t0)
        return values[-1]

    points = [(start, at(start))] + window(times, values, start, end) + [(end, at(end))]
    points = [p for index, p in enumerate(points) if index == 0 or p[0] > points[index - 1][0]]
    return sum((t1 - t0) * (v0 + v1) / 2 for (t0, v0), (t1, v1) in zip(points, points[1:]))


def switched_capacitance(charge, count, vin=VIN):
    """Switched capacitance from the charge a supply gives over count whole periods, F.

    Mean current times VIN over whole periods divided by VIN^2 f is the charge
    of one period over VIN."""
    if count <= 0:
        raise MeasurementError("no whole period to average over")
    return charge / count / vin


def load_charge(times, currents, start, end):
    """Charge that the pump takes from the clock path through the given currents.

    Over whole periods each clock net takes and gives back the same charge, so
    take half the integral of the magnitude of its current."""
    return sum(integral(times, [abs(value) for value in current], start, end) / 2 for current in currents)


def time_above(times, values, level, start, end):
    """Time that the waveform spends above level from start to end, interpolated at each crossing."""
    check_pair(times, values)
    if not times[0] <= start < end <= times[-1]:
        raise MeasurementError(f"cannot measure from {start:.6g} to {end:.6g} s")
    total = 0.0
    for index in range(1, len(times)):
        t0, t1 = max(times[index - 1], start), min(times[index], end)
        if t1 <= t0:
            continue
        v0 = value_at(times, values, t0)
        v1 = value_at(times, values, t1)
        if v0 > level and v1 > level:
            total += t1 - t0
        elif (v0 > level) != (v1 > level):
            crossing = t0 + (level - v0) / (v1 - v0) * (t1 - t0)
            total += (crossing - t0) if v0 > level else (t1 - crossing)
    return total


def last_periods(times, values, count, level=VIN / 2):
    """Rising crossings that bound the last count whole periods of the waveform."""
    rises = crossings(times, values, level)
    if len(rises) < count + 1:
        raise MeasurementError(f"{len(rises)} rising crossings of {level:g} V, {count + 1} needed")
    return rises[-count - 1:]


# Judge a level from SETTLED_FROM to SETTLED_TO of each half period between
# crossings of VIN / 2, so that an edge's overshoot is not taken as a level
SETTLED_FROM = 0.5
SETTLED_TO = 0.9


def settled_levels(times, values, start, end, level=VIN / 2):
    """Highest settled low and lowest settled high of the half periods from start to end."""
    check_pair(times, values)
    marks = sorted([(t, "rise") for t in crossings(times, values, level)]
                   + [(t, "fall") for t in crossings(times, values, level, rising=False)])
    lows, highs = [], []
    for (t0, kind), (t1, _) in zip(marks, marks[1:]):
        if t0 < start or t1 > end:
            continue
        span = t1 - t0
        first, last = t0 + SETTLED_FROM * span, t0 + SETTLED_TO * span
        points = [v for _, v in window(times, values, first, last)]
        points += [value_at(times, values, first), value_at(times, values, last)]
        if kind == "rise":
            highs.append(min(points))
        else:
            lows.append(max(points))
    if not lows or not highs:
        raise MeasurementError("no whole half period in the measured periods")
    return max(lows), min(highs)


def edge_spans(times, values, low, high, start, end):
    """Longest 10-90% rise and fall that start from start to end, s."""
    ten, ninety = low + 0.1 * (high - low), low + 0.9 * (high - low)
    if not high > low:
        raise MeasurementError(f"no swing between {low:g} and {high:g} V")

    def longest(starts, ends):
        spans = []
        for t in starts:
            if start <= t < end:
                later = [e for e in ends if e > t]
                if not later:
                    raise MeasurementError(f"an edge from {t:.6g} s never completes")
                spans.append(later[0] - t)
        if not spans:
            raise MeasurementError("no edge in the measured periods")
        return max(spans)

    rise = longest(crossings(times, values, ten), crossings(times, values, ninety))
    fall = longest(crossings(times, values, ninety, rising=False), crossings(times, values, ten, rising=False))
    return rise, fall


def skew(first, second, start, end):
    """Largest distance from each crossing in first, from start to end, to the nearest crossing in second, s."""
    inside = [t for t in first if start <= t < end]
    if not inside or not second:
        raise MeasurementError("no crossing to pair in the measured periods")
    return max(min(abs(t - other) for other in second) for t in inside)


def mean_drift(times, values, bounds):
    """Mean of the last period and its change since the first of the bounded periods."""
    last = integral(times, values, bounds[-2], bounds[-1]) / (bounds[-1] - bounds[-2])
    first = integral(times, values, bounds[0], bounds[1]) / (bounds[1] - bounds[0])
    return last, last - first


def path_figures(columns, vin=VIN):
    """Figures of one clock path driving the pump, from its waveforms.

    The figures come from the last WINDOW_PERIODS whole periods of CLK, and
    the drift of VOUT from DRIFT_PERIODS periods before the last."""
    t = columns["time"]
    clk, clkb, vout = columns["v(clk)"], columns["v(clkb)"], columns["v(vout)"]
    bounds = last_periods(t, clk, DRIFT_PERIODS)
    drift_bounds = bounds
    bounds = bounds[-WINDOW_PERIODS - 1:]
    start, end, count = bounds[0], bounds[-1], len(bounds) - 1
    period = (end - start) / count
    result = {"frequency": 1 / period, "periods": len(crossings(t, clk, vin / 2))}

    # Measure levels, duty, edges and skew
    for name, wave in (("clk", clk), ("clkb", clkb)):
        low, high = settled_levels(t, wave, start, end)
        result[f"low_{name}"], result[f"high_{name}"] = low, high
        result[f"min_{name}"], result[f"max_{name}"] = min(v for _, v in window(t, wave, start, end)), \
            max(v for _, v in window(t, wave, start, end))
        rise, fall = edge_spans(t, wave, low, high, start, end)
        result[f"edge_{name}"] = max(rise, fall) / period
        result[f"duty_{name}"] = time_above(t, wave, vin / 2, start, end) / (end - start)
    clk_rise, clk_fall = crossings(t, clk, vin / 2), crossings(t, clk, vin / 2, rising=False)
    clkb_rise, clkb_fall = crossings(t, clkb, vin / 2), crossings(t, clkb, vin / 2, rising=False)
    result["skew"] = max(skew(clk_rise, clkb_fall, start, end), skew(clk_fall, clkb_rise, start, end)) / period

    # Average VOUT and its drift
    result["vout"], result["drift"] = mean_drift(t, vout, drift_bounds)
    result["vout_end"] = vout[-1]

    # Split the input charge
    parts = {name: -integral(t, columns[f"i(v{name})"], start, end) / count for name in PATH_SUPPLIES}
    pump_input = -integral(t, columns["i(vvin)"], start, end) / count
    pump_charge = load_charge(t, [columns[f"i(vsense_{name})"] for name in ("clk", "clkb")], start, end) / count
    path_charge = sum(parts.values())
    result["power"] = vin * (path_charge + pump_input) / period
    result["total_switched"] = (path_charge + pump_input) / vin
    result["path_switched"] = (path_charge - pump_charge) / vin
    result["pump_switched"] = pump_charge / vin
    result["part_switched"] = {name: charge / vin for name, charge in parts.items()}
    return result


# ---------------------------------------------------------------- hand estimate

def hand_deck(ring, path, body, corner):
    """Deck for the stack on currents, the charge of one ring node and that of the ring's loads."""
    deck = Deck(f"Clock study hand estimate, {body} body, {ring.label()}, {corner}", corner)
    stage = ring.stage(body)
    n_body = {"tied": "0", "dynamic": "vin", "static": "vin"}[body]
    p_body = {"tied": "vin", "dynamic": "0", "static": "0"}[body]
    nmos, pmos, l = kit.NMOS_MODEL, kit.PMOS_MODEL, ring.length
    deck.lines += [
        f"Vvin vin 0 {VIN}", "Vvss vss 0 0",
        # Stack on currents, drain at VIN
        f"Vndrain ndrain 0 {VIN}",
        device("NON1", "ndrain", "vin", "nmid", n_body, nmos, ring.nmos_w, l),
        device("NON2", "nmid", "vin", "0", n_body, nmos, ring.nmos_w, l),
        "Vpdrain pdrain 0 0",
        device("PON1", "pdrain", "0", "pmid", p_body, pmos, ring.pmos_w, l),
        device("PON2", "pmid", "0", "vin", p_body, pmos, ring.pmos_w, l),
        # Node x: output of one stage, input of the next, 10 ps edges
        f"Vx x 0 pwl(0 0 1n 0 1.01n {VIN} 2n {VIN} 2.01n 0 3n 0)",
        f"Vxb xb 0 pwl(0 {VIN} 1n {VIN} 1.01n 0 2n 0 2.01n {VIN} 3n {VIN})",
    ]
    deck.inverter("driver", stage, "xb", "x", "vin", ("vin", "vss"))
    deck.inverter("next", stage, "x", "y", "vin", ("vin", "vss"))
    deck.inverter("after", stage, "y", "z", "vin", ("vin", "vss"))
    if ring.node_cap > 0:
        deck.lines.append(f"Cnode x 0 {ring.node_cap:g}f")

    # Step the CLKOUT buffer and the driver's input stage, which load r1 and r3
    deck.lines.append(f"Vload load 0 pwl(0 0 1n 0 1.01n {VIN} 2n {VIN} 2.01n 0 3n 0)")
    deck.inverter("clkout", si.StackedInverter(0.3, 0.6, ring.length, body), "load", "load_clkout", "vin", ("vin", "vss"))
    deck.inverter("input", path.input_stage(0, body), "load", "load_input", "vin", ("vin", "vss"))
    control = [
        "op",
        "let n_on = -i(vndrain)", "let p_on = i(vpdrain)",
        "echo \"n_on = $&n_on\"", "echo \"p_on = $&p_on\"",
        "tran 1p 3n 0 1p",
        "meas tran q_rise integ i(vx) from=0.9n to=1.9n",
        "meas tran q_fall integ i(vx) from=1.9n to=2.9n",
        "meas tran q_load_rise integ i(vload) from=0.9n to=1.9n",
        "meas tran q_load_fall integ i(vload) from=1.9n to=2.9n",
    ]
    return deck.text(control)


@dataclass
class Hand:
    n_on: float         # A, stacked NMOS pair at VGS = VDS = VIN
    p_on: float         # A, stacked PMOS pair
    node: float         # F, one ring node with its junctions and a fifth of the ring's loads

    @property
    def on_current(self):
        """Harmonic mean of the two stacks, since the period adds a rise and a fall."""
        return 2 / (1 / self.n_on + 1 / self.p_on)

    @property
    def frequency(self):
        return self.on_current / (2 * 5 * HAND_K * self.node * VIN)


def hand_estimate(ring, body, corner, folder, path=None):
    output = spice.run(hand_deck(ring, path or Drive(), body, corner), folder)
    found = spice.values(output, ["n_on", "p_on", "q_rise", "q_fall", "q_load_rise", "q_load_fall"])
    load = (abs(found["q_load_rise"]) + abs(found["q_load_fall"])) / 2 / VIN
    node = (abs(found["q_rise"]) + abs(found["q_fall"])) / 2 / VIN + load / 5
    if not (found["n_on"] > 0 and found["p_on"] > 0 and node > 0):
        raise MeasurementError(f"hand estimate in {folder}: non-positive current or charge {found}")
    return Hand(found["n_on"], found["p_on"], node)


# ---------------------------------------------------------------- runs

def charge(columns, name, start, end):
    """Charge that a source of that name gives over start to end, C."""
    return -integral(columns["time"], columns[f"i({name})"], start, end)


def run_ring(ring, path, body, corner, folder, attach=True):
    """Measure one ring at one corner, with or without its junctions."""
    began = time.time()
    hand = hand_estimate(ring, body, corner, os.path.join(folder, "hand"), path)
    stop = BOUND_PERIODS * RING_SLACK / hand.frequency
    output = spice.run(ring_deck(ring, path, body, corner, stop, attach), folder)
    spice.values(output, ["done"])
    columns = read_waves(os.path.join(folder, "waves.txt"))
    t = columns["time"]
    start, end, count = periods(t, columns["v(r3)"])
    result = {
        "body": body, "corner": corner, "ring": asdict(ring),
        "frequency": count / (end - start),
        "hand": hand.frequency,
        "duty": duty(t, columns["v(r3)"]),
        "switched": switched_capacitance(charge(columns, "vvring", start, end), count),
        "load_switched": switched_capacitance(sum(charge(columns, f"v{name}", start, end)
                                                  for name in SUPPLIES[1:]), count),
        "seconds": time.time() - began,
    }
    return result


# The chosen ring and path
CHOSEN_BODY = "tied"
CHOSEN_RING = Ring(nmos_w=0.3, pmos_w=1.2, length=0.5, node_cap=0.0, stop_pmos_w=4.8)
# Size the bootstrap capacitors, the phase generator and the final NMOS on the
# extracted clockgen, since its wiring of 5 fF to 10 fF on every boosted and
# phase node skewed the duty and slowed the final edges at the schematic's
# sizes (doc/clock_study.rst, Extraction). Path A's inverter is lopsided,
# a 0.3 um NMOS under a 2.8 um PMOS, which centres the CLK duty. Widen the
# INB inverters' PMOS to 3.0 um, since the 2.4 um pair rose too slowly at
# fs and left the CLKB duty below 45%. Keep the driver's capacitors at
# 3.5 um, the one step of the switched-capacitance attempt that held every
# clock row (doc/pump_attempts.rst).
CHOSEN_DRIVE = Drive(input_pmos_w=2.2, input_taper=2.0, driver_cap=3.5,
                     phase_first_nmos_w=1.2, phase_first_pmos_w=2.4, phase_second_nmos_w=0.3,
                     phase_second_pmos_w=2.8, phase_pass_nmos_w=1.2, phase_pass_pmos_w=2.4,
                     gate_pmos_w=3.0, final_cap=6.0, final_nmos_w=3.0)

# Bound each path run by this many periods of the chosen ring's own frequency,
# measured by the ring study with the driver's input stage as its load, and at
# ff_0 by `python3 -m irolatch.checks.terminal_voltage bench`
RING_FREQUENCY = {"ss_0": 1.80e6, "tt_27": 7.2e6, "ff_75": 17.8e6, "ff_0": 11.96e6}
NOLOAD_PERIODS = 150
LOAD_PERIODS = 200
STEPS_PER_PERIOD = 200

# Runs of the path bench as (corner, load)
PATH_RUNS = (("ss_0", 0.0), ("tt_27", 0.0), ("ff_75", 0.0), ("ss_0", LOAD))


def run_path(corner, load, folder, ring=CHOSEN_RING, drive=CHOSEN_DRIVE, body=CHOSEN_BODY, periods=None):
    """Run the clock path into the pump at one corner and load and return its figures."""
    began = time.time()
    if periods is None:
        periods = LOAD_PERIODS if load else NOLOAD_PERIODS
    start = LOAD_START if load else "twothirds"
    expected = 1 / RING_FREQUENCY[corner]
    text = path_deck(ring, drive, body, corner, load, start, periods * expected, expected / STEPS_PER_PERIOD)
    output = spice.run(text, folder)
    spice.values(output, ["done"])
    result = path_figures(read_waves(os.path.join(folder, "waves.txt")))
    result.update(corner=corner, load=load, seconds=time.time() - began)
    return result


def judge(row):
    """Targets that one path run misses, in words. An empty list is a pass."""
    misses = []
    name = f"{row['corner']} {'100 nA' if row['load'] else 'no load'}"
    for clock in ("clk", "clkb"):
        low, high = row[f"low_{clock}"], row[f"high_{clock}"]
        if (high - low) < SWING_MIN * VIN:
            misses.append(f"{name}: {clock} swing {(high - low) / VIN:.4f} VIN below {SWING_MIN:g}")
        if abs(low) > LEVEL_LIMIT:
            misses.append(f"{name}: {clock} low level {low * 1e3:.1f} mV beyond {LEVEL_LIMIT * 1e3:g} mV of 0 V")
        if abs(high - VIN) > LEVEL_LIMIT:
            misses.append(f"{name}: {clock} high level {high * 1e3:.1f} mV beyond {LEVEL_LIMIT * 1e3:g} mV of VIN")
        if not DUTY_RANGE[0] <= row[f"duty_{clock}"] <= DUTY_RANGE[1]:
            misses.append(f"{name}: {clock} duty {row[f'duty_{clock}']:.4f} outside {DUTY_RANGE[0]:g} to {DUTY_RANGE[1]:g}")
        if row[f"edge_{clock}"] > EDGE_MAX:
            misses.append(f"{name}: {clock} edge {row[f'edge_{clock}']:.4f} of the period above {EDGE_MAX:g}")
    if row["skew"] > EDGE_MAX:
        misses.append(f"{name}: CLK to CLKB skew {row['skew']:.4f} of the period above {EDGE_MAX:g}")
    if abs(row["drift"]) >= DRIFT_LIMIT and not (row["load"] and row["drift"] > 0):
        misses.append(f"{name}: VOUT drifts {row['drift'] * 1e3:.2f} mV over {DRIFT_PERIODS} periods, not steady")
    if row["load"]:
        if row["vout"] < LOAD_VOUT_MIN:
            misses.append(f"{name}: VOUT {row['vout']:.4f} V below {LOAD_VOUT_MIN:g} V")
    else:
        if row["vout"] < VOUT_MIN:
            misses.append(f"{name}: VOUT {row['vout']:.4f} V below {VOUT_MIN:g} V")
        limit = POWER_MAX.get(row["corner"])
        if limit is not None and row["power"] > limit:
            misses.append(f"{name}: input power {row['power'] * 1e6:.3f} uW above {limit * 1e6:g} uW")
        limit = TOTAL_SWITCHED_MAX.get(row["corner"])
        if limit is not None:
            total = row.get("total_switched")
            if isinstance(total, bool) or not isinstance(total, (int, float)) or total != total:
                raise MeasurementError(f"{name}: no number for the total switched capacitance")
            if total > limit:
                misses.append(f"{name}: total switched capacitance {total * 1e15:.1f} fF"
                              f" above {limit * 1e15:g} fF")
    return misses


def worst(rows, key, greatest=True):
    """The row of greatest or least key among rows, and its value. Ties keep the first row."""
    if not rows:
        raise MeasurementError(f"no rows to pick the worst {key} from")
    best = None
    for row in rows:
        if key not in row or not isinstance(row[key], (int, float)) or row[key] != row[key]:
            raise MeasurementError(f"a row has no number for {key}")
        if best is None or (row[key] > best[key] if greatest else row[key] < best[key]):
            best = row
    return best, best[key]


# ---------------------------------------------------------------- choice

def ring_fits(rows, low, high):
    """Whether one ring's rows by corner meet the window with margin, and the constraint that fails."""
    slow, fast = rows["ss_0"]["frequency"], rows["ff_75"]["frequency"]
    if slow < WINDOW_MARGIN * low:
        return False, f"ss_0 ring {slow / 1e6:.3f} MHz below {WINDOW_MARGIN:g} x low end {WINDOW_MARGIN * low / 1e6:.3f} MHz"
    if fast > high / WINDOW_MARGIN:
        return False, f"ff_75 ring {fast / 1e6:.2f} MHz above high end / {WINDOW_MARGIN:g} = {high / WINDOW_MARGIN / 1e6:.2f} MHz"
    return True, ""


def choose(candidates, fits, key):
    """The fitting candidate of least key, or None with the constraint that bars each.

    candidates maps a label to its rows by corner. Ties keep the first label."""
    best, reasons = None, {}
    for label, rows in candidates.items():
        ok, reason = fits(rows)
        if not ok:
            reasons[label] = reason
            continue
        if best is None or key(rows) < key(candidates[best]):
            best = label
    return best, reasons


def binding(reasons):
    """The constraint that bars most candidates, in words."""
    kinds = {}
    for reason in reasons.values():
        kind = ("ss_0 low end" if "below" in reason and "ss_0 ring" in reason
                else "ff_75 high end" if "ff_75 ring" in reason else reason.split(" ", 1)[1].split(" ")[0])
        kinds[kind] = kinds.get(kind, 0) + 1
    return max(sorted(kinds), key=kinds.get) if kinds else ""


# ---------------------------------------------------------------- runner

RING_CANDIDATES = [
    Ring(pmos_w=pmos, length=length, node_cap=cap, stop_pmos_w=4 * pmos)
    for length in (0.13, 0.26, 0.5, 1.0)
    for pmos in (0.6, 1.2)
    for cap in (0.0, 2.0)
] + [Ring(stop_pmos_w=0.6)]



def say(message):
    print(f"clock_study: {message}", flush=True)


def ring_job(arguments):
    ring, path, body, corner, folder, attach = arguments
    try:
        return run_ring(ring, path, body, corner, folder, attach)
    except (spice.SimulationError, MeasurementError) as error:
        return {"body": body, "corner": corner, "ring": asdict(ring), "error": str(error).splitlines()[0]}


def path_job(arguments):
    corner, load, folder, drive = arguments
    try:
        return run_path(corner, load, folder, drive=drive)
    except (spice.SimulationError, MeasurementError) as error:
        return {"corner": corner, "load": load, "error": str(error).splitlines()[0]}


def run_all(jobs, function, items):
    with ProcessPoolExecutor(max_workers=jobs) as pool:
        for result in pool.map(function, items):
            yield result


def ring_table(results):
    lines = [f"{'body':8} {'ring':32} {'ss_0 MHz':>9} {'tt_27 MHz':>9} {'ff_75 MHz':>9} {'spread':>7}"
             f" {'hand tt MHz':>11} {'Csw ss/tt/ff fF':>18} {'duty tt':>7}"]
    for (body, label), rows in results.items():
        if any("error" in row for row in rows.values()):
            errors = "; ".join(f"{c}: {r['error']}" for c, r in rows.items() if "error" in r)
            lines.append(f"{body:8} {label:32} failed: {errors}")
            continue
        f = {c: rows[c]["frequency"] / 1e6 for c in CORNERS}
        csw = "/".join(f"{rows[c]['switched'] * 1e15:.1f}" for c in CORNERS)
        lines.append(f"{body:8} {label:32} {f['ss_0']:9.3f} {f['tt_27']:9.2f} {f['ff_75']:9.2f}"
                     f" {f['ff_75'] / f['ss_0']:7.1f} {rows['tt_27']['hand'] / 1e6:11.2f} {csw:>18}"
                     f" {rows['tt_27']['duty']:7.3f}")
    return lines


def path_table(rows):
    """Lines of the path table, one run a line, in the order of PATH_RUNS."""
    lines = [f"{'corner':6} {'load':>6} {'MHz':>7} {'low mV':>13} {'high mV':>13} {'swing':>6} {'duty':>11}"
             f" {'edge':>6} {'skew':>6} {'VOUT V':>7} {'drift mV':>8} {'Pin uW':>7} {'path fF':>7} {'pump fF':>7}"
             f" {'total fF':>8}"]
    for row in rows:
        load = f"{row['load'] * 1e9:.0f} nA"
        if "error" in row:
            lines.append(f"{row['corner']:6} {load:>6} failed: {row['error']}")
            continue
        swing = min(row["high_clk"] - row["low_clk"], row["high_clkb"] - row["low_clkb"]) / VIN
        lines.append(
            f"{row['corner']:6} {load:>6} {row['frequency'] / 1e6:7.3f}"
            f" {row['low_clk'] * 1e3:6.1f}/{row['low_clkb'] * 1e3:6.1f}"
            f" {row['high_clk'] * 1e3:6.1f}/{row['high_clkb'] * 1e3:6.1f} {swing:6.4f}"
            f" {row['duty_clk']:5.3f}/{row['duty_clkb']:5.3f} {max(row['edge_clk'], row['edge_clkb']):6.4f}"
            f" {row['skew']:6.4f} {row['vout']:7.4f} {row['drift'] * 1e3:8.3f} {row['power'] * 1e6:7.3f}"
            f" {row['path_switched'] * 1e15:7.1f} {row['pump_switched'] * 1e15:7.1f}"
            f" {row['total_switched'] * 1e15:8.1f}")
    return lines


def drive_changes(text, base=None):
    """A Drive from base with the changes name=value,name=value, or base for an empty text."""
    base = CHOSEN_DRIVE if base is None else base
    if not text:
        return base
    known = {name: type(value) for name, value in asdict(base).items()}
    changes = {}
    for item in text.split(","):
        name, _, value = item.partition("=")
        name = name.strip()
        if name not in known:
            raise ValueError(f"unknown drive size {name!r}, expected one of {', '.join(known)}")
        try:
            if known[name] is bool:
                if value.strip() not in ("True", "False"):
                    raise ValueError
                changes[name] = value.strip() == "True"
            else:
                changes[name] = known[name](value)
        except ValueError:
            raise ValueError(f"drive size {name} needs a {known[name].__name__}, got {value!r}") from None
    return Drive(**dict(asdict(base), **changes))


def path_main(argv):
    """Run the chosen clock path into the pump at ss_0, tt_27 and ff_75 and judge it."""
    parser = argparse.ArgumentParser(prog="python3 -m irolatch.clock_study path", description=path_main.__doc__)
    parser.add_argument("--jobs", type=int, default=1, help="parallel ngspice runs")
    parser.add_argument("--out", default=PATH_OUT, help="output folder")
    parser.add_argument("--drive", default="", help="changes to the chosen path's sizes, name=value,name=value")
    args = parser.parse_args(argv)
    try:
        drive = drive_changes(args.drive)
    except ValueError as error:
        parser.error(str(error))
    say(f"ring {CHOSEN_BODY} {CHOSEN_RING.label()}, path {drive.label()}")
    if drive != CHOSEN_DRIVE:
        changed = {name: value for name, value in asdict(drive).items() if value != getattr(CHOSEN_DRIVE, name)}
        say(f"path sizes changed from the chosen ones: {changed}")
    items = [(corner, load, os.path.join(args.out, f"{corner}_{'load' if load else 'noload'}"), drive)
             for corner, load in PATH_RUNS]
    say(f"running {len(items)} path runs on {args.jobs} worker(s), {NOLOAD_PERIODS} periods at no load"
        f" and {LOAD_PERIODS} at {LOAD * 1e9:g} nA")
    rows = []
    for done, row in enumerate(run_all(args.jobs, path_job, items), 1):
        rows.append(row)
        figure = row.get("error") or (f"VOUT {row['vout']:.4f} V, duty {row['duty_clk']:.3f}/{row['duty_clkb']:.3f},"
                                      f" {row['power'] * 1e6:.3f} uW, {row['seconds']:.0f} s")
        say(f"path {done}/{len(items)} {row['corner']} {row['load'] * 1e9:g} nA: {figure}")
    say("path table: levels of CLK/CLKB settled in each half period, edge 10-90% and skew as a fraction of the period,")
    say("path and pump switched capacitance from the charge of one period over VIN, total Pin / (VIN^2 f)")
    for line in path_table(rows):
        say(line)
    misses = []
    for row in rows:
        if "error" in row:
            misses.append(f"{row['corner']} {row['load'] * 1e9:g} nA: no figures, {row['error']}")
        else:
            misses += judge(row)
    parts = [row for row in rows if "error" not in row]
    if parts:
        row, value = worst(parts, "path_switched")
        say(f"largest path switched capacitance {value * 1e15:.1f} fF at {row['corner']}")
        row, value = worst(parts, "total_switched")
        say(f"largest total switched capacitance {value * 1e15:.1f} fF at {row['corner']}")
        for row in parts:
            if row["corner"] in TOTAL_SWITCHED_MAX and not row["load"]:
                shares = ", ".join(f"{name[1:]} {charge * 1e15:.0f}" for name, charge in row["part_switched"].items())
                say(f"{row['corner']} parts in fF: {shares}, of which the pump {row['pump_switched'] * 1e15:.0f}")
    write(args.out, {"ring": asdict(CHOSEN_RING), "body": CHOSEN_BODY, "drive": asdict(drive),
                     "rows": rows, "misses": misses})
    if misses:
        say(f"{len(misses)} target(s) missed:")
        for miss in misses:
            say(f"  {miss}")
        return 1
    say("every target met")
    return 0


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if argv and argv[0] == "path":
        return path_main(argv[1:])
    parser = argparse.ArgumentParser(prog="python3 -m irolatch.clock_study", description=__doc__)
    parser.add_argument("--low", type=float, required=True, help="low end of the frequency window, Hz")
    parser.add_argument("--high", type=float, required=True, help="high end of the frequency window, Hz")
    parser.add_argument("--jobs", type=int, default=1, help="parallel ngspice runs")
    parser.add_argument("--out", default=OUT, help="output folder")
    parser.add_argument("--bodies", default=",".join(BODIES), help="body options to run")
    parser.add_argument("--rings", help="indices of RING_CANDIDATES to run, all unless given")
    parser.add_argument("--no-junctions", action="store_true", help="run the rings without junctions and stop")
    args = parser.parse_args(argv)
    if not 0 < args.low < args.high:
        parser.error(f"the window {args.low:g} to {args.high:g} Hz is empty")
    bodies = args.bodies.split(",")
    say(f"window {args.low / 1e6:g} to {args.high / 1e6:g} MHz, ring needs at least {WINDOW_MARGIN * args.low / 1e6:.3f} MHz"
        f" at ss_0 and at most {args.high / WINDOW_MARGIN / 1e6:.2f} MHz at ff_75")

    # Run every ring at every corner
    attach = not args.no_junctions
    indices = [int(i) for i in args.rings.split(",")] if args.rings else range(len(RING_CANDIDATES))
    items = []
    for body in bodies:
        for index in indices:
            for corner in CORNERS:
                items.append((RING_CANDIDATES[index], Drive(), body, corner,
                              os.path.join(args.out, "ring", f"{body}_{index}", corner), attach))
    say(f"running {len(items)} ring runs on {args.jobs} worker(s)")
    rings = {}
    for done, result in enumerate(run_all(args.jobs, ring_job, items), 1):
        ring = Ring(**result["ring"])
        rings.setdefault((result["body"], ring.label()), {})[result["corner"]] = result
        figure = result.get("error") or f"{result['frequency'] / 1e6:.3f} MHz, hand {result['hand'] / 1e6:.3f} MHz, {result['seconds']:.0f} s"
        say(f"ring {done}/{len(items)} {result['body']} {ring.label()} {result['corner']}: {figure}")
    say("ring table, switched capacitance of the ring alone, spread ff_75 / ss_0:")
    for line in ring_table(rings):
        say(line)
    summary = {"low": args.low, "high": args.high, "junctions": attach,
               "rings": {f"{b} {l}": r for (b, l), r in rings.items()}}
    write(args.out, summary)
    if not attach:
        say("rings without junctions run; the choice needs the junctions, so it stops here")
        return 0

    # Keep rings inside the window
    complete = {key: rows for key, rows in rings.items() if not any("error" in row for row in rows.values())}
    fitting, reasons = {}, {}
    for key, rows in complete.items():
        ok, reason = ring_fits(rows, args.low, args.high)
        if ok:
            fitting[key] = rows
        else:
            reasons[key] = reason
    say(f"{len(fitting)} of {len(rings)} rings fit the window")
    if not fitting:
        say(f"no ring fits the window; the binding constraint is the {binding(reasons)}")
        write(args.out, summary)
        return 1

    # Name the fitting rings
    for key in sorted(fitting, key=lambda key: fitting[key]["ff_75"]["frequency"]):
        say(f"fits: {key[0]} {key[1]}")
    say("run the chosen path into the pump with: python3 -m irolatch.clock_study path --jobs 3")
    write(args.out, summary)
    return 0


def write(folder, summary):
    os.makedirs(folder, exist_ok=True)
    path = os.path.join(folder, "results.json")
    with open(path, "w") as handle:
        json.dump(summary, handle, indent=1, default=str)
    say(f"wrote {path}")


if __name__ == "__main__":
    sys.exit(main())

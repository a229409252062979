"""Clock generator block."""

# The ring, the bootstrap driver with its input pair, the phase generator and
# the buffers, wired as in the clock-path study (doc/clock_study.rst).
#   ring_oscillator   R1 feeds the CLKOUT buffer, R3 the driver's input pair
#   input pair        two stacked inverters from R3 give the driver's INB and IN
#   bootstrap         the driver cell, OUT and OUTB onto the phase generator
#   phase_generator   GN and GP in, phases A and B out
#   buffers           A to CLK, B to CLKB, R1 to CLKOUT

from irolatch import sizes
from irolatch.primitives import stacked_inverter as si

NAME = "clockgen"
PORTS = ("VIN", "STOP", "CLK", "CLKB", "CLKOUT", "VSS")
DRIVER_CELL = "bootstrap"


def input_stage(index):
    """Stage index of the driver's input pair as stacked inverter parameters."""
    scale = sizes.INPUT_TAPER ** index
    return si.StackedInverter(round(sizes.INPUT_NMOS_W * scale, 3), round(sizes.INPUT_PMOS_W * scale, 3),
                              sizes.LOGIC_LENGTH, "tied")


def stage_name(params):
    """Library name of a tied stacked inverter of these sizes."""
    text = f"stacked_inverter_tied_n{params.nmos_w:g}_p{params.pmos_w:g}_l{params.length:g}"
    return text.replace(".", "p")


def instances():
    """Subcircuit calls of the block as (instance, cell, ports)."""
    first, second = input_stage(0), input_stage(1)
    return [
        ("XRING", "ring_oscillator", ("STOP", "R1", "R3", "VIN", "VSS")),
        ("XINPUT1", stage_name(first), ("R3", "DRIVE_INB", "VIN", "VSS")),
        ("XINPUT2", stage_name(second), ("DRIVE_INB", "DRIVE_IN", "VIN", "VSS")),
        ("XDRIVER", DRIVER_CELL, ("DRIVE_IN", "DRIVE_INB", "GN", "GP", "VIN", "VSS")),
        ("XPHASE", "phase_generator", ("GN", "GP", "A", "B", "VIN", "VSS")),
        ("XBUFFERS", "buffers", ("A", "B", "R1", "CLK", "CLKB", "CLKOUT", "VIN", "VSS")),
    ]


def netlist(name=NAME):
    """SPICE subcircuit of the block, with every part as a call of its library cell."""
    lines = [f".subckt {name} {' '.join(PORTS)}"]
    for instance, cell, ports in instances():
        lines.append(f"{instance} {' '.join(ports)} {cell}")
    lines.append(f".ends {name}")
    return "\n".join(lines) + "\n"


def library_cells():
    """No drawn cell yet; the netlist above is the block's schematic."""
    return {}

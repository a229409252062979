"""Operating-point capacitances and currents of the switches, and junction capacitances."""

import math
import os

from irolatch import corners, kit, spice

# Bias of the charge measurements, V
VDS_ON = 0.02           # small drain-source voltage of a conducting switch
VDS_SATURATED = 0.20    # drain-source voltage of the current figures, above 4 kT/q
JUNCTION_FREQUENCY = 1e3  # Hz, the small-signal frequency of the junction figures

# PSP103 operating-point outputs read for each device
OUTPUTS = ("cgb", "cgg", "csb", "cdb", "cgs", "cgd", "cgsol", "cgdol", "cjs", "cjd", "ids")


class Device:
    """One kit MOSFET at one bias, its nodes relative to the body."""

    def __init__(self, name, kind, w, l, ng, gate, drain, source, body, outputs=OUTPUTS):
        self.name = name
        self.outputs = outputs
        self.kind = kind
        self.w, self.l, self.ng = w, l, ng
        self.bias = {"g": gate, "d": drain, "s": source, "b": body}

    @property
    def model(self):
        return kit.NMOS_MODEL if self.kind == "n" else kit.PMOS_MODEL

    def lines(self):
        nodes = []
        lines = []
        for terminal in ("d", "g", "s", "b"):
            node = f"{self.name}_{terminal}"
            nodes.append(node)
            lines.append(f"V{self.name}{terminal} {node} 0 {self.bias[terminal]:.6g}")
        lines.append(f"X{self.name} {' '.join(nodes)} {self.model} w={self.w:g}u l={self.l:g}u ng={self.ng}")
        return lines

    def instance(self):
        return f"n.x{self.name}.n{self.model}".lower()


def off_devices(kind, w, l, ng, aux_w, aux_l, vin, prefix=""):
    """Switch and auxiliary device just after turn-off, as eq. (3) of the reference paper sees them.

    The body holds the level of the lower terminal of the on state, the gate has
    fallen to it and the other terminal has risen by VIN. Write the NMOS case
    with the body at 0 V and the PMOS case mirrored about VIN."""
    if kind == "n":
        low, high = 0.0, vin
    else:
        low, high = vin, 0.0
    return [
        # Switch: p-side terminal on the drain, q-side terminal on the source
        Device(f"{prefix}{kind}sw_off", kind, w, l, ng, gate=low, drain=low, source=high, body=low),
        # Auxiliary: body-side terminal on its drain, q-side terminal on its source
        Device(f"{prefix}{kind}aux_off", kind, aux_w, aux_l, 1, gate=low, drain=low, source=high, body=low),
    ]


def on_devices(kind, w, l, ng, aux_w, aux_l, vin, prefix=""):
    """Switch and auxiliary device conducting with a gate drive of VIN."""
    if kind == "n":
        return [Device(f"{prefix}{kind}sw_on", kind, w, l, ng, gate=vin, drain=VDS_ON, source=0.0, body=0.0),
                Device(f"{prefix}{kind}aux_on", kind, aux_w, aux_l, 1, gate=vin, drain=VDS_ON, source=0.0, body=0.0)]
    return [Device(f"{prefix}{kind}sw_on", kind, w, l, ng, gate=0.0, drain=vin - VDS_ON, source=vin, body=vin),
            Device(f"{prefix}{kind}aux_on", kind, aux_w, aux_l, 1, gate=0.0, drain=vin - VDS_ON, source=vin, body=vin)]


def current_devices(kind, w, l, ng, gates, vin, prefix=""):
    """Switch with its body on its source, saturated, at each gate drive in gates."""
    devices = []
    for index, drive in enumerate(gates):
        if kind == "n":
            devices.append(Device(f"{prefix}{kind}cur{index}", kind, w, l, ng, gate=drive, drain=VDS_SATURATED,
                                  source=0.0, body=0.0, outputs=("ids",)))
        else:
            devices.append(Device(f"{prefix}{kind}cur{index}", kind, w, l, ng, gate=vin - drive,
                                  drain=vin - VDS_SATURATED, source=vin, body=vin, outputs=("ids",)))
    return devices


def leak_device(kind, w, l, ng, vin, name):
    """Switch held off with VIN across it."""
    if kind == "n":
        return Device(name, kind, w, l, ng, gate=0.0, drain=vin, source=0.0, body=0.0, outputs=("ids",))
    return Device(name, kind, w, l, ng, gate=vin, drain=0.0, source=vin, body=vin, outputs=("ids",))


def deck(corner_name, devices):
    """An op deck that prints every output of every device."""
    corner = corners.corner(corner_name)
    lines = [f"operating points at {corner_name}", corner.header().rstrip()]
    for device in devices:
        lines += device.lines()
    lines += [".control", "set num_threads=1", "op"]
    # Print a device's outputs in one command, since thousands of commands are slow
    for device in devices:
        lines.append("print " + " ".join(f"@{device.instance()}[{output}]" for output in device.outputs))
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def read(output, devices):
    """The printed outputs of every device, as {device: {output: value}}."""
    names = [f"@{device.instance()}[{name}]" for device in devices for name in device.outputs]
    found = spice.values(output, names)
    result = {}
    for device in devices:
        values = {name: found[f"@{device.instance()}[{name}]"] for name in device.outputs}
        for name, value in values.items():
            if not math.isfinite(value):
                raise spice.SimulationError(f"{device.name} {name} is not a number: {value}")
        result[device.name] = values
    return result


def summarise(values):
    """Terminal capacitances of one device in F, the current in A.

    PSP103 keeps the intrinsic charge terms, the overlaps and the junctions
    apart, so each terminal pair adds them up here."""
    if set(values) == {"ids"}:
        return {"ids": abs(values["ids"])}
    return {
        "cgb": values["cgb"],
        "cgg": values["cgg"] + values["cgsol"] + values["cgdol"],
        "csb": values["csb"] + values["cjs"],
        "cdb": values["cdb"] + values["cjd"],
        "cgs": values["cgs"] + values["cgsol"],
        "cgd": values["cgd"] + values["cgdol"],
        "ids": abs(values["ids"]),
    }


def measure(corner_name, devices, folder):
    """Run one op deck at a corner and return {device: summary}."""
    output = spice.run(deck(corner_name, devices), folder)
    return {name: summarise(values) for name, values in read(output, devices).items()}


def junction_deck(corner_name, junctions, bias):
    """An AC deck of kit junction models, each with its own source at a reverse bias.

    junctions maps a name to ("isolbox" or "ddnwpsub", area um2, perimeter um,
    outer area um2, outer perimeter um), or to ("cap_cmim", width um, length um,
    0, 0) for one MIM unit. The isolbox is probed at its p-well to
    ring junction with the ring bias V above the p-well and the substrate at 0 V,
    the plain n-well at its n-well to substrate junction."""
    corner = corners.corner(corner_name)
    lines = [f"junctions at {corner_name}", corner.header().rstrip(), "Vsub sub 0 0"]
    for name, (model, area, perimeter, outer_area, outer_perimeter) in junctions.items():
        if model == "isolbox":
            lines += [f"V{name} {name}_pw 0 0 ac 1", f"V{name}r {name}_ring 0 {bias:.6g}",
                      f"X{name} {name}_pw {name}_ring sub isolbox aw={area:.6g}p pw={perimeter:.6g}u "
                      f"ab={outer_area:.6g}p pb={outer_perimeter:.6g}u"]
        elif model == "cap_cmim":
            lines += [f"V{name} {name}_top 0 0 ac 1",
                      f"X{name} {name}_top 0 cap_cmim w={area:.6g}u l={perimeter:.6g}u"]
        elif model == "ddnwpsub":
            lines += [f"V{name} {name}_nw 0 {bias:.6g} ac 1",
                      f"X{name} {name}_nw sub ddnwpsub ab={area:.6g}p pb={perimeter:.6g}u"]
        else:
            raise ValueError(f"junction {name}: unknown model {model!r}")
    lines += [".control", "set num_threads=1", f"ac lin 1 {JUNCTION_FREQUENCY:g} {JUNCTION_FREQUENCY:g}"]
    for name in junctions:
        lines += [f"let {name}_cap = -imag(i(v{name})) / (2 * pi * {JUNCTION_FREQUENCY:g})", f"print {name}_cap"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def junction_capacitances(corner_name, junctions, bias, folder):
    """Small-signal capacitance of each junction in F at the reverse bias given."""
    output = spice.run(junction_deck(corner_name, junctions, bias), folder)
    found = spice.values(output, [f"{name}_cap" for name in junctions])
    result = {}
    for name in junctions:
        value = found[f"{name}_cap"]
        if not value > 0:
            raise spice.SimulationError(f"junction {name}: capacitance {value} is not positive")
        result[name] = value
    return result


def folder_for(root, name):
    path = os.path.join(root, name)
    os.makedirs(path, exist_ok=True)
    return path

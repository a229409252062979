"""ngspice runs with the kit's models."""

import os
import re
import shutil
import subprocess

TIMEOUT = 900           # s, the longest any one run may take
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
LINE = r"^\s*(\S+)\s*=\s*(" + NUMBER + r")(?![\w.])"


class SimulationError(RuntimeError):
    """A run that failed, reported an error or printed no value asked for."""


def kit_spiceinit():
    """Path of the kit's .spiceinit, which loads the compiled device models."""
    root = os.environ.get("PDK_ROOT", "/opt/pdk")
    path = os.path.join(root, "ihp-sg13g2", "libs.tech", "ngspice", ".spiceinit")
    if not os.path.isfile(path):
        raise SimulationError(f"the kit's ngspice set-up is missing: {path}")
    return path


def run(deck, folder, kit=True, timeout=TIMEOUT):
    """Run one deck in batch mode in its own folder and return what ngspice printed.

    The deck may be a path or the deck's text. The kit's .spiceinit finds the
    models through $PDK_ROOT/$PDK, so set PDK here, since this machine's
    default PDK names another kit."""
    ngspice = shutil.which("ngspice")
    if not ngspice:
        raise SimulationError("ngspice is not on PATH")
    os.makedirs(folder, exist_ok=True)
    name = os.path.join(folder, "deck.cir")
    if os.path.isfile(str(deck)):
        shutil.copy(deck, name)
    else:
        with open(name, "w") as handle:
            handle.write(deck)
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    if kit:
        shutil.copy(kit_spiceinit(), os.path.join(folder, ".spiceinit"))
        environment.setdefault("PDK_ROOT", "/opt/pdk")
        environment["PDK"] = "ihp-sg13g2"
    try:
        result = subprocess.run([ngspice, "-b", "deck.cir"], cwd=folder, env=environment,
                                capture_output=True, text=True, timeout=timeout)
    except subprocess.TimeoutExpired:
        raise SimulationError(f"ngspice timed out after {timeout} s in {folder}") from None
    output = result.stdout + result.stderr
    with open(os.path.join(folder, "ngspice.log"), "w") as handle:
        handle.write(output)
    if result.returncode != 0:
        raise SimulationError(f"ngspice exited {result.returncode} in {folder}:\n{output[-3000:]}")
    for line in output.splitlines():
        if re.search(r"\berror\b", line, re.IGNORECASE):
            raise SimulationError(f"ngspice reported in {folder}: {line.strip()}")
    return output


def values(output, names):
    """Read the 'name = number' lines that a run printed, one for each name.

    Read every such line once, since a search for each of thousands of names
    through a long log is slow, and keep the last value of a name printed twice."""
    printed = {}
    for match in re.finditer(LINE, output, re.MULTILINE):
        printed[match.group(1).lower()] = match.group(2)
    found = {}
    for name in names:
        text = printed.get(name.lower())
        if text is None:
            raise SimulationError(f"ngspice printed no value of {name}")
        found[name] = float(text)
    return found

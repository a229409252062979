"""LVS of the library cells against the kit's KLayout deck."""

import argparse
import concurrent.futures
import os
import re
import subprocess
import sys

from irolatch import klayout_run

KIT_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos")
KIT_CAPACITORS = ("cap_cmim",)
PASS_LINE = "Comparison mode: PASS (netlists match)."
OUTCOME = re.compile(r"Outcome\s*\|\s*(.*?)\s*\|")
SUBCKT = re.compile(r"^\s*\.subckt\s+(\S+)", re.IGNORECASE | re.MULTILINE)


def deck():
    """Path of the kit's run_lvs.py."""
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise RuntimeError("PDK_ROOT is not set")
    path = os.path.join(root, "ihp-sg13g2", "libs.tech", "klayout", "tech", "lvs", "run_lvs.py")
    if not os.path.isfile(path):
        raise RuntimeError(f"the kit's LVS deck is missing: {path}")
    return path


def to_cdl(text):
    """Rewrite kit MOS and MIM subcircuit calls as M and C elements, which the kit's deck reads as devices."""
    lines = []
    for line in text.splitlines():
        words = line.split()
        if len(words) > 5 and words[0][:1] in "xX" and words[5].lower() in KIT_MODELS:
            line = "M" + line[1:]
        elif len(words) > 3 and words[0][:1] in "xX" and words[3].lower() in KIT_CAPACITORS:
            line = "C" + line[1:]
        lines.append(line)
    return "\n".join(lines) + "\n"


def hierarchical(cell, text):
    """Whether the cell's subcircuit in the schematic text places another subcircuit of the text.

    The deck's flat mode joins the labels of placed cells into the net names,
    so a port net of a block that also carries a placed cell's label, such as
    A,R1,Y, fails the deck's port check. Deep mode keeps each placed cell's
    labels in its own circuit and compares the block cell by cell."""
    names = {name.lower() for name in SUBCKT.findall(text)}
    inside = False
    for line in text.splitlines():
        words = line.split()
        if not words:
            continue
        if words[0].lower() == ".subckt":
            inside = len(words) > 1 and words[1] == cell
        elif words[0].lower() == ".ends":
            inside = False
        elif inside and words[0][:1] in "xX":
            called = [word for word in words[1:] if "=" not in word]
            if called and called[-1].lower() in names:
                return True
    return False


def subcircuits(text):
    """Subcircuits of the schematic text as {lower-case name: (ports, body lines)}."""
    circuits = {}
    current = None
    for line in text.splitlines():
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        head = words[0].lower()
        if head == ".subckt":
            current = words[1].lower()
            circuits[current] = ([word for word in words[2:] if "=" not in word], [])
        elif head == ".ends":
            current = None
        elif current is not None:
            circuits[current][1].append(line)
    return circuits


def callee(line, circuits):
    """The subcircuit of the text that a call line places, or None."""
    words = line.split()
    if not words or words[0][:1] not in "xX":
        return None
    plain = [word for word in words[1:] if "=" not in word]
    if plain and plain[-1].lower() in circuits:
        return plain[-1].lower()
    return None


def blocks(cell, circuits):
    """Subcircuits below the cell that place subcircuits of their own, in lower case."""
    found = set()
    waiting = [cell.lower()]
    while waiting:
        name = waiting.pop()
        for line in circuits.get(name, ((), []))[1]:
            inner = callee(line, circuits)
            if inner and any(callee(text, circuits) for text in circuits[inner][1]):
                if inner not in found:
                    found.add(inner)
                    waiting.append(inner)
    return found


def inline(name, circuits, flatten):
    """Body of one subcircuit with every call of a block in flatten replaced by the block's own body."""
    lines = []
    for line in circuits[name][1]:
        inner = callee(line, circuits)
        if inner not in flatten:
            lines.append(line)
            continue
        words = line.split()
        instance = words[0]
        nets = [word for word in words[1:] if "=" not in word][:-1]
        ports = dict(zip((port.lower() for port in circuits[inner][0]), nets))
        for text in inline(inner, circuits, flatten):
            parts = text.split()
            last = max(index for index, word in enumerate(parts) if "=" not in word)
            renamed = [parts[0][0] + instance[1:] + "_" + parts[0][1:]]
            for index, word in enumerate(parts[1:], 1):
                if index < last and "=" not in word:
                    renamed.append(ports.get(word.lower(), f"{instance}_{word}"))
                else:
                    renamed.append(word)
            lines.append(" ".join(renamed))
    return lines


def flatten_schematic(cell, text, flatten):
    """The schematic text with the cell's calls of the blocks in flatten inlined."""
    circuits = subcircuits(text)
    out = []
    inside = False
    for line in text.splitlines():
        words = line.split()
        if words and words[0].lower() == ".subckt":
            inside = len(words) > 1 and words[1].lower() == cell.lower()
            out.append(line)
            if inside:
                out += inline(cell.lower(), circuits, flatten)
        elif words and words[0].lower() == ".ends":
            inside = False
            out.append(line)
        elif not inside:
            out.append(line)
    return "\n".join(out) + "\n"


def flatten_layout(gds, cell, flatten, path):
    """Write the layout with the cell's instances of the blocks in flatten dissolved into it.

    Drop the blocks' own labels first, since the cell labels its own ports and
    a block label on a net of another name would join the two names."""
    import klayout.db as db

    layout = db.Layout()
    layout.read(gds)
    for child in layout.each_cell():
        if child.name.lower() not in flatten:
            continue
        for index in layout.layer_indexes():
            shapes = child.shapes(index)
            texts = [shape for shape in shapes.each(db.Shapes.STexts)]
            for shape in texts:
                shapes.erase(shape)
    top = layout.cell(cell)
    while True:
        placed = [instance for instance in top.each_inst() if instance.cell.name.lower() in flatten]
        if not placed:
            break
        for instance in placed:
            instance.flatten(1)
    layout.write(path)


def outcome(log_text):
    """Return (passed, outcome words) from the deck's summary."""
    found = OUTCOME.findall(log_text)
    if not found:
        return False, "no Outcome line in the deck's output"
    last = found[-1]
    return last == PASS_LINE, last


def run_cell(cell, gds, schematic_text, run_dir, python=None):
    """Run the kit's deck on one cell; return (passed, reason)."""
    if not os.path.isfile(gds):
        return False, f"missing layout {gds}"
    os.makedirs(run_dir, exist_ok=True)
    mode = "deep" if hierarchical(cell, schematic_text) else "flat"

    # Dissolve blocks below the cell that place cells of their own. Deep mode
    # takes every tub's p-well up to the top cell, so a block between would
    # carry a pin that its schematic lacks.
    flatten = blocks(cell, subcircuits(schematic_text)) if mode == "deep" else set()
    if flatten:
        schematic_text = flatten_schematic(cell, schematic_text, flatten)
        flat_gds = os.path.join(run_dir, f"{cell}.gds")
        flatten_layout(gds, cell, flatten, flat_gds)
        gds = flat_gds
    cdl = os.path.join(run_dir, f"{cell}.cdl")
    with open(cdl, "w") as handle:
        handle.write(to_cdl(schematic_text))
    command = [python or sys.executable, deck(), f"--layout={gds}", f"--netlist={cdl}",
               f"--run_dir={run_dir}", f"--topcell={cell}", f"--run_mode={mode}"]
    try:
        with klayout_run.private_tmpdir() as environment:
            result = subprocess.run(command, capture_output=True, text=True, timeout=900, env=environment)
    except subprocess.TimeoutExpired:
        return False, "the deck timed out after 900 s"
    text = result.stdout + result.stderr
    with open(os.path.join(run_dir, "run_lvs.out"), "w") as handle:
        handle.write(text)
    passed, words = outcome(text)
    if result.returncode != 0:
        return False, f"the deck exited {result.returncode}: {words}"
    return passed, words


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("cells", nargs="+", help="library cells to compare")
    parser.add_argument("--gds", default="build/gds", help="folder of CELL.gds")
    parser.add_argument("--schematics", default="cells", help="folder of CELL.spice")
    parser.add_argument("--out", default="build/kit_lvs", help="run folder")
    parser.add_argument("--jobs", type=int, default=2, help="cells compared at once")
    args = parser.parse_args(argv)

    # Gather every schematic, since cells instantiate each other
    texts = []
    for name in sorted(os.listdir(args.schematics)) if os.path.isdir(args.schematics) else []:
        if name.endswith(".spice"):
            with open(os.path.join(args.schematics, name)) as handle:
                texts.append(handle.read())
    if not texts:
        print(f"kit lvs: FAIL: no schematics in {args.schematics}", flush=True)
        return 1
    schematic = "\n".join(texts)

    def compare(cell):
        print(f"kit lvs: comparing {cell}", flush=True)
        try:
            passed, reason = run_cell(cell, os.path.join(args.gds, f"{cell}.gds"), schematic,
                                      os.path.join(args.out, cell))
        except (OSError, RuntimeError) as error:
            passed, reason = False, str(error)
        print(f"kit lvs: {cell} {'PASS' if passed else 'FAIL'}: {reason}", flush=True)
        return cell, passed

    # Compare cells side by side, each deck run on one core
    with concurrent.futures.ThreadPoolExecutor(max(1, args.jobs)) as pool:
        results = list(pool.map(compare, args.cells))
    failed = [cell for cell, passed in results if not passed]
    if failed:
        print(f"kit lvs: FAIL: {', '.join(failed)}", flush=True)
        return 1
    print("kit lvs: PASS", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())

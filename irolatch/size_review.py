"""Random-size review of the generators."""

# Run as: python3 -m irolatch.size_review --seed N --count K
#
# Draws K random accepted sizes of every primitive from a fixed seed, builds
# them into build/review/, and judges them with signoff's DRC and LVS. It
# prints a score, cell by cell and in all. It is a review tool and gates
# nothing, since a random draw is a score and not a gate.

import argparse
import json
import os
import random
import subprocess
import sys

from irolatch import klayout_run, kit
from irolatch.primitives import bootstrap, cap_array, cts_pair, stacked_inverter, tub
from irolatch.primitives import switch as sw

OUT = "build/review"
MIM_PER_RUN = 120000.0   # um2; signoff places a run's cells in one GDS, and MIM.gR allows 174,800 um2 a chip
CORNERS = """kind = "analog"
kit = "ihp-sg13g2"
[[corner]]
name = "tt"
process = "tt"
vdd = 0.4
temp = 27
[[corner]]
name = "ss"
process = "ss"
vdd = 0.4
temp = 0
[[corner]]
name = "ff"
process = "ff"
vdd = 0.4
temp = 75
"""


def length(rng, low, high):
    """A random length on the grid between low and high, um."""
    steps = int(round((high - low) / kit.GRID))
    return round(low + rng.randint(0, steps) * kit.GRID, 6)


def draw(seed, count):
    """Random library cells of every primitive, by name, with the MIM area of each."""
    rng = random.Random(seed)
    cells, mim = {}, {}
    for index in range(count):
        # Draw a switch and its pair
        ng = rng.randint(1, sw.MAX_FINGERS)
        size = (length(rng, kit.MOS_MIN_L, sw.MAX_LENGTH), ng,
                round(ng * length(rng, sw.MIN_FINGER, sw.MAX_FINGER), 6), length(rng, sw.MIN_AUX, sw.MAX_AUX))
        cells[f"review_tub{index}"] = tub.library_cell(f"review_tub{index}", sw.Switch.listed("n", size))
        cells[f"review_pair{index}"] = cts_pair.library_cell(
            f"review_pair{index}", (sw.Switch.listed("n", size), sw.Switch.listed("p", size)), f"review_tub{index}")

        # Draw a stage of each body option in turn
        si = stacked_inverter
        stage = si.StackedInverter(length(rng, si.MIN_WIDTH, si.MAX_WIDTH), length(rng, si.MIN_WIDTH, si.MAX_WIDTH),
                                   length(rng, si.MIN_LENGTH, si.MAX_LENGTH), si.BODIES[index % len(si.BODIES)])
        cells[f"review_stage{index}"] = si.library_cell(f"review_stage{index}", stage)

        # Draw a bootstrap cell and an array
        bs = bootstrap
        cell = bs.Bootstrap(length(rng, bs.MIN_CAP, bs.MAX_CAP), length(rng, bs.MIN_CAP, bs.MAX_CAP),
                            length(rng, bs.MIN_WIDTH, bs.MAX_WIDTH), length(rng, bs.MIN_WIDTH, bs.MAX_WIDTH),
                            length(rng, bs.MIN_LENGTH, bs.MAX_LENGTH))
        cells[f"review_bootstrap{index}"] = bs.library_cell(f"review_bootstrap{index}", cell)
        mim[f"review_bootstrap{index}"] = 2 * cell.cap_w * cell.cap_l
        ca = cap_array
        array = ca.CapArray(length(rng, ca.MIN_UNIT_W, ca.MAX_UNIT_W), length(rng, ca.MIN_UNIT_L, ca.MAX_UNIT_L),
                            2 * rng.randint(ca.MIN_UNITS // 2, ca.MAX_UNITS // 2))
        cells[f"review_array{index}"] = ca.library_cell(f"review_array{index}", array)
        mim[f"review_array{index}"] = len(ca.CAPACITORS) * array.units * array.unit_w * array.unit_l
    return cells, mim


def batches(names, mim, limit=MIM_PER_RUN):
    """Split the cells into runs whose MIM stays under the limit; a tub stays with its pair."""
    runs, current, area = [], [], 0.0
    for name in names:
        if name.startswith("review_tub"):
            continue
        group = [name] + ([name.replace("pair", "tub")] if name.startswith("review_pair") else [])
        extra = mim.get(name, 0.0)
        if current and area + extra > limit:
            runs.append(current)
            current, area = [], 0.0
        current += group
        area += extra
    if current:
        runs.append(current)
    return runs


def judge(names, run, report=print):
    """Run signoff's DRC and LVS on one batch; return the failing items by cell."""
    config = os.path.join(OUT, f"review_run{run}.toml")
    with open(config, "w") as handle:
        handle.write(CORNERS + "[library]\ncells = " + json.dumps(names) + "\n"
                     + f'layout = "{OUT}/gds/{{cell}}.gds"\nschematic = "{OUT}/cells/{{cell}}.spice"\n')
    report(f"size review: judging {len(names)} cells in {config}")
    result = subprocess.run(["signoff", "run", config, "--only", "drc,lvs"], capture_output=True, text=True)
    path = os.path.join("build", "signoff", f"review_run{run}", "report.json")
    if not os.path.isfile(path):
        raise RuntimeError(f"signoff wrote no report for {config}:\n{result.stdout[-2000:]}{result.stderr[-2000:]}")
    with open(path) as handle:
        checks = json.load(handle)["checks"]
    failing = {}
    for check in ("drc", "lvs"):
        if check not in checks:
            raise RuntimeError(f"signoff's report for {config} has no {check} check")
        for item in checks[check]["items"]:
            if item["status"] != "pass":
                failing.setdefault(item["name"].split("/")[0], []).append(f"{check} {item['name']}")
    return failing


def main(argv=None):
    parser = argparse.ArgumentParser(description="Random-size review of the generators")
    parser.add_argument("--seed", type=int, required=True)
    parser.add_argument("--count", type=int, default=4, help="random sizes of each primitive")
    args = parser.parse_args(argv)
    cells, mim = draw(args.seed, args.count)

    # Draw the cells and write their netlists
    print(f"size review: drawing {len(cells)} cells, seed {args.seed}", flush=True)
    os.makedirs(os.path.join(OUT, "cells"), exist_ok=True)
    result = klayout_run.run("irolatch/build.py", {"out": os.path.join(OUT, "gds"), "review": f"{args.seed},{args.count}"})
    if result.returncode != 0:
        print("size review: FAIL: the cells could not be drawn", flush=True)
        return 1
    for name, cell in cells.items():
        with open(os.path.join(OUT, "cells", f"{name}.spice"), "w") as handle:
            handle.write(cell.netlist())

    # Judge the batches
    failing = {}
    for run, names in enumerate(batches(list(cells), mim)):
        failing.update(judge(names, run))
    for name in cells:
        print(f"size review: {name} {'FAIL ' + ', '.join(failing[name]) if name in failing else 'pass'}", flush=True)
    passed = len(cells) - len(failing)
    print(f"size review: score {passed} of {len(cells)} cells passed, seed {args.seed}", flush=True)
    return 0 if not failing else 1


if __name__ == "__main__":
    sys.exit(main())

"""Build the library cells."""

# Run as: python3 -m irolatch.klayout_run irolatch/build.py out=build/gds [cells=tub,cts_pair] [review=SEED,COUNT]

import os
import sys

import klayout.db as db

here = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
if here not in sys.path:
    sys.path.insert(0, here)

from irolatch import library  # noqa: E402


def main():
    out = globals().get("out") or os.environ.get("IROLATCH_GDS", "build/gds")
    wanted = globals().get("cells")
    review = globals().get("review")
    if review:
        from irolatch import size_review

        seed, count = (int(word) for word in review.split(","))
        cells = size_review.draw(seed, count)[0]
    else:
        cells = library.CELLS
    names = wanted.split(",") if wanted else list(cells)
    os.makedirs(out, exist_ok=True)
    for name in names:
        print(f"build: drawing {name}", flush=True)
        layout = db.Layout()
        layout.technology_name = "sg13g2"
        cell = cells[name].layout(layout)
        path = os.path.join(out, f"{name}.gds")
        layout.write(path)
        box = cell.dbbox()
        print(f"build: wrote {path}, {box.width():.3f} x {box.height():.3f} um", flush=True)


try:
    main()
except Exception as error:  # report and exit non-zero, since klayout -r swallows the traceback exit code
    import traceback
    traceback.print_exc()
    print(f"build: FAILED: {error}", flush=True)
    sys.exit(1)

"""Render PNG pictures of the library cells."""

# Run as: klayout -zz -r irolatch/pictures.py -rd gds=build/gds -rd out=doc/pictures

import os
import sys

import klayout.lay as lay

here = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
if here not in sys.path:
    sys.path.insert(0, here)

from irolatch import library  # noqa: E402

WIDTH = 900


def render(gds, png, properties):
    view = lay.LayoutView()
    view.load_layout(gds, True)
    if properties:
        view.load_layer_props(properties)
    view.max_hier()
    view.zoom_fit()
    layout = view.cellview(0).layout()
    box = layout.top_cell().dbbox()
    height = max(200, int(WIDTH * box.height() / max(box.width(), 1e-9)))
    view.save_image(png, WIDTH, height)


def main():
    source = globals().get("gds") or "build/gds"
    out = globals().get("out") or "doc/pictures"
    root = os.environ.get("PDK_ROOT", "")
    properties = os.path.join(root, "ihp-sg13g2", "libs.tech", "klayout", "tech", "sg13g2.lyp")
    if not os.path.isfile(properties):
        raise RuntimeError(f"missing layer properties {properties}")
    os.makedirs(out, exist_ok=True)
    for name, cell in library.CELLS.items():
        if not cell.picture:
            continue
        gds = os.path.join(source, f"{name}.gds")
        if not os.path.isfile(gds):
            raise RuntimeError(f"missing layout {gds}; run make gds first")
        png = os.path.join(out, f"{name}.png")
        print(f"pictures: rendering {png}", flush=True)
        render(gds, png, properties)


main()

"""Case generators and in-process runs of the own checks."""

import importlib.util
import os
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))


def load(check):
    """Import tests/cases/CHECK/make_cases.py as a module."""
    path = os.path.join(ROOT, "tests", "cases", check, "make_cases.py")
    spec = importlib.util.spec_from_file_location(f"{check}_cases", path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def run(main, label, capsys, *arguments):
    """Run a check's main in this process and return its exit code and output."""
    print(f"test: {label} {' '.join(str(argument) for argument in arguments)}", flush=True)
    code = main([str(argument) for argument in arguments])
    output = capsys.readouterr().out
    print(output, flush=True)
    return code, output


def last_line(output):
    """The last line a check printed."""
    lines = output.strip().splitlines()
    assert lines, "the check printed nothing"
    return lines[-1]


def command(module, *arguments, timeout, cwd=ROOT):
    """Run a check as a command and return its exit code and output."""
    environment = dict(os.environ, PYTHONPATH=ROOT)
    print(f"test: running python3 -m {module} {' '.join(arguments)}", flush=True)
    result = subprocess.run([sys.executable, "-m", module, *arguments], cwd=cwd,
                            env=environment, capture_output=True, text=True, timeout=timeout)
    print(result.stdout + result.stderr, flush=True)
    return result.returncode, result.stdout


def off_grid(path):
    """Corner points of every shape of a built layout that lie off the kit's grid, and the top cell's box in um.

    Also return the top cell's lower-left corner, which every generator puts at
    the origin."""
    import klayout.db as db

    from irolatch import kit

    layout = db.Layout()
    layout.read(str(path))
    top = layout.top_cell()
    box = top.bbox()
    step = kit.dbu(kit.GRID)
    off = []
    for index in layout.layer_indexes():
        shapes = top.begin_shapes_rec(index)
        while not shapes.at_end():
            shape = shapes.shape()
            if shape.is_box() or shape.is_polygon() or shape.is_path():
                polygon = shape.polygon.transformed(shapes.trans())
                off += [(layout.get_info(index), point) for point in polygon.each_point_hull()
                        if point.x % step or point.y % step]
            shapes.next()
    size = (box.width() * layout.dbu, box.height() * layout.dbu)
    return off, size, (box.left, box.bottom)


def draw(names, out, timeout=1200):
    """Draw library cells into a folder with irolatch/build.py and return the folder."""
    from irolatch import klayout_run

    print(f"test: drawing {','.join(names)} into {out}", flush=True)
    result = klayout_run.run(os.path.join(ROOT, "irolatch", "build.py"), {"out": out, "cells": ",".join(names)},
                             cwd=ROOT, timeout=timeout, capture=True)
    assert result.returncode == 0, result.stdout + result.stderr
    return out


def read_top(path):
    """A built layout and its top cell."""
    import klayout.db as db

    layout = db.Layout()
    layout.read(str(path))
    return layout, layout.top_cell()

"""GDS reading for the own checks and generators."""

import os


class GdsError(Exception):
    """A file or cell that cannot be read."""


def read_cell(path, cell_name=None):
    """Read one GDS file and return its layout and the named or single top cell."""
    if not os.path.exists(path):
        raise GdsError(f"{path} does not exist")
    if not os.path.isfile(path):
        raise GdsError(f"{path} is not a file")
    if os.path.getsize(path) == 0:
        raise GdsError(f"{path} is empty")
    import klayout.db as db  # import here, so that a caller can report a missing module itself

    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise GdsError(f"{path} cannot be read ({str(error).strip()})") from None
    if cell_name:
        cell = layout.cell(cell_name)
        if cell is None:
            raise GdsError(f"{path} has no cell named {cell_name}")
        return layout, cell
    tops = layout.top_cells()
    if not tops:
        raise GdsError(f"{path} has no top cell")
    if len(tops) > 1:
        names = ", ".join(sorted(top.name for top in tops))
        raise GdsError(f"{path} has {len(tops)} top cells ({names}), name one with --cell")
    return layout, tops[0]


def flat(layout, cell, layer):
    """Merged shapes of one (layer, datatype) in the cell and below it."""
    import klayout.db as db

    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index)).merged()

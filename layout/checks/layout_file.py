"""One top cell of a GDS file, read with KLayout's Python."""

import os

import klayout.db as kdb


class LayoutError(Exception):
    pass


def read_top(path, cell_name=None):
    if not os.path.isfile(path):
        raise LayoutError(f"layout file not found: {path}")
    layout = kdb.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise LayoutError(f"cannot read {path}: {error}")

    if cell_name:
        cell = layout.cell(cell_name)
        if cell is None:
            raise LayoutError(f"no cell named {cell_name} in {path}")
        return layout, cell
    tops = layout.top_cells()
    if not tops:
        raise LayoutError(f"no cells in {path}")
    if len(tops) > 1:
        names = ", ".join(sorted(cell.name for cell in tops))
        raise LayoutError(f"several top cells ({names}), name one with --cell")
    return layout, tops[0]

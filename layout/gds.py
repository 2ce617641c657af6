# ----------------------------------------------------------------------------
# gds.py    reads a GDS with exactly one top cell
# ----------------------------------------------------------------------------

import klayout.db as kdb


class Unreadable(Exception):
    pass


def read_top(path):
    """The layout and its single top cell, or Unreadable."""
    layout = kdb.Layout()
    try:
        with open(path, "rb") as handle:
            if not handle.read(1):
                raise Unreadable("empty file")
        layout.read(path)
    except (OSError, RuntimeError) as error:
        raise Unreadable(str(error).split(" in Layout.read")[0]) from None
    tops = layout.top_cells()
    if len(tops) != 1:
        names = ", ".join(cell.name for cell in tops[:3]) + (", ..." if len(tops) > 3 else "")
        raise Unreadable(f"expected one top cell, found {len(tops)} {names}")
    return layout, tops[0]

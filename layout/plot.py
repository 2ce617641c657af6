#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# plot.py    datasheet pictures of the drawn cells
# ----------------------------------------------------------------------------
# python3 layout/plot.py CELL ...

import os
import sys
from pathlib import Path

import klayout.db as kdb
import klayout.lay as klay

ROOT = Path(__file__).resolve().parent.parent
LONGEST = 800        # px, the longer side
MAX_BYTES = 150_000
MARGIN = 0.03        # of the cell's size, on each side
BACKGROUND = "#000000"

# Wells, implants and markers are drawn as outlines: their stipples hide the
# devices at this scale and would more than double the file.
OUTLINED = {(31, 0), (46, 21), (14, 0), (7, 0), (44, 0), (28, 0), (111, 0)}
HOLLOW = 1           # the hollow pattern's index in KLayout's dither list


def layer_properties():
    kit = os.environ.get("PDK_ROOT")
    if not kit:
        raise SystemExit("plot.py: PDK_ROOT is not set")
    path = Path(kit) / "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"
    if not path.is_file():
        raise SystemExit(f"plot.py: no layer properties at {path}")
    return path


def plot(cell, properties):
    gds = ROOT / "build/layout" / f"{cell}.gds"
    png = ROOT / "doc" / f"layout_{cell}.png"
    if not gds.is_file():
        raise SystemExit(f"plot.py: {gds.relative_to(ROOT)} not found (run make layout)")

    view = klay.LayoutView()
    view.set_config("background-color", BACKGROUND)
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    try:
        index = view.load_layout(str(gds), True)
    except RuntimeError as error:
        raise SystemExit(f"plot.py: {gds.relative_to(ROOT)} cannot be read: "
                         f"{str(error).split(' in LayoutViewBase')[0]}") from None
    layout = view.cellview(index).layout()
    tops = layout.top_cells()
    if len(tops) != 1 or tops[0].name != cell:
        raise SystemExit(f"plot.py: {gds.relative_to(ROOT)} has no single top cell {cell}")
    view.cellview(index).cell = tops[0]
    view.load_layer_props(str(properties))
    view.max_hier()
    layers = view.begin_layers()
    while not layers.at_end():
        shown = layers.current()
        if (shown.source_layer, shown.source_datatype) in OUTLINED:
            shown.dither_pattern = HOLLOW
            view.set_layer_properties(layers, shown)
        layers.next()

    box = tops[0].dbbox()
    if box.empty():
        raise SystemExit(f"plot.py: cell {cell} is empty")
    frame = box.enlarged(box.width() * MARGIN, box.height() * MARGIN)
    scale = LONGEST / max(frame.width(), frame.height())
    width, height = round(frame.width() * scale), round(frame.height() * scale)
    view.zoom_box(frame)
    view.save_image_with_options(str(png), width, height, 0, 0, 0, kdb.DBox(), False)

    size = png.stat().st_size
    if size > MAX_BYTES:
        png.unlink()
        raise SystemExit(f"plot.py: {png.relative_to(ROOT)} is {size} bytes, over {MAX_BYTES}")
    print(f"{png.relative_to(ROOT)}: {width} x {height} px, {size} bytes")


def main(cells):
    if not cells:
        raise SystemExit("usage: python3 layout/plot.py CELL ...")
    properties = layer_properties()
    for cell in cells:
        plot(cell, properties)


if __name__ == "__main__":
    main(sys.argv[1:])

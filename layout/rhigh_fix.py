#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# rhigh_fix.py    adds nSD and EXTBlock to Magic's rhigh resistors
# ----------------------------------------------------------------------------
# Magic writes an rhigh exactly like an rppd, without nSD and EXTBlock, so
# only the generator cell's name (rhigh...) tells them apart. The merged pSD
# over each body is what the kit's deck wants of both layers (Rhi.b, Rhi.c,
# Rhi.e), so it is copied to them in the top cell.

import sys

import klayout.db as kdb

from gds import Unreadable as Unusable, read_top

ACTIV, PSD, NSD, EXTBLOCK, POLYRES = (1, 0), (14, 0), (7, 0), (111, 0), (128, 0)


# ----------------------------------------------------------------------------
# reading
# ----------------------------------------------------------------------------

def flat(layout, top, spec):
    index = layout.find_layer(*spec)
    if index is None:
        return kdb.Region()
    return kdb.Region(top.begin_shapes_rec(index))


def where(layout, box):
    centre = box.center()
    return f"x={centre.x * layout.dbu:.3f} y={centre.y * layout.dbu:.3f}"


def resistor_bodies(layout, top):
    """PolyRes bodies in rhigh cells, and those in cells of no known generator."""
    rhigh, unknown = kdb.Region(), []
    index = layout.find_layer(*POLYRES)
    if index is None:
        return rhigh, unknown
    shapes = top.begin_shapes_rec(index)
    while not shapes.at_end():
        name = layout.cell(shapes.cell_index()).name
        body = shapes.shape().polygon.transformed(shapes.trans())
        if name.startswith("rhigh"):
            rhigh.insert(body)
        elif not name.startswith("rppd"):
            unknown.append((name, body))
        shapes.next()
    return rhigh.merged(), unknown


# ----------------------------------------------------------------------------
# fixing
# ----------------------------------------------------------------------------

def fix(path):
    """Adds the layers in place and returns the number of bodies fixed."""
    layout, top = read_top(path)
    rhigh, unknown = resistor_bodies(layout, top)
    psd = flat(layout, top, PSD).merged()
    marked = flat(layout, top, NSD) & flat(layout, top, EXTBLOCK)

    # a body that already has both layers (a fixed file, a kit PCell) is kept
    for name, body in unknown:
        if not (kdb.Region(body) & psd).is_empty() and (kdb.Region(body) - marked).count():
            raise Unusable(f"resistor body at {where(layout, body.bbox())} in cell {name}, "
                           "which is no rhigh or rppd generator cell")
    bare = rhigh - marked
    if bare.is_empty():
        return 0
    bodies = rhigh.interacting(bare)

    pieces = psd.interacting(bodies)
    uncovered = bodies.not_inside(pieces)
    if not uncovered.is_empty():
        raise Unusable(f"rhigh body at {where(layout, uncovered.bbox())} is not inside pSD")
    shared = pieces.interacting(flat(layout, top, ACTIV))
    if not shared.is_empty():
        raise Unusable(f"pSD over an rhigh at {where(layout, shared.bbox())} also covers Activ")

    for spec in (NSD, EXTBLOCK):
        top.shapes(layout.layer(*spec)).insert(pieces)
    layout.write(path)
    return bodies.count()


def main(argv):
    if len(argv) != 1 or argv[0].startswith("-"):
        print("usage: rhigh_fix.py CELL.gds", file=sys.stderr)
        return 2
    path = argv[0]
    try:
        count = fix(path)
    except Unusable as error:
        print(f"error: {path}: {error}", file=sys.stderr)
        return 2
    if count:
        print(f"rhigh_fix: {path}: rhigh bodies given nSD and EXTBlock: {count}")
    else:
        print(f"rhigh_fix: {path}: no bare rhigh, file left unchanged")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))

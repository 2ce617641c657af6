#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# rules.py    two IHP SG13G2 layout rules, measured by the project itself
# ----------------------------------------------------------------------------

import math
import sys

import klayout.db as kdb

import gds
from gds import Unreadable

# Layers and their derivations follow the kit's deck: N+ is Activ without pSD
# or nSD:block in PWell, and a tie is contacted pSD Activ in PWell.
ACTIV, CONT, NSD_BLOCK, PSD = (1, 0), (6, 0), (7, 21), (14, 0)
NWELL, PWELL_BLOCK, DIGISUB, IND = (31, 0), (46, 21), (60, 0), (27, 0)
METALS = {"M1": (8, 0), "M2": (10, 0), "M3": (30, 0), "M4": (50, 0),
          "M5": (67, 0), "TM2": (134, 0)}

LU_B = 20.0  # um, N+ to the nearest tie
# rule, layer, line wider than (um), parallel run more than (um), min space (um)
WIDE_RULES = [("M1.e", "M1", 0.30, 1.0, 0.22), ("M1.f", "M1", 10.0, 10.0, 0.60)]
for _n in "2345":
    WIDE_RULES += [(f"M{_n}.e", f"M{_n}", 0.39, 1.0, 0.24),
                   (f"M{_n}.f", f"M{_n}", 10.0, 10.0, 0.60)]
WIDE_RULES += [("TM2.bR", "TM2", 5.0, 50.0, 5.0)]


def read_top(path):
    """The layout and its single top cell on a 1 nm grid, or Unreadable."""
    layout, top = gds.read_top(path)
    factor = round(layout.dbu / 0.001)
    if factor > 1:  # a 1 nm grid, so that half of each width limit is on it
        layout.scale_and_snap(top, 1, factor, 1)
        layout.dbu = 0.001
    return layout, top


def lub(layer, um):
    """Parts of N+ in PWell farther than LU_B from a contacted ptap."""
    not_pwell = layer(NWELL) + layer(PWELL_BLOCK)
    digisub = layer(DIGISUB)
    not_pwell += digisub - digisub.sized(-um(0.001))
    activ, psd = layer(ACTIV), layer(PSD)
    nplus = activ - psd - layer(NSD_BLOCK) - not_pwell
    ptap = (activ & psd) - not_pwell
    ties = ptap.overlapping(layer(CONT))
    # a 128-gon that holds the disc of radius LU_B, its flat sides facing
    # x and y (at most 6 nm beyond the disc, at its corners)
    sides = 128
    radius = um(LU_B) / math.cos(math.pi / sides)
    angles = [2 * math.pi * (i + 0.5) / sides for i in range(sides)]
    disc = kdb.Polygon([kdb.Point(round(radius * math.cos(a)), round(radius * math.sin(a)))
                        for a in angles])
    near = ties.minkowski_sum(disc) if not ties.is_empty() else kdb.Region()
    far = (nplus - near).merged()
    return [(poly.bbox(), f"N+ part {poly.bbox().width() / um(1):.3f} x "
             f"{poly.bbox().height() / um(1):.3f} um farther than {LU_B:g} um "
             f"from a contacted ptap") for poly in far.each()]


def spacing(layer, um):
    """Edge pairs beside wide metal closer than the wide-metal rules allow."""
    found = []
    for rule, name, width, run, space in WIDE_RULES:
        metal = layer(METALS[name]).merged()
        core = metal - layer(IND) if name == "TM2" else metal
        half = um(width / 2)
        wide = core.sized(-half).sized(half)  # parts wider than `width`
        # unshielded, as a wide line's own edges would shield it from a wide
        # neighbour; a gap with metal inside it is dropped below instead
        pairs = metal.separation_check(wide, um(space), False, kdb.Metrics.Projection,
                                       None, um(run) + 1, None, False)
        seen = set()
        for pair in pairs.each():
            key = tuple(sorted((str(pair.first), str(pair.second))))
            if key in seen or not (kdb.Region(pair.polygon(0)) & metal).is_empty():
                continue  # the same gap seen from its other side, or shielded
            seen.add(key)
            run_um = min(pair.first.length(), pair.second.length()) / um(1)
            found.append((pair.bbox(), rule, f"space {pair.distance() / um(1):.3f} um < "
                          f"{space:g} um over {run_um:.3f} um beside a line wider than {width:g} um"))
    return found


def check(path):
    """Count lines and violation lines for one file."""
    layout, top = read_top(path)

    def layer(spec):
        index = layout.find_layer(*spec)
        return kdb.Region() if index is None else kdb.Region(top.begin_shapes_rec(index))

    def um(value):
        return round(value / layout.dbu)

    cell = top.name
    has = {name: not layer(spec).is_empty() for name, spec in METALS.items()}
    has["Activ"] = not layer(ACTIV).is_empty()
    if not any(has.values()):
        raise Unreadable(f"cell {cell} has no Activ and no metal")
    if cell.startswith("ambrel_") and not (has["Activ"] and has["M1"]):
        raise Unreadable(f"cell {cell} is a circuit but has no "
                         + ("Activ" if not has["Activ"] else "Metal1"))
    lines = []
    lu = lub(layer, um)
    sp = spacing(layer, um)
    lines.append(f"lub_{cell} = {len(lu)}")
    lines.append(f"spacing_{cell} = {len(sp)}")
    marks = [("LU.b", box, what) for box, what in lu] + [(rule, box, what) for box, rule, what in sp]
    for rule, box, what in sorted(marks, key=lambda m: (m[0], m[1].center().x, m[1].center().y)):
        centre = box.center()
        lines.append(f"violation {rule} {cell} x={centre.x * layout.dbu:.3f} "
                     f"y={centre.y * layout.dbu:.3f} {what}")
    return lines, len(lu) + len(sp)


def main(argv):
    strict = "--strict" in argv
    paths = [arg for arg in argv if arg != "--strict"]
    if not paths or any(path.startswith("-") for path in paths):
        print("usage: rules.py [--strict] CELL.gds ...", file=sys.stderr)
        return 2
    unread = found = 0
    for path in paths:
        try:
            lines, count = check(path)
        except Unreadable as error:
            print(f"error: {path}: {error}", file=sys.stderr)
            unread += 1
            continue
        print("\n".join(lines))
        found += count
    if unread:
        print(f"error: {unread} of {len(paths)} files not read, no counts for them", file=sys.stderr)
        return 2
    return 1 if strict and found else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))

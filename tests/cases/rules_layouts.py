#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# rules_layouts.py    known-answer layouts for layout/rules.py
# ----------------------------------------------------------------------------
# Each .expect file holds `cell NAME`, `count lub N`, `count spacing N` and a
# `violation RULE X Y` line for each violation (um, 0.5 um tolerance), or the
# single word `error` when rules.py must refuse the file.

import pathlib
import random
import sys

import klayout.db as kdb

LAYERS = {"Activ": (1, 0), "Cont": (6, 0), "nSD:block": (7, 21), "pSD": (14, 0),
          "NWell": (31, 0), "M1": (8, 0), "M2": (10, 0), "M3": (30, 0), "TM2": (134, 0)}


class Case:
    def __init__(self, name, cell=None):
        self.name, self.lines = name, [f"cell {cell or name}"]
        self.layout = kdb.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell(cell or name)

    def box(self, layer, x1, y1, x2, y2):
        self.top.shapes(self.layout.layer(*LAYERS[layer])).insert(kdb.DBox(x1, y1, x2, y2))

    def tie(self, x, y, contact=True):
        """A 1 x 1 um ptap with its lower left corner at x, y."""
        self.box("Activ", x, y, x + 1, y + 1)
        self.box("pSD", x - 0.2, y - 0.2, x + 1.2, y + 1.2)
        if contact:
            self.box("Cont", x + 0.42, y + 0.42, x + 0.58, y + 0.58)

    def expect(self, lub, spacing, *violations):
        self.lines += [f"count lub {lub}", f"count spacing {spacing}"]
        self.lines += [f"violation {rule} {x:g} {y:g}" for rule, x, y in violations]

    def write(self, folder):
        self.layout.write(str(folder / f"{self.name}.gds"))
        (folder / f"{self.name}.expect").write_text("\n".join(self.lines) + "\n")


def clean():
    """Everything legal, and shapes that the rules must leave alone."""
    c = Case("rules_clean")
    c.tie(0, 0)
    c.box("Activ", 15, 0, 17, 1)                 # N+ 14 um from the tie
    c.box("NWell", 58, -2, 64, 3)                # N+ in NWell is no N+ in PWell
    c.box("Activ", 60, 0, 62, 1)
    c.box("Activ", 60, 10, 62, 11)               # N+ under nSD:block is not N+
    c.box("nSD:block", 59.8, 9.8, 62.2, 11.2)
    c.box("M1", 0, 20, 1, 25)                    # wide M1, neighbour at 0.22 over 5 um
    c.box("M1", 1.22, 20, 1.38, 25)
    c.box("M1", 5, 20, 6, 21)                    # wide M1, neighbour at 0.19, run only 1 um
    c.box("M1", 6.19, 20, 6.35, 21)
    c.box("M1", 10, 20, 10.3, 25)                # 0.3 um is not wider than 0.3: narrow pair
    c.box("M1", 10.49, 20, 10.69, 25)            # at 0.19 over 5 um
    c.box("M2", 0, 30, 1, 35)                    # wide M2, neighbour at 0.24 over 5 um
    c.box("M2", 1.24, 30, 1.44, 35)
    c.box("M2", 10, 30, 22, 42)                  # 12 um wide M2, neighbour at 0.6 over 12 um
    c.box("M2", 22.6, 30, 23, 42)
    c.box("TM2", 0, 50, 6, 110)                  # 6 um wide TM2 at 5 um over 60 um
    c.box("TM2", 11, 50, 17, 110)
    c.box("TM2", 30, 50, 36, 100)                # at 4 um, but run only 50 um
    c.box("TM2", 40, 50, 46, 100)
    c.expect(0, 0)
    return c


def lub_far():
    c = Case("rules_lub_far")
    c.tie(0, 0)
    c.box("Activ", 10, 0, 11, 1)                 # 9 um from the tie: fine
    c.box("Activ", 26, 0, 27, 1)                 # 25 um from the nearest tie
    c.tie(60, 0)                                 # 33 um on the other side
    c.expect(1, 0, ("LU.b", 26.5, 0.5))
    return c


def lub_part():
    """One N+ strip, 10 to 30 um from the tie: only the far part counts."""
    c = Case("rules_lub_part")
    c.tie(0, 0)
    c.box("Activ", 11, 0, 31, 1)
    c.expect(1, 0, ("LU.b", 26, 0.5))
    return c


def lub_false_ties():
    """Near the N+ sit an uncontacted ptap and a contacted P+ in NWell."""
    c = Case("rules_lub_false_ties")
    c.tie(0, 0)
    c.tie(24, 3, contact=False)
    c.tie(29, 3)
    c.box("NWell", 28, 2, 31, 5)
    c.box("Activ", 26, 0, 27, 1)
    c.expect(1, 0, ("LU.b", 26.5, 0.5))
    return c


def m1_wide():
    c = Case("rules_m1_wide")
    c.box("M1", 0, 0, 1, 2)
    c.box("M1", 1.2, 0, 1.36, 2)                 # 0.2 um over a 2 um run
    c.expect(0, 1, ("M1.e", 1.1, 1))
    return c


def m3_wide():
    c = Case("rules_m3_wide")
    c.box("M3", 0, 0, 1, 3)
    c.box("M3", 1.23, 0, 1.43, 3)                # 0.23 um over a 3 um run
    c.expect(0, 1, ("M3.e", 1.115, 1.5))
    return c


def m2_very_wide():
    c = Case("rules_m2_very_wide")
    c.box("M2", 0, 0, 11, 12)
    c.box("M2", 11.5, 0, 12, 12)                 # 0.5 um over a 12 um run
    c.expect(0, 1, ("M2.f", 11.25, 6))
    return c


def tm2_wide():
    c = Case("rules_tm2_wide")
    c.box("TM2", 0, 0, 6, 60)
    c.box("TM2", 10, 0, 16, 60)                  # both 6 um wide, 4 um over 60 um
    c.expect(0, 1, ("TM2.bR", 8, 30))
    return c


def m1_shielded():
    """A narrow line between a 12 um line and a far one shields the far one."""
    c = Case("rules_m1_shielded")
    c.box("M1", 0, 0, 12, 12)
    c.box("M1", 12.22, 0, 12.38, 12)             # 0.22 um: M1.f, not M1.e
    c.box("M1", 12.56, 0, 12.72, 12)             # 0.56 um from the wide line, behind it
    c.expect(0, 1, ("M1.f", 12.11, 6))
    return c


def two_sizes(name, mirrored):
    """Two violations of each rule, different in size, in either order."""
    c = Case(name)
    m1 = [(0, 0.19), (20, 0.21)]                 # (x of the wide line, gap)
    nplus = [(25, 26), (80, 81)]                 # 24 um and 29 um from the tie
    if mirrored:
        m1 = [(0, 0.21), (20, 0.19)]
        nplus = [(20, 21), (75, 76)]             # 29 um and 24 um from the tie
    c.tie(50, 50)
    found = []
    for x1, x2 in (reversed(nplus) if mirrored else nplus):
        c.box("Activ", x1, 50, x2, 51)
        found.append(("LU.b", (x1 + x2) / 2, 50.5))
    for x, gap in (reversed(m1) if mirrored else m1):
        c.box("M1", x, 0, x + 1, 2)
        c.box("M1", x + 1 + gap, 0, x + 1.16 + gap, 2)
        found.append(("M1.e", x + 1 + gap / 2, 1))
    c.expect(2, 2, *found)
    return c


def ambrel_no_activ():
    """Named as a circuit cell, but holds metal only."""
    c = Case("rules_ambrel_no_activ", cell="ambrel_stage1")
    c.box("M1", 0, 0, 1, 2)
    c.lines = ["error"]
    return c


def nothing_to_measure():
    c = Case("rules_nothing_to_measure")
    c.box("NWell", 0, 0, 5, 5)
    c.lines = ["error"]
    return c


def main():
    if len(sys.argv) != 2:
        print("usage: rules_layouts.py FOLDER")
        return 2
    folder = pathlib.Path(sys.argv[1])
    folder.mkdir(parents=True, exist_ok=True)
    for case in (clean(), lub_far(), lub_part(), lub_false_ties(), m1_wide(), m3_wide(),
                 m2_very_wide(), tm2_wide(), m1_shielded(), two_sizes("rules_order_ab", False),
                 two_sizes("rules_order_ba", True), ambrel_no_activ(), nothing_to_measure()):
        case.write(folder)
    # files that cannot be read: random bytes, nothing at all, no cell, no file
    (folder / "rules_garbled.gds").write_bytes(random.Random(7).randbytes(4096))
    (folder / "rules_empty.gds").write_bytes(b"")
    kdb.Layout().write(str(folder / "rules_no_top.gds"))
    (folder / "rules_missing.gds").unlink(missing_ok=True)
    for name in ("garbled", "empty", "no_top", "missing"):
        (folder / f"rules_{name}.expect").write_text("error\n")
    return 0


if __name__ == "__main__":
    sys.exit(main())

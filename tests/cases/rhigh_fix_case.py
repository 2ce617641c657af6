#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# rhigh_fix_case.py    known-answer cases for layout/rhigh_fix.py
# ----------------------------------------------------------------------------
# python3 tests/cases/rhigh_fix_case.py
#
# Each case writes a small GDS into build/rhigh_fix_case, runs the fix on it
# and compares the result with the answer worked out by hand. The resistor
# is the one Magic writes for an rhigh of w=1u l=4u, with its layers as
# Magic gives them.

import filecmp
import pathlib
import shutil
import subprocess
import sys

import klayout.db as kdb

ROOT = pathlib.Path(__file__).resolve().parent.parent.parent
FIX = ROOT / "layout" / "rhigh_fix.py"
WORK = ROOT / "build" / "rhigh_fix_case"

# Magic's rhigh w=1u l=4u: layer and box in um
RESISTOR = [((5, 0), (0, 0, 1, 4.86)),
            ((128, 0), (0, 0.43, 1, 4.43)),
            ((52, 0), (0, 0.43, 1, 4.43)),
            ((28, 0), (-0.2, 0.43, 1.2, 4.43)),
            ((14, 0), (-0.18, -0.18, 1.18, 5.04)),
            ((6, 0), (0.41, 0.07, 0.57, 0.23)),
            ((6, 0), (0.41, 4.63, 0.57, 4.79)),
            ((8, 0), (0.02, 0.045, 0.98, 0.255)),
            ((8, 0), (0.02, 4.605, 0.98, 4.815))]
NSD, EXTBLOCK = (7, 0), (111, 0)


# ----------------------------------------------------------------------------
# layouts
# ----------------------------------------------------------------------------

def new_layout():
    layout = kdb.Layout()
    layout.dbu = 0.001
    return layout, layout.create_cell("case")


def paint(layout, cell, shapes):
    for spec, box in shapes:
        cell.shapes(layout.layer(*spec)).insert(kdb.DBox(*box))


def resistor_cell(layout, name):
    cell = layout.create_cell(name)
    paint(layout, cell, RESISTOR)
    return cell


def place(top, cell, x, y):
    top.insert(kdb.DCellInstArray(cell.cell_index(), kdb.DTrans(kdb.DVector(x, y))))


def write(layout, name):
    path = WORK / f"{name}.gds"
    layout.write(str(path))
    return path


def boxes(path, spec):
    """Merged boxes of one layer in the top cell's own shapes, in um."""
    layout = kdb.Layout()
    layout.read(str(path))
    index = layout.find_layer(*spec)
    if index is None:
        return []
    region = kdb.Region(layout.top_cell().shapes(index)).merged()
    return sorted(tuple(round(v, 3) for v in (box.left, box.bottom, box.right, box.top))
                  for box in (poly.bbox().to_dtype(layout.dbu) for poly in region.each()))


def run(path):
    return subprocess.run([sys.executable, str(FIX), str(path)],
                          capture_output=True, text=True, timeout=120)


# ----------------------------------------------------------------------------
# cases
# ----------------------------------------------------------------------------

def one_rhigh():
    layout, top = new_layout()
    place(top, resistor_cell(layout, "rhigh_TEST"), 10, 20)
    path = write(layout, "one_rhigh")
    if run(path).returncode != 0:
        return "the fix failed"
    wanted = [(9.82, 19.82, 11.18, 25.04)]
    for spec in (NSD, EXTBLOCK):
        if boxes(path, spec) != wanted:
            return f"{spec} is {boxes(path, spec)}, expected {wanted}"
    kept = path.with_name("one_rhigh_kept.gds")
    shutil.copy(path, kept)
    if run(path).returncode != 0 or not filecmp.cmp(path, kept, shallow=False):
        return "a second run changed the fixed file"
    return None


def bridged_pair():
    # Magic bridges the pSD of resistors 0.4 um apart in the parent cell
    layout, top = new_layout()
    cell = resistor_cell(layout, "rhigh_TEST")
    place(top, cell, 0, 0)
    place(top, cell, 1.4, 0)
    paint(layout, top, [((14, 0), (1.18, -0.18, 1.22, 5.04))])
    path = write(layout, "bridged_pair")
    if run(path).returncode != 0:
        return "the fix failed"
    wanted = [(-0.18, -0.18, 2.58, 5.04)]
    for spec in (NSD, EXTBLOCK):
        if boxes(path, spec) != wanted:
            return f"{spec} is {boxes(path, spec)}, expected {wanted}"
    return None


def unchanged(name, build):
    layout, top = new_layout()
    build(layout, top)
    path = write(layout, name)
    before = path.with_name(f"{name}_before.gds")
    shutil.copy(path, before)
    result = run(path)
    if result.returncode != 0:
        return f"exit {result.returncode}: {result.stderr.strip()}"
    if not filecmp.cmp(path, before, shallow=False):
        return "the file was rewritten"
    return None


def no_rhigh():
    return unchanged("no_rhigh", lambda layout, top: paint(layout, top, [((8, 0), (0, 0, 5, 1))]))


def rppd_only():
    return unchanged("rppd_only", lambda layout, top: place(top, resistor_cell(layout, "rppd_TEST"), 0, 0))


def refused(path, what):
    result = run(path)
    if result.returncode == 0:
        return f"{what} was accepted"
    if "error:" not in result.stderr:
        return f"{what} gave no error message"
    return None


def flat_body():
    layout, top = new_layout()
    paint(layout, top, RESISTOR)
    return refused(write(layout, "flat_body"), "a body outside a generator cell")


def missing_file():
    return refused(WORK / "absent.gds", "a missing file")


def empty_file():
    path = WORK / "empty.gds"
    path.write_bytes(b"")
    return refused(path, "an empty file")


def garbled_file():
    path = WORK / "garbled.gds"
    path.write_bytes(b"\x00\x06\x00\x02\x02\x58this is no stream")
    return refused(path, "a garbled file")


CASES = [one_rhigh, bridged_pair, no_rhigh, rppd_only, flat_body,
         missing_file, empty_file, garbled_file]


def main():
    shutil.rmtree(WORK, ignore_errors=True)
    WORK.mkdir(parents=True)
    failed = 0
    for case in CASES:
        problem = case()
        if problem:
            failed += 1
            print(f"FAIL {case.__name__}: {problem}")
        else:
            print(f"pass {case.__name__}")
    print(f"{len(CASES) - failed} of {len(CASES)} rhigh_fix cases pass")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())

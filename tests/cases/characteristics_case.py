#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# characteristics_case.py    known-answer cases for doc/characteristics.py
# ----------------------------------------------------------------------------
# python3 tests/cases/characteristics_case.py

import pathlib
import shutil
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent.parent
SCRIPT = ROOT / "doc" / "characteristics.py"
WORK = ROOT / "build" / "characteristics_case"

CONFIG = '''
[[spec]]
name = "low"
figure = "b.low"
max = 5
unit = "%"

[[spec]]
name = "high"
figure = "b.high"
min = 55
unit = "deg"

[[spec]]
name = "band"
figure = "b.band"
min = -42
max = -38
unit = "V/V"
'''

HEADER = "row,where,value,unit,netlist\n"

# samples of the same corner in both orders; the band's worst is the one
# nearer either bound
FORWARD = HEADER + """low,typ sample 1,1.5,%,extracted
low,typ sample 2,4.5,%,extracted
high,typ,70,deg,extracted
high,slow_cold,60,deg,extracted
high,fast_hot,80,deg,extracted
band,typ,-40.4,V/V,extracted
band,slow_cold,-41.5,V/V,extracted
band,fast_hot,-38.4,V/V,extracted
"""
BACKWARD = HEADER + """low,typ sample 2,4.5,%,extracted
low,typ sample 1,1.5,%,extracted
high,fast_hot,80,deg,extracted
high,slow_cold,60,deg,extracted
high,typ,70,deg,extracted
band,fast_hot,-38.4,V/V,extracted
band,slow_cold,-41.5,V/V,extracted
band,typ,-40.4,V/V,extracted
"""


def run(values, *extra):
    path = WORK / "values.csv"
    path.write_text(values)
    return subprocess.run([sys.executable, str(SCRIPT), str(path), str(WORK / "config.toml"), *extra],
                          capture_output=True, text=True, timeout=60)


def row(output, name):
    for line in output.splitlines():
        if line.split()[:1] == [name]:
            return line.split()
    raise AssertionError(f"no row {name}")


def worst_picked(values):
    result = run(values)
    if result.returncode != 0:
        raise AssertionError(result.stderr.strip())
    if row(result.stdout, "low")[3:4] != ["4.5"]:
        raise AssertionError(f"low: {row(result.stdout, 'low')}")
    if row(result.stdout, "high")[3:6] != ["70", "60", "80"]:
        raise AssertionError(f"high: {row(result.stdout, 'high')}")
    if row(result.stdout, "band")[5:8] != ["-40.4", "-41.5", "-38.4"]:
        raise AssertionError(f"band: {row(result.stdout, 'band')}")


def forward():
    worst_picked(FORWARD)


def backward():
    worst_picked(BACKWARD)


def garbled():
    if run(FORWARD.replace("-41.5", "-41.5x")).returncode == 0:
        raise AssertionError("a garbled value was accepted")


def missing_row():
    if run(HEADER + "low,typ,1,%,extracted\n").returncode == 0:
        raise AssertionError("a run without the band row was accepted")


def check_differs():
    table = WORK / "table.rst"
    table.write_text(run(FORWARD).stdout)
    if run(BACKWARD, "--check", str(table)).returncode != 0:
        raise AssertionError("the same figures in another order did not check")
    if run(FORWARD.replace("-41.5", "-41.6"), "--check", str(table)).returncode == 0:
        raise AssertionError("a changed figure checked")


def main():
    shutil.rmtree(WORK, ignore_errors=True)
    WORK.mkdir(parents=True)
    (WORK / "config.toml").write_text(CONFIG)
    failed = 0
    for case in (forward, backward, garbled, missing_row, check_differs):
        try:
            case()
            print(f"pass {case.__name__}")
        except (AssertionError, OSError, subprocess.SubprocessError) as error:
            print(f"FAIL {case.__name__}: {error}")
            failed += 1
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())

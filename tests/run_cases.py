#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# run_cases.py    known-answer cases for the bench measurements
# ----------------------------------------------------------------------------
# A case listed in tests/cases/misses, with its reason, is reported as a miss
# and does not fail the run.

import pathlib
import re
import subprocess
import sys

CASES = pathlib.Path(__file__).resolve().parent / "cases"
VALUE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+0-9.eE]+)\s*$")
ERROR = re.compile(r"^\s*(Error|error:)|failed!", re.M)


def expectations(text):
    wanted, error = {}, False
    for line in text.splitlines():
        if not line.startswith("*"):
            break
        words = line[1:].split()
        if words[:1] == ["expect"]:
            if len(words) != 4:
                raise ValueError(f"garbled expectation: {line}")
            wanted[words[1]] = (float(words[2]), float(words[3]))
        elif words[:1] == ["expect-error"]:
            error = True
    if not wanted and not error:
        raise ValueError("the case states no expectation")
    return wanted, error


def judge(deck):
    wanted, error = expectations(deck.read_text())
    run = subprocess.run(["ngspice", "-b", deck.name], cwd=deck.parent,
                         capture_output=True, text=True, timeout=300)
    output = run.stdout + run.stderr
    if error:
        return [] if ERROR.search(output) else ["ngspice reported no error"]
    if ERROR.search(output):
        return ["ngspice: " + ERROR.search(output).group(0)]
    printed = {}
    for line in output.splitlines():
        match = VALUE.match(line)
        if match:
            printed[match[1]] = float(match[2])
    problems = []
    for name, (value, tolerance) in wanted.items():
        if name not in printed:
            problems.append(f"{name} was not printed")
        elif abs(printed[name] - value) > tolerance:
            problems.append(f"{name} = {printed[name]:g}, expected {value:g} +- {tolerance:g}")
    return problems


def main():
    listed = {}
    misses = CASES / "misses"
    if misses.exists():
        for line in misses.read_text().splitlines():
            if line.strip() and not line.startswith("#"):
                name, _, reason = line.partition(" ")
                listed[name] = reason.strip()
    decks = sorted(CASES.glob("*.sp"))
    if not decks:
        print("no cases found")
        return 1
    failed = missed = 0
    for deck in decks:
        try:
            problems = judge(deck)
        except (ValueError, subprocess.TimeoutExpired, OSError) as error:
            problems = [str(error)]
        if not problems:
            print(f"pass  {deck.stem}")
        elif deck.stem in listed:
            print(f"miss  {deck.stem}: {'; '.join(problems)} (listed: {listed[deck.stem]})")
            missed += 1
        else:
            print(f"FAIL  {deck.stem}: {'; '.join(problems)}")
            failed += 1
    for name in sorted(set(listed) - {deck.stem for deck in decks}):
        print(f"FAIL  {name}: listed in misses but no such case")
        failed += 1
    print(f"{len(decks) - failed - missed} of {len(decks)} cases pass, {missed} listed misses, {failed} failures")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())

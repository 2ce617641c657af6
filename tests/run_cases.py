#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# run_cases.py    known-answer cases for the bench measurements and layout rules
# ----------------------------------------------------------------------------
# The ngspice decks tests/cases/*.sp state `* expect NAME VALUE TOL`. The
# layout cases are written by tests/cases/rules_layouts.py into
# build/rules_cases, each GDS with an .expect file, and judged by running
# layout/rules.py on them. Each folder tests/cases/stats_* holds run logs
# and an expect file for benches/stats.py. Each script tests/cases/*_case.py
# (layout/rhigh_fix.py, the model bench's measurements and the model, the
# datasheet's curves and tables) reports each of its cases. A case listed in
# tests/cases/misses, with its reason, is reported as a miss and does not
# fail the run.

import functools
import pathlib
import re
import shutil
import subprocess
import sys

CASES = pathlib.Path(__file__).resolve().parent / "cases"
ROOT = CASES.parent.parent
LAYOUTS = ROOT / "build" / "rules_cases"
VALUE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+0-9.eE]+)\s*$")
ERROR = re.compile(r"^\s*(Error|error:)|failed!", re.M)
COUNT = re.compile(r"^(lub|spacing)_(\S+) = (\d+)$", re.M)
MARK = re.compile(r"^violation (\S+) (\S+) x=(\S+) y=(\S+)", re.M)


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


def judge_stats(folder):
    lines = [line.split() for line in (folder / "expect").read_text().splitlines() if line.strip()]
    names = [words[1:] for words in lines if words[0] == "figures"]
    if len(names) != 1:
        raise ValueError("the stats case names no figures")
    logs = sorted(str(log) for log in folder.glob("*/run.log"))
    run = subprocess.run([sys.executable, str(ROOT / "benches" / "stats.py"), *logs, "--", *names[0]],
                         capture_output=True, text=True, timeout=60)
    if ["error"] in lines:
        return [] if run.returncode != 0 and "error" in run.stderr else ["stats.py did not refuse the logs"]
    if run.returncode != 0:
        return [f"stats.py exited {run.returncode}: {run.stderr.strip()}"]
    printed = {m[1]: float(m[2]) for m in map(VALUE.match, run.stdout.splitlines()) if m}
    problems = []
    for words in lines:
        if words[0] != "expect":
            continue
        name, value, tolerance = words[1], float(words[2]), float(words[3])
        if name not in printed:
            problems.append(f"{name} was not printed")
        elif abs(printed[name] - value) > tolerance:
            problems.append(f"{name} = {printed[name]:g}, expected {value:g} +- {tolerance:g}")
    return problems


def rules(*args):
    return subprocess.run([sys.executable, str(ROOT / "layout" / "rules.py"), *map(str, args)],
                          capture_output=True, text=True, timeout=300)


def stated(case):
    """(cell, {rule kind: count}, [(rule, x, y)]) from an .expect file, or None for `error`."""
    words = [line.split() for line in case.read_text().splitlines() if line.strip()]
    if words == [["error"]]:
        return None
    cell = [w[1] for w in words if w[0] == "cell"][0]
    counts = {w[1]: int(w[2]) for w in words if w[0] == "count"}
    marks = [(w[1], float(w[2]), float(w[3])) for w in words if w[0] == "violation"]
    return cell, counts, marks


def compare(want, output):
    cell, counts, marks = want
    printed = {kind: int(n) for kind, name, n in COUNT.findall(output) if name == cell}
    problems = [f"{kind}_{cell} = {printed.get(kind, 'not printed')}, expected {n}"
                for kind, n in counts.items() if printed.get(kind) != n]
    left = [(rule, float(x), float(y)) for rule, name, x, y in MARK.findall(output) if name == cell]
    for rule, x, y in marks:
        near = [m for m in left if m[0] == rule and abs(m[1] - x) <= 0.5 and abs(m[2] - y) <= 0.5]
        if near:
            left.remove(near[0])
        else:
            problems.append(f"no {rule} violation printed near {x:g}, {y:g}")
    problems += [f"unexpected {rule} violation at {x:g}, {y:g}" for rule, x, y in left]
    return problems


def judge_layout(case):
    want, run = stated(case), rules(case.with_suffix(".gds"))
    if want is None:
        if run.returncode == 0 or COUNT.search(run.stdout) or "error" not in run.stderr:
            return [f"rules.py did not refuse the file (exit {run.returncode})"]
        return []
    if run.returncode != 0:
        return [f"rules.py exited {run.returncode}: {run.stderr.strip()}"]
    problems = compare(want, run.stdout)
    strict = rules("--strict", case.with_suffix(".gds")).returncode
    if strict != (1 if any(want[1].values()) else 0):
        problems.append(f"rules.py --strict exited {strict}")
    return problems


def judge_together(cases):
    """All readable layouts and a missing file in one call: counts, then an error."""
    wanted = [(case, stated(case)) for case in cases]
    good = [(case, want) for case, want in wanted if want is not None]
    run = rules(*[case.with_suffix(".gds") for case, _ in good], LAYOUTS / "rules_missing.gds")
    problems = [] if run.returncode != 0 else ["rules.py exited 0 with a missing file"]
    for _, want in good:
        problems += compare(want, run.stdout)
    return problems


def layout_cases():
    shutil.rmtree(LAYOUTS, ignore_errors=True)
    subprocess.run([sys.executable, str(CASES / "rules_layouts.py"), str(LAYOUTS)],
                   check=True, timeout=300)
    cases = sorted(LAYOUTS.glob("*.expect"))
    return [(case.stem, functools.partial(judge_layout, case)) for case in cases] + \
           [("rules_together", functools.partial(judge_together, cases))]


def script_cases(script):
    """Cases of a script that prints `pass NAME` or `FAIL NAME: reason` for each."""
    prefix = script.stem[:-len("_case")]
    run = subprocess.run([sys.executable, str(script)], capture_output=True, text=True, timeout=600)
    found = re.findall(r"^(pass|FAIL) (\S+)(?:: (.*))?$", run.stdout, re.M)
    if not found:
        detail = (run.stderr.strip() or run.stdout.strip())[-300:]
        return [(script.stem, lambda: [f"the cases gave no result: {detail}"])]
    return [(f"{prefix}_{name}", (lambda verdict=verdict, why=why: [] if verdict == "pass" else [why or "failed"]))
            for verdict, name, why in found]


def main():
    listed = {}
    misses = CASES / "misses"
    if misses.exists():
        for line in misses.read_text().splitlines():
            if line.strip() and not line.startswith("#"):
                name, _, reason = line.partition(" ")
                listed[name] = reason.strip()
    cases = [(deck.stem, functools.partial(judge, deck)) for deck in sorted(CASES.glob("*.sp"))]
    cases += [(folder.name, functools.partial(judge_stats, folder))
              for folder in sorted(CASES.glob("stats_*")) if folder.is_dir()]
    if not cases:
        print("no cases found")
        return 1
    for script in sorted(CASES.glob("*_case.py")):
        try:
            cases += script_cases(script)
        except (subprocess.SubprocessError, OSError) as error:
            cases.append((script.stem, lambda error=error: [f"running the cases failed: {error}"]))
    try:
        cases += layout_cases()
    except (subprocess.SubprocessError, OSError) as error:
        cases.append(("rules_layouts", lambda: [f"writing the layout cases failed: {error}"]))
    failed = missed = 0
    for name, judged in cases:
        try:
            problems = judged()
        except (ValueError, subprocess.TimeoutExpired, OSError) as error:
            problems = [str(error)]
        if not problems:
            print(f"pass  {name}")
        elif name in listed:
            print(f"miss  {name}: {'; '.join(problems)} (listed: {listed[name]})")
            missed += 1
        else:
            print(f"FAIL  {name}: {'; '.join(problems)}")
            failed += 1
    for name in sorted(set(listed) - {name for name, _ in cases}):
        print(f"FAIL  {name}: listed in misses but no such case")
        failed += 1
    print(f"{len(cases) - failed - missed} of {len(cases)} cases pass, {missed} listed misses, {failed} failures")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())

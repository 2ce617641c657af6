#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# stats.py    mean and spread of figures over mismatch samples
# ----------------------------------------------------------------------------

import math
import pathlib
import re
import sys

VALUE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+0-9.eE]+)\s*$")


def figures(log):
    found = {}
    for line in pathlib.Path(log).read_text().splitlines():
        match = VALUE.match(line)
        if match:
            found[match[1]] = float(match[2])
    return found


def main(argv):
    if "--" not in argv:
        print("usage: stats.py RUN.LOG ... -- FIGURE ...", file=sys.stderr)
        return 2
    split = argv.index("--")
    logs, names = argv[:split], argv[split + 1:]
    if not logs or not names:
        print("error: no run logs or no figures given", file=sys.stderr)
        return 2

    samples = {name: [] for name in names}
    for log in logs:
        try:
            found = figures(log)
        except OSError as error:
            print(f"error: {log}: {error.strerror}", file=sys.stderr)
            return 2
        for name in names:
            if name not in found or not math.isfinite(found[name]):
                print(f"error: {log} prints no {name}", file=sys.stderr)
                return 2
            samples[name].append(found[name])

    # population sigma, as signoff sim prints it
    for name, values in samples.items():
        count = len(values)
        mean = sum(values) / count
        sigma = math.sqrt(sum((value - mean) ** 2 for value in values) / count)
        print(f"{name}_count = {count}")
        print(f"{name}_mean = {mean:.6g}")
        print(f"{name}_sigma = {sigma:.6g}")
        print(f"{name}_min = {min(values):.6g}")
        print(f"{name}_max = {max(values):.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))

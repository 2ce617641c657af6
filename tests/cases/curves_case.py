#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# curves_case.py    known-answer cases for doc/curves.py
# ----------------------------------------------------------------------------
# python3 tests/cases/curves_case.py
#
# Each case prints `pass NAME` or `FAIL NAME: reason`. Files go to
# build/curves_case.

import math
import pathlib
import re
import shutil
import struct
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent.parent
CURVES = ROOT / "doc" / "curves.py"
WORK = ROOT / "build" / "curves_case"
VALUE = re.compile(r"^(\w+) = (\S+)$", re.M)

# known answers
UNITY_HZ    = 20e3
MARGIN_DEG  = 60
DELAY_S     = (90 - MARGIN_DEG) / (360 * UNITY_HZ)
WHITE_V     = 20e-9      # V/sqrt(Hz)
CORNER_HZ   = 10
POLE_HZ     = 5e3
FINAL_V     = 1.65
RISE_S      = 0.3e-3     # LOFF past 0.6 V after the opening at 6 ms
BACK_S      = 0.2e-3     # LOFF below 0.6 V for good after the return at 30 ms

# LOFF corners (ms, V): up 6.2 to 6.4, a drop at 18, a bounce after the return
LOFF_POINTS = ((0, 0), (6.2, 0), (6.4, 1.2), (18, 1.2), (18.1, 0), (18.4, 0), (18.5, 1.2),
               (30, 1.2), (30.05, 0), (30.1, 0), (30.15, 1.2), (30.25, 0), (55, 0))


def decade_points(start, stop, per_decade):
    count = round(per_decade * math.log10(stop / start))
    return [start * 10 ** (index / per_decade) for index in range(count + 1)]


def table(names, rows):
    return " ".join(names) + "\n" + "".join(" ".join(f"{value:.9e}" for value in row) + "\n"
                                            for row in rows)


def corners(points, at):
    for (start, low), (stop, high) in zip(points, points[1:]):
        if start <= at <= stop:
            return low + (high - low) * (at - start) / (stop - start)
    raise ValueError(f"{at:g} lies outside the corners")


def loff_event(points=LOFF_POINTS):
    """55 ms in 10 us steps, OUT at the rail and the body on mains while off."""
    rows = []
    for index in range(5501):
        milliseconds = index * 1e-2
        mains = math.sin(2 * math.pi * 50 * milliseconds * 1e-3)
        off = 6 <= milliseconds < 30
        rows.append((milliseconds * 1e-3, 3.3 if off else 1.65 + 0.2 * mains,
                     1.65 + (3 if off else 0.2) * mains, corners(points, milliseconds)))
    return table(("time", "v(out)", "v(body)", "v(loff)"), rows)


def records():
    """Files of the benches' form, each with an answer worked out by hand."""
    frequency = decade_points(10, 1e9, 40)
    loop = [(f, 20 * math.log10(UNITY_HZ / f), -90 - 360 * f * DELAY_S) for f in frequency]
    time = [index * 50e-9 for index in range(2001)]
    startup = [(t, FINAL_V * (1 - math.exp(-t / 10e-6)), min(3.3, 3.3 * t / 10e-6),
                3.3 * t / 10e-6 if t < 10e-6 else 0.0) for t in time]
    noise = [(f, WHITE_V * math.sqrt(1 + CORNER_HZ / f)) for f in decade_points(0.5, 150, 20)]
    reduction = [(f, 10 * math.log10(1 + (POLE_HZ / f) ** 2)) for f in frequency]
    return {
        "loop/typ/loop_g40.txt":          table(("frequency", "loop_db", "loop_ph"), loop),
        "startup/typ/startup.txt":        table(("time", "v(out)", "v(vdd33)", "v(xdut.wake)"), startup),
        "noise/typ/noise_density.txt":    table(("frequency", "inoise_spectrum"), noise),
        "rld/typ/rld_reduction.txt":      table(("frequency", "reduction"), reduction),
        "loff/typ/loff_event.txt":        loff_event(),
    }


def lay_out(name, changes=None):
    """A runs folder with every file, some changed or removed."""
    folder = WORK / name
    for relative, text in records().items():
        if changes and relative in changes:
            text = changes[relative]
            if text is None:
                continue
        path = folder / "runs" / relative
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(text)
    return folder


def run(folder):
    return subprocess.run([sys.executable, str(CURVES), str(folder / "runs"), str(folder / "out")],
                          capture_output=True, text=True, timeout=120)


def refused(folder, word):
    result = run(folder)
    if result.returncode == 0:
        raise AssertionError("curves.py exited 0")
    if word not in result.stderr:
        raise AssertionError(f"the message does not say {word!r}: {result.stderr.strip()}")
    if (folder / "out").exists() and any((folder / "out").iterdir()):
        raise AssertionError("a picture was drawn")


def near(found, name, expected, tolerance):
    if name not in found:
        raise AssertionError(f"{name} was not printed")
    if abs(found[name] - expected) > tolerance:
        raise AssertionError(f"{name} = {found[name]:g}, expected {expected:g} +- {tolerance:g}")


# ----------------------------------------------------------------------------
# cases
# ----------------------------------------------------------------------------

def case_known():
    folder = lay_out("known")
    result = run(folder)
    if result.returncode != 0:
        raise AssertionError(f"curves.py exited {result.returncode}: {result.stderr.strip()}")
    found = {name: float(value) for name, value in VALUE.findall(result.stdout)}
    near(found, "loop_g40_ugf_hz", UNITY_HZ, 0.001 * UNITY_HZ)
    near(found, "loop_g40_pm_deg", MARGIN_DEG, 0.5)
    near(found, "startup_out_final_v", FINAL_V * (1 - math.exp(-10)), 1e-4)
    near(found, "noise_10hz_nv", WHITE_V * math.sqrt(2) * 1e9, 0.05)
    stop = decade_points(0.5, 150, 20)[-1]
    power = WHITE_V ** 2 * (stop - 0.5 + CORNER_HZ * math.log(stop / 0.5))
    near(found, "noise_total_uvrms", math.sqrt(power) * 1e6, 0.01 * math.sqrt(power) * 1e6)
    near(found, "rld_cm50_db", 10 * math.log10(1 + (POLE_HZ / 50) ** 2), 0.05)
    near(found, "loff_rise_us", RISE_S * 1e6, 1)
    near(found, "loff_back_us", BACK_S * 1e6, 1)

    for name in ("loop_g40", "startup", "noise", "rld_reduction", "loff_event"):
        path = folder / "out" / f"curve_{name}.png"
        if not path.is_file():
            raise AssertionError(f"{path.name} was not written")
        data = path.read_bytes()
        if data[:8] != b"\x89PNG\r\n\x1a\n" or len(data) > 60_000:
            raise AssertionError(f"{path.name}: not a PNG under 60 kB")
        if struct.unpack(">II", data[16:24]) != (500, 320):
            raise AssertionError(f"{path.name}: {struct.unpack('>II', data[16:24])} pixels")


def case_missing():
    refused(lay_out("missing", {"noise/typ/noise_density.txt": None}), "noise_density.txt not found")


def case_empty():
    refused(lay_out("empty", {"rld/typ/rld_reduction.txt": ""}), "empty")


def case_garbled():
    lines = records()["startup/typ/startup.txt"].splitlines(keepends=True)
    lines[200] = "9.950000000e-06 1.6e+00 3.3e+00 x\n"
    refused(lay_out("garbled", {"startup/typ/startup.txt": "".join(lines)}), "not 4 numbers")


def case_partial():
    # cut at a line's end half-way through the run
    lines = records()["loop/typ/loop_g40.txt"].splitlines(keepends=True)
    refused(lay_out("partial", {"loop/typ/loop_g40.txt": "".join(lines[:160])}), "short of")


def case_swapped_probe():
    # the inverse of the return ratio rises through 0 dB
    lines = records()["loop/typ/loop_g40.txt"].splitlines()
    inverse = [lines[0]] + [" ".join([words[0], f"{-float(words[1]):.9e}", f"{-float(words[2]):.9e}"])
                            for words in map(str.split, lines[1:])]
    refused(lay_out("swapped", {"loop/typ/loop_g40.txt": "\n".join(inverse) + "\n"}), "0 dB")


def case_wrong_columns():
    text = records()["noise/typ/noise_density.txt"].replace("inoise_spectrum", "onoise_spectrum", 1)
    refused(lay_out("columns", {"noise/typ/noise_density.txt": text}), "expected")


def refused_loff(name, text, word):
    refused(lay_out(name, {"loff/typ/loff_event.txt": text}), word)


def case_loff_never_rises():
    # a 50 mV bump, which half of LOFF's own highest value would take for the flag
    refused_loff("loff_never", loff_event(((0, 0), (10, 0), (10.1, 0.05), (10.2, 0), (55, 0))),
                 "does not rise")


def case_loff_high_at_end():
    refused_loff("loff_high_end", loff_event(((0, 0), (6.2, 0), (6.4, 1.2), (55, 1.2))), "still above")


def case_loff_high_at_opening():
    refused_loff("loff_early", loff_event(((0, 0), (1, 0), (1.2, 1.2), (30, 1.2), (30.2, 0), (55, 0))),
                 "already above")


def case_loff_low_at_return():
    refused_loff("loff_low_return", loff_event(((0, 0), (6.2, 0), (6.4, 1.2), (20, 1.2), (20.2, 0), (55, 0))),
                 "does not fall")


def case_loff_garbled():
    lines = loff_event().splitlines(keepends=True)
    lines[3001] = lines[3001].replace("e", "x", 1)
    refused_loff("loff_garbled", "".join(lines), "not 4 numbers")


def case_loff_partial():
    # cut at a line's end at 40 ms, after both events
    lines = loff_event().splitlines(keepends=True)
    refused_loff("loff_partial", "".join(lines[:4002]), "short of")


def main():
    shutil.rmtree(WORK, ignore_errors=True)
    WORK.mkdir(parents=True)
    failed = 0
    for name, function in list(globals().items()):
        if not name.startswith("case_"):
            continue
        try:
            function()
            print(f"pass {name[5:]}")
        except (AssertionError, OSError, subprocess.SubprocessError) as error:
            print(f"FAIL {name[5:]}: {error}")
            failed += 1
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())

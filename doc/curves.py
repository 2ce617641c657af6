#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# curves.py    datasheet curves from the typ bench runs
# ----------------------------------------------------------------------------
# python3 doc/curves.py RUNS ... OUT
#
# Each RUNS folder holds BENCH/typ/FILE, as a signoff run or sim leaves its
# spec folder. Every file is read and checked before anything is drawn.

import math
import pathlib
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
from matplotlib.ticker import FuncFormatter, LogLocator, MultipleLocator, NullFormatter  # noqa: E402

CORNER   = "typ"
SIZE     = (5, 3.2)    # inches
DPI      = 100
SHOWN_HZ = 10e6        # right end of the AC curves

# lead-off event, as switched in benches/loff.sp
OPENING_S   = 6e-3     # skin contact opens
RETURN_S    = 30e-3    # and closes again

# LOFF is judged at half of VDD12, as in the loff bench. Half of its own
# highest value would let a flag that never rises cross on noise.
LOFF_HALF_V = 0.6

#   name              bench      file                 columns
CURVES = {
    "loop_g40":      ("loop",    "loop_g40.txt",      ("frequency", "loop_db", "loop_ph")),
    "startup":       ("startup", "startup.txt",       ("time", "v(out)", "v(vdd33)", "v(xdut.wake)")),
    "noise":         ("noise",   "noise_density.txt", ("frequency", "inoise_spectrum")),
    "rld_reduction": ("rld",     "rld_reduction.txt", ("frequency", "reduction")),
    "loff_event":    ("loff",    "loff_event.txt",    ("time", "v(out)", "v(body)", "v(loff)")),
}

# first and last point that each record must reach, in its scale's unit
SPANS = {
    "loop_g40":      (10,  1e9),
    "startup":       (0,   100e-6),
    "noise":         (0.5, 140),
    "rld_reduction": (10,  1e9),
    "loff_event":    (0,   55e-3),
}


class CurveError(ValueError):
    pass


# ----------------------------------------------------------------------------
# records
# ----------------------------------------------------------------------------

def find(folders, bench, name):
    found = [folder / bench / CORNER / name for folder in folders
             if (folder / bench / CORNER / name).is_file()]
    if not found:
        raise CurveError(f"{bench}/{CORNER}/{name} not found in {', '.join(map(str, folders))}")
    if len(found) > 1:
        raise CurveError(f"{bench}/{CORNER}/{name} found in more than one folder: "
                         f"{', '.join(map(str, found))}")
    return found[0]


def read(path, names, span):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames."""
    try:
        lines = path.read_text().splitlines()
    except (OSError, UnicodeDecodeError) as error:
        raise CurveError(f"{path}: {error}") from None
    numbered = [(number, line) for number, line in enumerate(lines, 1) if line.strip()]
    if not numbered:
        raise CurveError(f"{path}: empty")
    header = tuple(numbered[0][1].split())
    if header != names:
        raise CurveError(f"{path}: columns {' '.join(header)}, expected {' '.join(names)}")

    columns = [[] for _ in names]
    for number, line in numbered[1:]:
        words = line.split()
        try:
            if len(words) != len(names):
                raise ValueError
            row = [float(word) for word in words]
        except ValueError:
            raise CurveError(f"{path}:{number}: not {len(names)} numbers: {line.strip()}") from None
        if not all(math.isfinite(value) for value in row):
            raise CurveError(f"{path}:{number}: {line.strip()}")
        if columns[0] and row[0] <= columns[0][-1]:
            raise CurveError(f"{path}:{number}: {names[0]} does not rise")
        for column, value in zip(columns, row):
            column.append(value)

    # A file cut short at a line's end parses cleanly, so its span is held.
    first, last = span
    if len(columns[0]) < 10:
        raise CurveError(f"{path}: {len(columns[0])} rows")
    if columns[0][0] > first * (1 + 1e-6) or columns[0][-1] < last * (1 - 1e-6):
        raise CurveError(f"{path}: {names[0]} runs from {columns[0][0]:g} to {columns[0][-1]:g}, "
                         f"short of {first:g} to {last:g}")
    return columns


# ----------------------------------------------------------------------------
# marks
# ----------------------------------------------------------------------------

def at_log(scale, values, at):
    """Linear interpolation in log scale."""
    if not scale[0] <= at <= scale[-1]:
        raise CurveError(f"{at:g} lies outside {scale[0]:g} to {scale[-1]:g}")
    for index in range(1, len(scale)):
        if scale[index] >= at:
            share = math.log(at / scale[index - 1]) / math.log(scale[index] / scale[index - 1])
            return values[index - 1] + share * (values[index] - values[index - 1])
    return values[-1]


def unity(frequency, gain_db, phase_deg):
    """First falling crossing of 0 dB, and the phase margin there."""
    for index in range(1, len(frequency)):
        if gain_db[index - 1] > 0 >= gain_db[index]:
            share = gain_db[index - 1] / (gain_db[index - 1] - gain_db[index])
            crossing = frequency[index - 1] * (frequency[index] / frequency[index - 1]) ** share
            return crossing, 180 + at_log(frequency, phase_deg, crossing)
    raise CurveError("the loop gain does not fall through 0 dB")


def crossings(scale, values, level, rising):
    """Linear interpolation at every rising or every falling pass of the level."""
    found = []
    for index in range(1, len(scale)):
        before, after = values[index - 1], values[index]
        if (before < level <= after) if rising else (before >= level > after):
            share = (level - before) / (after - before)
            found.append(scale[index - 1] + share * (scale[index] - scale[index - 1]))
    return found


def total_rms(frequency, density):
    """Trapezoidal integral of the density squared."""
    power = sum((frequency[i] - frequency[i - 1]) * (density[i] ** 2 + density[i - 1] ** 2) / 2
                for i in range(1, len(frequency)))
    return math.sqrt(power)


# ----------------------------------------------------------------------------
# curves
# ----------------------------------------------------------------------------

def figure(rows=1):
    plt.rcParams.update({"font.size": 8, "axes.titlesize": 9, "lines.linewidth": 1.2})
    fig, axes = plt.subplots(rows, 1, figsize=SIZE, dpi=DPI, sharex=True, squeeze=False)
    return fig, [row[0] for row in axes]


def padded(values, share=0.08):
    values = list(values)
    low, high = min(values), max(values)
    return low - share * (high - low), high + share * (high - low)


def save(fig, path):
    fig.tight_layout(pad=0.4, h_pad=0.3)
    fig.savefig(path, dpi=DPI)
    plt.close(fig)


def mark_loop(columns):
    frequency, gain_db, phase_deg = columns
    crossing, margin = unity(frequency, gain_db, phase_deg)
    return {"loop_g40_ugf_hz": crossing, "loop_g40_pm_deg": margin}


def draw_loop(columns, marks, path):
    frequency, gain_db, phase_deg = columns
    crossing, margin = marks["loop_g40_ugf_hz"], marks["loop_g40_pm_deg"]
    fig, (top, bottom) = figure(2)
    top.semilogx(frequency, gain_db, color="C0")
    top.axhline(0, color="0.6", linewidth=0.8)
    top.plot(crossing, 0, "o", color="C3", markersize=4)
    top.annotate(f"unity {crossing / 1e3:.1f} kHz", (crossing, 0), xytext=(6, 6),
                 textcoords="offset points", color="C3")
    top.set_ylabel("gain (dB)")
    top.set_title("Loop gain at -40, loop bench, typ")

    phase_there = margin - 180
    bottom.semilogx(frequency, phase_deg, color="C0")
    bottom.axhline(-180, color="0.6", linewidth=0.8)
    bottom.vlines(crossing, -180, phase_there, color="C3", linewidth=1.5)
    bottom.annotate(f"margin {margin:.0f} deg", (crossing, (phase_there - 180) / 2), xytext=(-6, 0),
                    textcoords="offset points", color="C3", va="center", ha="right")
    bottom.yaxis.set_major_locator(MultipleLocator(90))
    bottom.set_ylabel("phase (deg)")
    bottom.set_xlabel("frequency (Hz)")

    # Past 10 MHz the loop gain lies 100 dB down and its phase only winds on.
    shown = [index for index, f in enumerate(frequency) if f <= SHOWN_HZ]
    bottom.set_xlim(frequency[0], SHOWN_HZ)
    top.set_ylim(*padded(gain_db[i] for i in shown))
    bottom.set_ylim(*padded([phase_deg[i] for i in shown] + [-180]))
    for axis in (top, bottom):
        axis.axvline(crossing, color="C3", linewidth=0.6, linestyle=":")
        axis.grid(True, which="major", color="0.9")
    save(fig, path)


def mark_startup(columns):
    return {"startup_out_final_v": columns[1][-1]}


def draw_startup(columns, marks, path):
    time, out, vdd33, wake = columns
    microseconds = [t * 1e6 for t in time]
    fig, (axis,) = figure()
    axis.plot(microseconds, vdd33, color="0.5", label="VDD33")
    axis.plot(microseconds, wake, color="C1", label="WAKE")
    axis.plot(microseconds, out, color="C0", label="OUT")
    axis.set_xlim(microseconds[0], microseconds[-1])
    axis.set_xlabel("time (us)")
    axis.set_ylabel("voltage (V)")
    axis.set_title("Start-up at -40, startup bench, typ")
    axis.grid(True, color="0.9")
    axis.legend(loc="center right", bbox_to_anchor=(1, 0.7), frameon=False)
    save(fig, path)


def mark_noise(columns):
    frequency, density = columns
    return {"noise_10hz_nv": at_log(frequency, density, 10) * 1e9,
            "noise_total_uvrms": total_rms(frequency, density) * 1e6}


def draw_noise(columns, marks, path):
    frequency, density = columns
    fig, (axis,) = figure()
    axis.loglog(frequency, [d * 1e9 for d in density], color="C0")
    axis.set_xlim(0.5, 150)
    for scale in (axis.xaxis, axis.yaxis):
        scale.set_major_locator(LogLocator(subs=(1, 2, 5)))
        scale.set_major_formatter(FuncFormatter(lambda value, _: f"{value:g}"))
        scale.set_minor_formatter(NullFormatter())
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("density (nV/sqrt(Hz))")
    axis.set_title("Input-referred noise at -40, noise bench, typ")
    axis.grid(True, which="both", color="0.9")
    save(fig, path)


def mark_reduction(columns):
    return {"rld_cm50_db": at_log(columns[0], columns[1], 50)}


def draw_reduction(columns, marks, path):
    frequency, reduction = columns
    at_50 = marks["rld_cm50_db"]
    fig, (axis,) = figure()
    axis.semilogx(frequency, reduction, color="C0")
    axis.axvline(50, color="C3", linewidth=0.6, linestyle=":")
    axis.plot(50, at_50, "o", color="C3", markersize=4)
    axis.annotate(f"{at_50:.1f} dB at 50 Hz", (50, at_50), xytext=(6, -6),
                  textcoords="offset points", color="C3", va="top")
    shown = [value for f, value in zip(frequency, reduction) if f <= SHOWN_HZ]
    axis.set_xlim(frequency[0], SHOWN_HZ)
    axis.set_ylim(*padded(shown))
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("reduction (dB)")
    axis.set_title("Mains reduction at -40, 220 pF body, rld bench, typ")
    axis.grid(True, which="major", color="0.9")
    save(fig, path)


def mark_loff(columns):
    time, loff = columns[0], columns[3]
    before = [value for moment, value in zip(time, loff) if moment <= OPENING_S]
    if before[-1] >= LOFF_HALF_V:
        raise CurveError(f"LOFF is already above {LOFF_HALF_V:g} V at the opening "
                         f"({OPENING_S * 1e3:g} ms)")
    rises = [moment for moment in crossings(time, loff, LOFF_HALF_V, True)
             if OPENING_S < moment < RETURN_S]
    if not rises:
        raise CurveError(f"LOFF does not rise past {LOFF_HALF_V:g} V between the opening "
                         f"({OPENING_S * 1e3:g} ms) and the return ({RETURN_S * 1e3:g} ms)")

    if loff[-1] >= LOFF_HALF_V:
        raise CurveError(f"LOFF is still above {LOFF_HALF_V:g} V at the end of the record")
    falls = [moment for moment in crossings(time, loff, LOFF_HALF_V, False) if moment > RETURN_S]
    if not falls:
        raise CurveError(f"LOFF is below {LOFF_HALF_V:g} V at the return ({RETURN_S * 1e3:g} ms) "
                         f"and does not fall after it")
    return {"loff_rise_us": (rises[0] - OPENING_S) * 1e6,
            "loff_back_us": (falls[-1] - RETURN_S) * 1e6}


def draw_loff(columns, marks, path):
    time, out, body, loff = columns
    fig, (top, bottom) = figure(2)
    milliseconds = [moment * 1e3 for moment in time]
    top.plot(milliseconds, body, color="0.5", label="body")
    top.plot(milliseconds, out, color="C0", label="OUT")
    top.set_ylabel("voltage (V)")
    top.set_title("Lead-off event at -40, loff bench, typ")
    top.legend(loc="lower left", ncol=2, frameon=False)

    bottom.plot(milliseconds, loff, color="C1")
    bottom.annotate(f"high after {marks['loff_rise_us']:.0f} us", (OPENING_S * 1e3, LOFF_HALF_V),
                    xytext=(4, 0), textcoords="offset points", color="C3", va="center")
    bottom.annotate(f"low after {marks['loff_back_us']:.0f} us", (RETURN_S * 1e3, LOFF_HALF_V),
                    xytext=(4, 0), textcoords="offset points", color="C3", va="center")
    bottom.set_ylim(*padded(list(loff) + [0, 2 * LOFF_HALF_V]))
    bottom.set_ylabel("LOFF (V)")
    bottom.set_xlabel("time (ms)")
    bottom.set_xlim(milliseconds[0], milliseconds[-1])
    for axis in (top, bottom):
        for moment in (OPENING_S, RETURN_S):
            axis.axvline(moment * 1e3, color="C3", linewidth=0.8, linestyle=":")
        axis.grid(True, color="0.9")
    save(fig, path)


#   name              marks           drawing
DRAWINGS = {
    "loop_g40":      (mark_loop,      draw_loop),
    "startup":       (mark_startup,   draw_startup),
    "noise":         (mark_noise,     draw_noise),
    "rld_reduction": (mark_reduction, draw_reduction),
    "loff_event":    (mark_loff,      draw_loff),
}


def main(arguments):
    if len(arguments) < 2:
        print("usage: python3 doc/curves.py RUNS ... OUT", file=sys.stderr)
        return 2
    *folders, out = map(pathlib.Path, arguments)
    try:
        records, marks = {}, {}
        for name, (bench, file_name, names) in CURVES.items():
            path = find(folders, bench, file_name)
            records[name] = read(path, names, SPANS[name])
            try:
                marks[name] = DRAWINGS[name][0](records[name])
            except CurveError as error:
                raise CurveError(f"{path}: {error}") from None
    except CurveError as error:
        print(f"curves.py: {error}", file=sys.stderr)
        return 1

    out.mkdir(parents=True, exist_ok=True)
    for name, columns in records.items():
        DRAWINGS[name][1](columns, marks[name], out / f"curve_{name}.png")
        for figure_name, value in marks[name].items():
            print(f"{figure_name} = {value:.5g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))

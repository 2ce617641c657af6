# ----------------------------------------------------------------------------
# measure.py    figures from bench logs and waveforms, for the model
# ----------------------------------------------------------------------------

import math
import re

VALUE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)")


class MeasureError(ValueError):
    pass


def read_values(path, names):
    """The last value printed under each name, as `name = number`."""
    try:
        text = open(path).read()
    except OSError as error:
        raise MeasureError(f"{path}: {error.strerror}") from None
    found = {}
    for line in text.splitlines():
        match = VALUE.match(line)
        if match and match[1] in names:
            try:
                found[match[1]] = float(match[2])
            except ValueError:
                raise MeasureError(f"{path}: {match[1]} is not a number: {match[2]}") from None
    for name in names:
        if name not in found:
            raise MeasureError(f"{path}: {name} was not printed")
        if not math.isfinite(found[name]):
            raise MeasureError(f"{path}: {name} = {found[name]}")
    return found


def read_table(path, count, least=10):
    """count numeric columns, the first being time, rising; least rows at
    least."""
    columns = [[] for _ in range(count)]
    try:
        lines = open(path).read().splitlines()
    except OSError as error:
        raise MeasureError(f"{path}: {error.strerror}") from None
    for number, line in enumerate(lines, 1):
        words = line.split()
        if not words:
            continue
        try:
            if len(words) != count:
                raise ValueError
            row = [float(word) for word in words]
        except ValueError:
            raise MeasureError(f"{path}:{number}: not {count} numbers: {line.strip()}") from None
        if not all(math.isfinite(value) for value in row):
            raise MeasureError(f"{path}:{number}: {line.strip()}")
        if columns[0] and row[0] <= columns[0][-1]:
            raise MeasureError(f"{path}:{number}: time does not rise")
        for column, value in zip(columns, row):
            column.append(value)
    if len(columns[0]) < least:
        raise MeasureError(f"{path}: {len(columns[0])} samples")
    return columns


def read_wave(path):
    """Time and value columns."""
    return read_table(path, 2)


def value_at(times, values, at):
    """Linear interpolation at a time inside the record."""
    if not times[0] <= at <= times[-1]:
        raise MeasureError(f"{at:g} s lies outside the record")
    for index in range(1, len(times)):
        if times[index] >= at:
            share = (at - times[index - 1]) / (times[index] - times[index - 1])
            return values[index - 1] + share * (values[index] - values[index - 1])
    return values[-1]


# ----------------------------------------------------------------------------
# settling
# ----------------------------------------------------------------------------

def settle_time(times, values, step_at, band=0.01):
    """Time from step_at to the last exit from a band of band times the step
    around the final value. The record must end settled: its last tenth
    stays within a quarter of the band."""
    before = [v for t, v in zip(times, values) if t <= step_at]
    after = [(t, v) for t, v in zip(times, values) if t > step_at]
    if not before or len(after) < 10:
        raise MeasureError("the record does not hold the step")
    start, final = before[-1], values[-1]
    step = final - start
    if step == 0:
        raise MeasureError("the output did not step")
    limit = band * abs(step)
    tail_from = times[-1] - 0.1 * (times[-1] - step_at)
    if any(abs(v - final) > limit / 4 for t, v in after if t >= tail_from):
        raise MeasureError("the output is still moving at the end of the record")
    outside = [index for index, (t, v) in enumerate(after) if abs(v - final) > limit]
    if not outside:
        return after[0][0] - step_at
    return after[outside[-1] + 1][0] - step_at


def step_size(times, values, step_at):
    """Final value less the last value before the step."""
    before = [v for t, v in zip(times, values) if t <= step_at]
    if not before:
        raise MeasureError("the record starts after the step")
    return values[-1] - before[-1]


def settle_error_pct(model, transistors):
    """Model against transistors, as a share of the transistors' time."""
    if not transistors > 0 or not model > 0:
        raise MeasureError(f"settling times {model:g} and {transistors:g}")
    return 100.0 * abs(model - transistors) / transistors


# ----------------------------------------------------------------------------
# slew and output limits
# ----------------------------------------------------------------------------

def transition_slew(times, values, start, stop):
    """Slope between 20 % and 80 % of the change from start to stop."""
    first, last = value_at(times, values, start), value_at(times, values, stop)
    change = last - first
    if change == 0:
        raise MeasureError("no transition")
    crossings = []
    for share in (0.2, 0.8):
        level = first + share * change
        crossed = None
        for index in range(1, len(times)):
            t0, t1 = times[index - 1], times[index]
            if t1 <= start or t0 >= stop:
                continue
            v0, v1 = values[index - 1], values[index]
            if (v0 - level) * (v1 - level) <= 0 and v0 != v1:
                crossed = t0 + (level - v0) / (v1 - v0) * (t1 - t0)
                break
        if crossed is None:
            raise MeasureError(f"the output never crosses {share:.0%} of its change")
        crossings.append(crossed)
    if crossings[1] <= crossings[0]:
        raise MeasureError("the 80 % crossing comes first")
    return 0.6 * abs(change) / (crossings[1] - crossings[0])


# ----------------------------------------------------------------------------
# logic levels
# ----------------------------------------------------------------------------

def read_levels(path, count):
    """Time and count - 1 logic columns, one row at the start, one at every
    change and one at the end of the record."""
    columns = read_table(path, count, least=2)
    for column in columns[1:]:
        if any(value not in (0.0, 1.0) for value in column):
            raise MeasureError(f"{path}: a level is neither 0 nor 1")
    return columns


def _inside(times, *instants):
    for instant in instants:
        if not times[0] <= instant <= times[-1]:
            raise MeasureError(f"{instant:g} s lies outside the record")


def high_time(times, levels, start, stop):
    """Time for which the level is 1 between start and stop."""
    _inside(times, start, stop)
    if stop <= start:
        raise MeasureError("the window ends before it starts")
    total = 0.0
    for index in range(len(times) - 1):
        if levels[index]:
            total += max(0.0, min(times[index + 1], stop) - max(times[index], start))
    return total


def level_at(times, levels, at):
    """The level held at a time inside the record."""
    _inside(times, at)
    return levels[max(index for index, time in enumerate(times) if time <= at)]


def first_rise(times, levels, after):
    """First time after `after` at which the level goes to 1. The level
    must be 0 at `after`."""
    if level_at(times, levels, after):
        raise MeasureError(f"the level is already high at {after:g} s")
    for index in range(1, len(times)):
        if times[index] > after and levels[index] and not levels[index - 1]:
            return times[index]
    raise MeasureError(f"the level never rises after {after:g} s")


def low_from(times, levels, after):
    """Time from which the level stays 0 to the end of the record, and
    `after` at the earliest."""
    _inside(times, after)
    if levels[-1]:
        raise MeasureError("the level is high at the end of the record")
    low = after
    for index in range(1, len(times)):
        if times[index] > after and levels[index - 1] and not levels[index]:
            low = times[index]
    return low


# ----------------------------------------------------------------------------
# tones
# ----------------------------------------------------------------------------

def tone_amplitude(times, values, frequency, start, stop):
    """Peak amplitude of one tone between start and stop, Hann-windowed so
    that a slow drift does not leak into it. The window must hold ten
    periods and ten samples a period."""
    picked = [(t, v) for t, v in zip(times, values) if start <= t <= stop]
    if stop - start < 10 / frequency or len(picked) < 10 * frequency * (stop - start):
        raise MeasureError(f"too few periods or samples for {frequency:g} Hz")
    span = picked[-1][0] - picked[0][0]
    weight_sum = real = imaginary = 0.0
    for t, v in picked:
        weight = 0.5 - 0.5 * math.cos(2 * math.pi * (t - picked[0][0]) / span)
        weight_sum += weight
        real += weight * v * math.cos(2 * math.pi * frequency * t)
        imaginary += weight * v * math.sin(2 * math.pi * frequency * t)
    return 2 * math.hypot(real, imaginary) / weight_sum

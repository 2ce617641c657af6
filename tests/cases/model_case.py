#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# model_case.py    known-answer cases for the model bench's measurements
# ----------------------------------------------------------------------------
# python3 tests/cases/model_case.py
#
# Each case prints `pass NAME` or `FAIL NAME: reason`. Files go to
# build/model_case.

import math
import pathlib
import shutil
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent.parent
WORK = ROOT / "build" / "model_case"
sys.path.insert(0, str(ROOT / "model"))
import bench    # noqa: E402
import measure  # noqa: E402

CASES = []


def case(function):
    CASES.append(function)
    return function


def near(value, expected, tolerance):
    if abs(value - expected) > tolerance:
        raise AssertionError(f"{value:g}, expected {expected:g} +- {tolerance:g}")


def refused(function, *args):
    try:
        function(*args)
    except measure.MeasureError:
        return
    raise AssertionError("accepted")


def write(name, text):
    path = WORK / name
    path.write_text(text)
    return path


def exponential(tau, step_at, stop, start, final, sample=0.1e-6):
    times = [index * sample for index in range(int(stop / sample) + 1)]
    values = [start if t <= step_at else final + (start - final) * math.exp(-(t - step_at) / tau)
              for t in times]
    return times, values


# ----------------------------------------------------------------------------
# logs and waveforms
# ----------------------------------------------------------------------------

@case
def values_known():
    log = write("known.log", "gbw_mhz = 4.4295e-01\nloop_a0_db          =  9.2673e+01\n"
                             "noise\ngbw_mhz = 5.0e-01\n")
    found = measure.read_values(log, ["gbw_mhz", "loop_a0_db"])
    near(found["gbw_mhz"], 0.5, 1e-12)
    near(found["loop_a0_db"], 92.673, 1e-9)


@case
def values_missing():
    refused(measure.read_values, write("missing.log", "gbw_mhz = 1\n"), ["gbw_mhz", "cin_pf"])


@case
def values_garbled():
    refused(measure.read_values, write("garbled.log", "gbw_mhz = 0.4x\n"), ["gbw_mhz"])
    refused(measure.read_values, write("nan.log", "gbw_mhz = nan\n"), ["gbw_mhz"])


@case
def values_no_file():
    refused(measure.read_values, WORK / "absent.log", ["gbw_mhz"])


@case
def wave_garbled():
    good = "".join(f"{index}e-6 1.0\n" for index in range(20))
    refused(measure.read_wave, write("garbled.txt", good + "21e-6 1.0 2.0\n"))
    refused(measure.read_wave, write("letters.txt", good + "21e-6 one\n"))
    refused(measure.read_wave, write("nan.txt", good + "21e-6 -nan\n"))
    refused(measure.read_wave, write("backwards.txt", good + "5e-6 1.0\n"))
    refused(measure.read_wave, write("short.txt", "0 1\n1e-6 1\n"))
    refused(measure.read_wave, WORK / "absent.txt")


# ----------------------------------------------------------------------------
# settling
# ----------------------------------------------------------------------------

@case
def settle_rising():
    # 1 % of a first-order step: tau ln(100)
    times, values = exponential(10e-6, 20e-6, 300e-6, 1.65, 1.75)
    near(measure.settle_time(times, values, 20e-6), 10e-6 * math.log(100), 0.15e-6)


@case
def settle_falling():
    times, values = exponential(10e-6, 20e-6, 300e-6, 1.75, 1.65)
    near(measure.settle_time(times, values, 20e-6), 10e-6 * math.log(100), 0.15e-6)


@case
def settle_twice_tau():
    times, values = exponential(20e-6, 20e-6, 500e-6, 1.65, 1.75)
    near(measure.settle_time(times, values, 20e-6), 20e-6 * math.log(100), 0.15e-6)


@case
def settle_late_exit():
    # settled early, then a 2 mV excursion at 120 us
    times, values = exponential(5e-6, 20e-6, 400e-6, 1.65, 1.75)
    values = [v + (0.002 if abs(t - 120e-6) < 0.05e-6 else 0.0) for t, v in zip(times, values)]
    near(measure.settle_time(times, values, 20e-6), 100.1e-6, 0.02e-6)


@case
def settle_step_size():
    times, values = exponential(10e-6, 20e-6, 300e-6, 1.75, 1.65)
    near(measure.step_size(times, values, 20e-6), -0.1, 1e-9)


@case
def settle_still_moving():
    times, values = exponential(100e-6, 20e-6, 120e-6, 1.65, 1.75)
    refused(measure.settle_time, times, values, 20e-6)


@case
def settle_no_step():
    times = [index * 1e-6 for index in range(100)]
    refused(measure.settle_time, times, [1.65] * 100, 20e-6)
    refused(measure.settle_time, times, [1.65] * 100, 200e-6)


@case
def settle_error_orders():
    near(measure.settle_error_pct(110e-6, 100e-6), 10.0, 1e-9)
    near(measure.settle_error_pct(90e-6, 100e-6), 10.0, 1e-9)
    near(measure.settle_error_pct(100e-6, 110e-6), 100 / 11, 1e-9)
    refused(measure.settle_error_pct, 50e-6, 0.0)


# ----------------------------------------------------------------------------
# slew and limits
# ----------------------------------------------------------------------------

@case
def slew_ramps():
    # 0.25 V/us down from 1.65 V to 0.05 V, then 0.5 V/us up to 3.25 V
    times = [index * 0.05e-6 for index in range(2801)]
    values = []
    for t in times:
        if t < 20e-6:
            values.append(1.65)
        elif t < 80e-6:
            values.append(max(0.05, 1.65 - 0.25e6 * (t - 20e-6)))
        else:
            values.append(min(3.25, 0.05 + 0.5e6 * (t - 80e-6)))
    near(measure.transition_slew(times, values, 20e-6, 80e-6), 0.25e6, 0.002e6)
    near(measure.transition_slew(times, values, 80e-6, 140e-6), 0.5e6, 0.004e6)
    near(measure.value_at(times, values, 79e-6), 0.05, 1e-9)


@case
def slew_exponential():
    # 20 % to 80 % of a first-order step takes tau ln 4
    times, values = exponential(4e-6, 20e-6, 80e-6, 1.65, 0.05, sample=0.01e-6)
    near(measure.transition_slew(times, values, 20e-6, 80e-6), 0.6 * 1.6 / (4e-6 * math.log(4)), 2e3)


@case
def slew_none():
    times = [index * 1e-6 for index in range(200)]
    refused(measure.transition_slew, times, [1.0] * 200, 20e-6, 80e-6)
    refused(measure.value_at, times, [1.0] * 200, 300e-6)


# ----------------------------------------------------------------------------
# tones
# ----------------------------------------------------------------------------

@case
def tone_with_drift():
    # 0.2 mV at 50 Hz under 30 mV of 0.5 Hz wander
    times = [index * 20e-6 for index in range(50001)]
    values = [1.65 + 0.2e-3 * math.sin(2 * math.pi * 50 * t + 0.3) + 30e-3 * math.sin(2 * math.pi * 0.5 * t)
              for t in times]
    near(measure.tone_amplitude(times, values, 50.0, 0.5, 1.0), 0.2e-3, 0.004e-3)


@case
def tone_too_short():
    times = [index * 20e-6 for index in range(50001)]
    refused(measure.tone_amplitude, times, [1.0] * len(times), 50.0, 0.9, 1.0)
    refused(measure.tone_amplitude, times[::2000], [1.0] * len(times[::2000]), 50.0, 0.5, 1.0)


@case
def table_columns():
    path = write("table.txt", "".join(f"{index}e-6 3.3 1.6 1.65 1.65\n" for index in range(20)))
    columns = measure.read_table(path, 5)
    near(columns[2][5], 1.6, 1e-12)
    refused(measure.read_table, write("short_row.txt", "".join(f"{index}e-6 3.3 1.6 1.65\n" for index in range(20))), 5)


# ----------------------------------------------------------------------------
# bench decks and the model itself
# ----------------------------------------------------------------------------

@case
def deck_includes():
    (WORK / "header.spice").write_text("* corner\n.lib models.lib mos_ss\n.param vdd=3.0\n.param vdd12=1.08\n")
    bench_deck = write("tiny.sp", "* tiny bench\n.include ../spice/ambrel.spice\n.param vdd=3.3\n"
                                  "vsupply vdd33 0 {vdd}\n.include measure/settle.ngs\n.end\n")
    text = bench.deck_text(bench_deck, WORK / "header.spice", WORK / "cells.spice", {"cms_step": -0.0025})
    lines = text.splitlines()
    if any("../spice/" in line for line in lines):
        raise AssertionError("a cell include was left in")
    if f".include {ROOT / 'benches' / 'measure' / 'settle.ngs'}" not in lines:
        raise AssertionError("the measure include was not made absolute")
    if lines[-4:] != [".param vdd=3.0", ".param vdd12=1.08", ".param cms_step=-0.0025", ".end"]:
        raise AssertionError(f"the deck ends with {lines[-4:]}")
    if lines.index(".param vdd=3.3") > lines.index(".param vdd=3.0"):
        raise AssertionError("the corner's vdd does not come last")


def model_step(name, parameters, cms_step, stop=400e-6):
    folder = WORK / name
    folder.mkdir()
    bench.check_parameters(parameters)
    bench.write_parameters(parameters, folder, name)
    bench.run_model(folder, "tb_step", [f"+cms_step={cms_step}", "+step_at=100e-6",
                                        f"+stop_at={stop}", f"+wave={folder / 'wave.txt'}"])
    return measure.read_wave(folder / "wave.txt")


IDEAL = {"R_SOURCE_OHM": 10e3, "R_IN_OHM": 90e3, "R_1_OHM": 1e6, "R_2_OHM": 3e6,
         "C_ARM_F": 1e-18, "C_SUM_F": 1e-18, "GBW_HZ": 0.5e6, "A0": 1e7, "R_OUT_OHM": 100,
         "SLEW_RISE_V_PER_S": 1e9, "SLEW_FALL_V_PER_S": 1e9, "OUT_LOW_V": 0.01,
         "OUT_HEADROOM_V": 0.01, "VDD33_V": 3.3, "PSRR_1K_DB": 200, "RIPPLE_GAIN_20M": 0.01,
         "BIAS_START_S": 5e-6, "WAKE_HOLD_S": 20e-6}


@case
def model_first_order():
    # single pole in a ladder of 100k and 4M: gain -40, tau 41 / (2 pi GBW)
    times, values = model_step("first_order", IDEAL, -2.5e-3)
    near(measure.step_size(times, values, 100e-6), 0.1, 1e-4)
    tau = 41 / (2 * math.pi * 0.5e6)
    near(measure.settle_time(times, values, 100e-6), tau * math.log(100), 0.02 * tau * math.log(100))


@case
def model_slew_and_limit():
    # a 0.1 V/us rise is the slew; gain -40 times -50 mV would reach 5 V,
    # so OUT stops at the high limit
    parameters = dict(IDEAL, SLEW_RISE_V_PER_S=0.1e6)
    times, values = model_step("slew", parameters, -50e-3, stop=200e-6)
    near(measure.value_at(times, values, 105e-6) - measure.value_at(times, values, 100e-6), 0.5, 0.01)
    # the limit, less the drop across 100 Ohm into 100 kOhm to mid-rail
    near(values[-1], 3.29 - (3.29 - 1.65) * 100 / 100.1e3, 1e-5)


@case
def model_bad_parameter():
    try:
        bench.check_parameters(dict(IDEAL, C_ARM_F=-9.5e-12))
    except bench.BenchError:
        return
    raise AssertionError("a negative capacitance was accepted")


def main():
    shutil.rmtree(WORK, ignore_errors=True)
    WORK.mkdir(parents=True)
    failed = 0
    for function in CASES:
        try:
            function()
            print(f"pass {function.__name__}")
        except (AssertionError, measure.MeasureError, bench.BenchError, OSError,
                subprocess.SubprocessError) as error:
            print(f"FAIL {function.__name__}: {error}")
            failed += 1
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())

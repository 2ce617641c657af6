#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# model_case.py    known-answer cases for the model bench's measurements
# ----------------------------------------------------------------------------
# python3 tests/cases/model_case.py
#
# Each case prints `pass NAME` or `FAIL NAME: reason`. Files go to
# build/model_case.

import math
import os
import pathlib
import shutil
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
# logic levels
# ----------------------------------------------------------------------------

# LIM high from 0.5 to 0.6 s and 0.71 to 0.73 s, LOFF from 0.52 to 0.61 s
# and 0.72 to 0.74 s
LEVELS = """\
0     0 0
0.5   1 0
0.52  1 1
0.6   0 1
0.61  0 0
0.71  1 0
0.72  1 1
0.73  0 1
0.74  0 0
1.0   0 0
"""


@case
def levels_known():
    times, lim, loff = measure.read_levels(write("levels.txt", LEVELS), 3)
    near(measure.high_time(times, lim, 0.0, 1.0), 0.12, 1e-12)
    near(measure.high_time(times, loff, 0.5, 0.7), 0.09, 1e-12)
    near(measure.high_time(times, loff, 0.55, 0.605), 0.055, 1e-12)
    near(measure.first_rise(times, loff, 0.5), 0.52, 1e-12)
    near(measure.first_rise(times, loff, 0.65), 0.72, 1e-12)
    near(measure.low_from(times, loff, 0.7), 0.74, 1e-12)
    near(measure.low_from(times, loff, 0.8), 0.8, 1e-12)
    near(measure.level_at(times, loff, 0.605), 1.0, 0)
    near(measure.level_at(times, lim, 0.605), 0.0, 0)


@case
def levels_refused():
    times, lim, loff = measure.read_levels(write("levels.txt", LEVELS), 3)
    refused(measure.first_rise, times, loff, 0.55)
    refused(measure.first_rise, times, loff, 0.8)
    refused(measure.high_time, times, loff, 0.7, 0.5)
    refused(measure.high_time, times, loff, 0.5, 1.2)
    refused(measure.low_from, [0.0, 0.3, 1.0], [0.0, 1.0, 1.0], 0.5)
    refused(measure.read_levels, write("level_two.txt", "0 0 0\n0.5 2 0\n1 0 0\n"), 3)
    refused(measure.read_levels, write("level_x.txt", "0 0 0\n0.5 x 0\n1 0 0\n"), 3)
    refused(measure.read_levels, write("level_short.txt", "0 0 0\n0.5 1\n1 0 0\n"), 3)
    refused(measure.read_levels, write("level_back.txt", "0 0 0\n0.5 1 0\n0.4 0 0\n"), 3)
    refused(measure.read_levels, WORK / "absent_levels.txt", 3)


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
         "BIAS_START_S": 5e-6, "WAKE_HOLD_S": 20e-6, "I_LIM_SOURCE_A": 30e-6, "I_LIM_SINK_A": 45e-6,
         "DEGLITCH_RISE_S": 12e-6, "DEGLITCH_FALL_S": 20e-6}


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


# ----------------------------------------------------------------------------
# current limit and lead-off flag
# ----------------------------------------------------------------------------

def model_fault(name, load, offset, offset_at, offset_until, stop, en_low_at=None):
    """IDEAL model at -40 with its load (mid, heavy, open, vss or vdd) and a
    CMS offset; time, OUT, the driver's current into OUT, LIM, LOFF and WAKE
    at every 10 ns step."""
    folder = WORK / name
    folder.mkdir()
    bench.write_parameters(IDEAL, folder, name)
    plusargs = [f"+load={load}", f"+offset={offset}", f"+offset_at={offset_at}",
                f"+offset_until={offset_until}", f"+stop_at={stop}", f"+wave={folder / 'wave.txt'}"]
    if en_low_at is not None:
        plusargs.append(f"+en_low_at={en_low_at}")
    bench.run_model(folder, "tb_fault", plusargs, source=ROOT / "tests" / "cases" / "tb_fault.sv")
    return measure.read_table(folder / "wave.txt", 6)


def mean_over(times, values, start, stop):
    picked = [v for t, v in zip(times, values) if start <= t <= stop]
    return sum(picked) / len(picked)


@case
def limit_short_vss():
    # OUT held low, the amplifier pushes up and sources I_LIM_SOURCE
    times, out, drawn, lim, loff, wake = model_fault("short_vss", "vss", -0.1, 50e-6, 1.0, 150e-6)
    near(mean_over(times, drawn, 130e-6, 150e-6), 30e-6, 0.03 * 30e-6)
    near(min(lim[-2000:]), 1.0, 0)


@case
def limit_short_vdd():
    # OUT held high, the amplifier pushes down and sinks I_LIM_SINK
    times, out, drawn, lim, loff, wake = model_fault("short_vdd", "vdd", 0.1, 50e-6, 1.0, 150e-6)
    near(mean_over(times, drawn, 130e-6, 150e-6), -45e-6, 0.03 * 45e-6)
    near(min(lim[-2000:]), 1.0, 0)


@case
def limit_open_output():
    # saturated both ways into 10 pF alone: OUT at the limit, no current
    for offset, limit in ((0.2, 0.01), (-0.2, 3.29)):
        times, out, drawn, lim, loff, wake = model_fault(f"open_{offset:+g}", "open", offset, 50e-6, 1.0, 100e-6)
        near(out[-1], limit, 1e-6)
        near(max(abs(value) for value in drawn[-2000:]), 0.0, 1e-9)
        near(min(lim[-2000:]), 1.0, 0)


@case
def limit_linear_fault():
    # 10 kOhm to mid-rail with OUT in range leaves the amplifier linear, so
    # its 120 uA passes I_LIM_SOURCE unlimited
    times, out, drawn, lim, loff, wake = model_fault("linear", "heavy", -0.03, 50e-6, 1.0, 150e-6)
    near(out[-1], 1.65 + 1.2, 0.01)
    near(drawn[-1], 1.2 / 10e3, 1e-6)
    near(max(lim), 0.0, 0)


@case
def loff_deglitch():
    # LIM high for about 60 us: LOFF follows 12 us after its rise and 20 us
    # after its fall
    times, out, drawn, lim, loff, wake = model_fault("deglitch", "mid", -0.5, 100e-6, 160e-6, 250e-6)
    lim_rise = measure.first_rise(times, lim, 90e-6)
    lim_fall = measure.low_from(times, lim, 90e-6)
    if not 55e-6 < lim_fall - lim_rise < 65e-6:
        raise AssertionError(f"LIM high for {lim_fall - lim_rise:g} s")
    near(measure.first_rise(times, loff, 90e-6) - lim_rise, 12e-6, 0.03e-6)
    near(measure.low_from(times, loff, 90e-6) - lim_fall, 20e-6, 0.03e-6)


@case
def loff_short_pulse():
    # LIM high for about 8 us, shorter than the 12 us rise: LOFF stays low
    times, out, drawn, lim, loff, wake = model_fault("short_pulse", "mid", -0.5, 100e-6, 108e-6, 200e-6)
    high = measure.high_time(times, lim, 90e-6, 200e-6)
    if not 6e-6 < high < 11e-6:
        raise AssertionError(f"LIM high for {high:g} s")
    near(max(loff), 0.0, 0)


@case
def loff_enable_low():
    # LOFF raised, then EN falls at 150 us: low within one step
    times, out, drawn, lim, loff, wake = model_fault("enable_low", "mid", -0.5, 50e-6, 1.0, 200e-6, 150e-6)
    near(measure.level_at(times, loff, 149.9e-6), 1.0, 0)
    near(max(value for t, value in zip(times, loff) if t > 150.005e-6), 0.0, 0)


@case
def loff_wake_high():
    # saturated from the start, LIM high through WAKE: LOFF low while WAKE
    # is high, then up 12 us after WAKE falls at 25 us
    times, out, drawn, lim, loff, wake = model_fault("wake_high", "mid", -0.5, 0.0, 1.0, 100e-6)
    wake_fall = measure.low_from(times, wake, times[0])
    near(wake_fall, 25e-6, 0.02e-6)
    near(measure.high_time(times, lim, 8e-6, wake_fall), wake_fall - 8e-6, 0.1e-6)
    near(measure.high_time(times, loff, times[0], wake_fall), 0.0, 0)
    near(measure.first_rise(times, loff, wake_fall) - wake_fall, 12e-6, 0.03e-6)


# ----------------------------------------------------------------------------
# limit and deglitch figures into the model bench
# ----------------------------------------------------------------------------

BLOCK_LOGS = {
    "ladder":   "rin_kohm = 90\nr1_mohm = 1.01\nr2_mohm = 3.03\nratio_g40 = 40.4\ncarm_pf = 9.5\n",
    "follower": "gbw_mhz = 0.44\nloop_a0_db = 92\ncin_pf = 3.5\ngm6_us = 2600\n",
    "psrr":     "psrr_1k_db = 105\n",
    "ripple":   "out_pp = 0.002\nsupply_pp = 0.1\n",
    "enable":   "bias_en_us = 0.25\nwake_en_us = 18\n",
    "limit":    "i_short_vss_ua = 28.0\ni_short_vdd_ua = 36.0\ni_mid_up_ua = 30\n",
    "deglitch": "deglitch_rise_us = 14.0\ndeglitch_fall_us = 19.0\n",
    "slew":     "",
}


def canned(logs):
    """ngspice's stand-in for the model bench: block logs as given, and the
    slew bench's ramps into both limits."""
    times = [index * 0.05e-6 for index in range(3201)]
    values = [1.65 if t < 20e-6 else max(0.05, 1.65 - 0.25e6 * (t - 20e-6)) if t < 80e-6
              else min(3.25, 0.05 + 0.25e6 * (t - 80e-6)) for t in times]

    def simulate(name, deck, folder, header, netlist, params=None):
        if name not in logs:
            raise bench.BenchError(f"no canned log for {name}")
        if name == "slew":
            (folder / "slew.txt").write_text("".join(f"{t:.9e} {v:.9e}\n" for t, v in zip(times, values)))
        log = folder / f"{name}.log"
        log.write_text(logs[name])
        return log
    return simulate


def with_canned(logs, function, *args):
    real_simulate, bench.simulate = bench.simulate, canned(logs)
    try:
        return function(*args)
    finally:
        bench.simulate = real_simulate


def bench_fails(name, logs):
    """bench.py's main on canned logs must return 1."""
    folder = WORK / name
    folder.mkdir()
    names = ["SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_CORNER", "SIGNOFF_VDD"]
    saved = {key: os.environ.get(key) for key in names}
    os.environ.update(SIGNOFF_DIR=str(folder), SIGNOFF_HEADER=str(folder / "header.spice"),
                      SIGNOFF_NETLIST=str(folder / "cells.spice"), SIGNOFF_CORNER="typ", SIGNOFF_VDD="3.3")
    try:
        status = with_canned(logs, bench.main)
    finally:
        for key, value in saved.items():
            if value is None:
                os.environ.pop(key, None)
            else:
                os.environ[key] = value
    if status != 1:
        raise AssertionError(f"bench.py returned {status}")


@case
def bench_limit_known():
    folder = WORK / "limit_known"
    folder.mkdir()
    values, ratio = with_canned(BLOCK_LOGS, bench.parameters, folder,
                                folder / "header.spice", folder / "cells.spice", 3.3)
    near(values["I_LIM_SOURCE_A"], 28e-6, 1e-12)
    near(values["I_LIM_SINK_A"], 36e-6, 1e-12)
    near(values["DEGLITCH_RISE_S"], 14e-6, 1e-12)
    near(values["DEGLITCH_FALL_S"], 19e-6, 1e-12)
    bench.check_parameters(values)


@case
def bench_limit_missing():
    bench_fails("limit_missing", dict(BLOCK_LOGS, limit="i_short_vss_ua = 28.0\ni_mid_up_ua = 30\n"))
    bench_fails("limit_empty", dict(BLOCK_LOGS, limit=""))


@case
def bench_limit_garbled():
    bench_fails("limit_garbled", dict(BLOCK_LOGS, limit="i_short_vss_ua = 2.8e+01uA\ni_short_vdd_ua = 36.0\n"))
    bench_fails("limit_nan", dict(BLOCK_LOGS, limit="i_short_vss_ua = 28.0\ni_short_vdd_ua = nan\n"))
    bench_fails("limit_zero", dict(BLOCK_LOGS, limit="i_short_vss_ua = 0\ni_short_vdd_ua = 36.0\n"))


@case
def bench_deglitch_missing():
    bench_fails("deglitch_missing", dict(BLOCK_LOGS, deglitch="deglitch_rise_us = 14.0\n"))


@case
def bench_deglitch_garbled():
    bench_fails("deglitch_garbled", dict(BLOCK_LOGS, deglitch="deglitch_rise_us = 14.0\ndeglitch_fall_us = 1.9e\n"))
    bench_fails("deglitch_negative", dict(BLOCK_LOGS, deglitch="deglitch_rise_us = -14.0\ndeglitch_fall_us = 19.0\n"))


@case
def model_relative_folder():
    # make ecg names its output folder relative to the project
    folder = (WORK / "relative").relative_to(ROOT)
    (ROOT / folder).mkdir()
    bench.write_parameters(IDEAL, ROOT / folder, "relative")
    saved = pathlib.Path.cwd()
    os.chdir(ROOT)
    try:
        bench.run_model(folder, "tb_step", ["+cms_step=-2.5e-3", "+step_at=100e-6", "+stop_at=200e-6",
                                            f"+wave={ROOT / folder / 'wave.txt'}"])
    finally:
        os.chdir(saved)
    times, values = measure.read_wave(ROOT / folder / "wave.txt")
    near(measure.step_size(times, values, 100e-6), 0.1, 1e-3)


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
        except Exception as error:  # noqa: BLE001, a crash fails its own case only
            print(f"FAIL {function.__name__}: {type(error).__name__}: {error}")
            failed += 1
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())

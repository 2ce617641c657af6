#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# ecg.py    one second of ECG common mode on the model
# ----------------------------------------------------------------------------
# python3 model/ecg.py PARAMETER_FOLDER OUTPUT_FOLDER
#
# PARAMETER_FOLDER holds the ambrel_params.svh that the model bench wrote.
# The waveform, every 20 us, LIM and LOFF at every change, and the figures go
# to OUTPUT_FOLDER.

import math
import pathlib
import subprocess
import sys
import time

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import bench    # noqa: E402
import measure  # noqa: E402

MAINS_HZ = 50.0
OFF_S = 0.5
BACK_S = 0.7

# 50 Hz before the electrode comes off, twenty periods
WINDOW = (0.1, 0.5)


def main():
    if len(sys.argv) != 3:
        print("usage: python3 model/ecg.py PARAMETER_FOLDER OUTPUT_FOLDER", file=sys.stderr)
        return 2
    # absolute, because the testbench runs inside the output folder
    parameters, folder = pathlib.Path(sys.argv[1]).resolve(), pathlib.Path(sys.argv[2]).resolve()
    if not (parameters / "ambrel_params.svh").is_file():
        print(f"ecg.py: no ambrel_params.svh in {parameters}", file=sys.stderr)
        return 1
    folder.mkdir(parents=True, exist_ok=True)
    wave = folder / "ecg.txt"
    levels = folder / "levels.txt"

    started = time.monotonic()
    try:
        bench.run_model(folder, "tb_ecg", [f"+wave={wave}", f"+levels={levels}",
                                           f"+off_at={OFF_S:g}", f"+back_at={BACK_S:g}"], parameters)
    except (bench.BenchError, subprocess.SubprocessError) as error:
        print(f"ecg.py: {error}", file=sys.stderr)
        return 1
    seconds = time.monotonic() - started

    try:
        printed = measure.read_values(folder / "tb_ecg.log",
                                      ["out_low_v", "out_high_v", "out_ripple_mvpp", "limited_ms",
                                       "out_off_low_v", "out_off_high_v", "body_off_low_v", "body_off_high_v"])
        times, vdd, out, body, passive, _, _ = measure.read_table(wave, 7)
        driven_50 = measure.tone_amplitude(times, body, MAINS_HZ, *WINDOW)
        passive_50 = measure.tone_amplitude(times, passive, MAINS_HZ, *WINDOW)

        # LOFF in place, off and back
        edges, lim, loff = measure.read_levels(levels, 3)
        loff_before = measure.high_time(edges, loff, edges[0], OFF_S)
        loff_rise = measure.first_rise(edges, loff, OFF_S) - OFF_S
        loff_off = measure.high_time(edges, loff, OFF_S, BACK_S) / (BACK_S - OFF_S)
        lim_off = measure.high_time(edges, lim, OFF_S, BACK_S) / (BACK_S - OFF_S)
        loff_back = measure.low_from(edges, loff, BACK_S) - BACK_S
    except measure.MeasureError as error:
        print(f"ecg.py: {error}", file=sys.stderr)
        return 1

    figures = {
        "body_50hz_passive_mv":  passive_50 * 1e3,
        "body_50hz_driven_mv":   driven_50 * 1e3,
        "reduction_50hz_db":     20 * math.log10(passive_50 / driven_50),
        "out_low_v":             printed["out_low_v"],
        "out_high_v":            printed["out_high_v"],
        "out_ripple_mvpp":       printed["out_ripple_mvpp"],
        "out_limited_ms":        printed["limited_ms"],
        "loff_before_ms":        loff_before * 1e3,
        "loff_rise_us":          loff_rise * 1e6,
        "loff_off_pct":          loff_off * 100,
        "lim_off_pct":           lim_off * 100,
        "loff_back_us":          loff_back * 1e6,
        "out_off_low_v":         printed["out_off_low_v"],
        "out_off_high_v":        printed["out_off_high_v"],
        "body_off_low_v":        printed["body_off_low_v"],
        "body_off_high_v":       printed["body_off_high_v"],
        "vdd33_end_v":           vdd[-1],
        "run_s":                 seconds,
    }
    lines = [f"{name} = {value:.6g}" for name, value in figures.items()]
    (folder / "figures.txt").write_text("\n".join(lines) + "\n")
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())

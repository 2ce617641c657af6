#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# ecg.py    one second of ECG common mode on the model
# ----------------------------------------------------------------------------
# python3 model/ecg.py PARAMETER_FOLDER OUTPUT_FOLDER
#
# PARAMETER_FOLDER holds the ambrel_params.svh that the model bench wrote.
# The waveform, every 20 us, and the figures go to OUTPUT_FOLDER.

import math
import pathlib
import subprocess
import sys
import time

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import bench    # noqa: E402
import measure  # noqa: E402

MAINS_HZ = 50.0
WINDOW = (0.5, 1.0)


def main():
    if len(sys.argv) != 3:
        print("usage: python3 model/ecg.py PARAMETER_FOLDER OUTPUT_FOLDER", file=sys.stderr)
        return 2
    parameters, folder = pathlib.Path(sys.argv[1]), pathlib.Path(sys.argv[2])
    if not (parameters / "ambrel_params.svh").is_file():
        print(f"ecg.py: no ambrel_params.svh in {parameters}", file=sys.stderr)
        return 1
    folder.mkdir(parents=True, exist_ok=True)
    wave = folder / "ecg.txt"

    started = time.monotonic()
    try:
        bench.run_model(folder, "tb_ecg", [f"+wave={wave}"], parameters)
    except (bench.BenchError, subprocess.SubprocessError) as error:
        print(f"ecg.py: {error}", file=sys.stderr)
        return 1
    seconds = time.monotonic() - started

    try:
        printed = measure.read_values(folder / "tb_ecg.log",
                                      ["out_low_v", "out_high_v", "out_ripple_mvpp", "limited_ms"])
        times, vdd, out, body, passive = measure.read_table(wave, 5)
        driven_50 = measure.tone_amplitude(times, body, MAINS_HZ, *WINDOW)
        passive_50 = measure.tone_amplitude(times, passive, MAINS_HZ, *WINDOW)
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
        "vdd33_end_v":           vdd[-1],
        "run_s":                 seconds,
    }
    lines = [f"{name} = {value:.6g}" for name, value in figures.items()]
    (folder / "figures.txt").write_text("\n".join(lines) + "\n")
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())

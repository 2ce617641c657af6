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
import measure  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parent.parent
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
    binary = folder / "tb_ecg.vvp"
    wave = folder / "ecg.txt"

    compile_run = subprocess.run(["iverilog", "-g2012", "-I", str(parameters), "-o", str(binary),
                                  str(ROOT / "model" / "ambrel.sv"), str(ROOT / "model" / "tb_ecg.sv")],
                                 capture_output=True, text=True)
    if compile_run.returncode != 0:
        print(f"ecg.py: iverilog: {compile_run.stderr.strip()}", file=sys.stderr)
        return 1
    started = time.monotonic()
    run = subprocess.run(["vvp", "-n", str(binary), f"+wave={wave}"], capture_output=True, text=True,
                         timeout=1200)
    seconds = time.monotonic() - started
    (folder / "tb_ecg.log").write_text(run.stdout + run.stderr)
    if run.returncode != 0 or "FATAL" in run.stdout + run.stderr:
        print(f"ecg.py: vvp failed, see {folder / 'tb_ecg.log'}", file=sys.stderr)
        return 1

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

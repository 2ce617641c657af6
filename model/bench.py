#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# bench.py    model parameters from block runs, then model against transistors
# ----------------------------------------------------------------------------
# python3 model/bench.py
#
# Runs inside signoff's command bench: SIGNOFF_DIR, SIGNOFF_HEADER and
# SIGNOFF_NETLIST name the run folder, the corner's models and the cells
# (extracted where drawn). The parameters go to ambrel_params.svh and
# parameters.txt in the run folder.

import concurrent.futures
import math
import os
import pathlib
import re
import subprocess
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import measure  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parent.parent
BENCHES = ROOT / "benches"
WRAPPERS = [ROOT / "spice" / "ambrel_opamp.spice", ROOT / "spice" / "ambrel.spice"]
ERROR = re.compile(r"^\s*(Error|error:)|failed!|simulation\(s\) aborted", re.M)

STEP_OUT_V = 0.1
STEP_AT_S = 20e-6
STEP_STOP_S = 420e-6


class BenchError(RuntimeError):
    pass


# ----------------------------------------------------------------------------
# decks
# ----------------------------------------------------------------------------

def deck_text(bench, header, netlist, params):
    """A bench deck with signoff's models and cells in place of its includes."""
    lines = bench.read_text().splitlines()
    body = []
    for line in lines[1:]:
        words = line.split()
        if words[:1] == [".include"] and words[1].startswith("../spice/"):
            continue
        if words[:1] == [".include"] and words[1].startswith("measure/"):
            line = f".include {BENCHES / words[1]}"
        if words[:1] == [".end"]:
            break
        body.append(line)
    wrappers = []
    for path in WRAPPERS:
        wrappers += [line for line in path.read_text().splitlines()
                     if not line.lower().startswith(".include")]
    corner = [line for line in header.read_text().splitlines() if line.startswith(".param")]
    extra = [f".param {name}={value}" for name, value in params.items()]
    return "\n".join([f"* model bench: {bench.stem}",
                      f".include {header}", f".include {netlist}",
                      *wrappers, *body, *corner, *extra, ".end", ""])


def simulate(name, bench, folder, header, netlist, params=None):
    deck = folder / f"{name}.sp"
    deck.write_text(deck_text(bench, header, netlist, params or {}))
    log = folder / f"{name}.log"
    try:
        run = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True,
                             text=True, timeout=1800)
    except subprocess.TimeoutExpired:
        raise BenchError(f"{name}: ngspice timed out") from None
    log.write_text(run.stdout + run.stderr)
    problem = ERROR.search(run.stdout + run.stderr)
    if run.returncode != 0 or problem:
        raise BenchError(f"{name}: ngspice failed ({problem.group(0) if problem else run.returncode}), see {log}")
    return log


# ----------------------------------------------------------------------------
# parameters
# ----------------------------------------------------------------------------

# The block runs are independent, so they run side by side, each ngspice on
# one thread; their figures are read in the order below, so the first
# failure in that order is the one reported.
BLOCK_RUNS = [
    ("ladder", ["rin_kohm", "r1_mohm", "r2_mohm", "ratio_g40", "carm_pf"]),
    ("follower", ["gbw_mhz", "loop_a0_db", "cin_pf", "gm6_us"]),
    ("psrr", ["psrr_1k_db"]),
    ("ripple", ["out_pp", "supply_pp"]),
    ("enable", ["bias_en_us", "wake_en_us"]),
    ("limit", ["i_short_vss_ua", "i_short_vdd_ua"]),
    ("deglitch", ["deglitch_rise_us", "deglitch_fall_us"]),
    ("slew", None),
]
PARALLEL_RUNS = 4


def parameters(folder, header, netlist, vdd):
    with concurrent.futures.ThreadPoolExecutor(PARALLEL_RUNS) as pool:
        runs = {name: pool.submit(simulate, name, BENCHES / f"{name}.sp", folder, header, netlist)
                for name, _ in BLOCK_RUNS}
        figures = {}
        for name, wanted in BLOCK_RUNS:
            log = runs[name].result()
            if wanted is not None:
                figures[name] = measure.read_values(log, wanted)
    ladder, follower, psrr, ripple, enable, limit, deglitch = (
        figures[name] for name in ["ladder", "follower", "psrr", "ripple", "enable", "limit", "deglitch"])
    times, values = measure.read_wave(folder / "slew.txt")

    if enable["wake_en_us"] <= enable["bias_en_us"]:
        raise BenchError("WAKE falls before the bias is up")
    return {
        "R_IN_OHM":          ladder["rin_kohm"] * 1e3,
        "R_1_OHM":           ladder["r1_mohm"] * 1e6,
        "R_2_OHM":           ladder["r2_mohm"] * 1e6,
        "C_ARM_F":           ladder["carm_pf"] * 1e-12,
        "C_SUM_F":           follower["cin_pf"] * 1e-12,
        "GBW_HZ":            follower["gbw_mhz"] * 1e6,
        "A0":                10 ** (follower["loop_a0_db"] / 20),
        "R_OUT_OHM":         1e6 / follower["gm6_us"],
        "SLEW_FALL_V_PER_S": measure.transition_slew(times, values, 20e-6, 80e-6),
        "SLEW_RISE_V_PER_S": measure.transition_slew(times, values, 80e-6, 140e-6),
        "OUT_LOW_V":         measure.value_at(times, values, 79e-6),
        "OUT_HEADROOM_V":    vdd - measure.value_at(times, values, 139e-6),
        "VDD33_V":           vdd,
        "PSRR_1K_DB":        psrr["psrr_1k_db"],
        "RIPPLE_GAIN_20M":   ripple["out_pp"] / ripple["supply_pp"],
        "BIAS_START_S":      enable["bias_en_us"] * 1e-6,
        "WAKE_HOLD_S":       (enable["wake_en_us"] - enable["bias_en_us"]) * 1e-6,
        "I_LIM_SOURCE_A":    limit["i_short_vss_ua"] * 1e-6,
        "I_LIM_SINK_A":      limit["i_short_vdd_ua"] * 1e-6,
        "DEGLITCH_RISE_S":   deglitch["deglitch_rise_us"] * 1e-6,
        "DEGLITCH_FALL_S":   deglitch["deglitch_fall_us"] * 1e-6,
    }, ladder["ratio_g40"]


def check_parameters(values):
    for name, value in values.items():
        if not (math.isfinite(value) and value > 0):
            raise BenchError(f"parameter {name} = {value:g}")


def write_parameters(values, folder, corner):
    width = max(map(len, values))
    rows = [f"  .{name:<{width}} ({value:.6e})" for name, value in values.items()]
    (folder / "ambrel_params.svh").write_text(
        f"// ambrel_params.svh    model parameters at {corner}, written by model/bench.py\n"
        "`define AMBREL_PARAMS \\\n" + ", \\\n".join(rows) + "\n")
    (folder / "parameters.txt").write_text(
        "".join(f"{name:<{width}}  {value:.6e}\n" for name, value in values.items()))


# ----------------------------------------------------------------------------
# model on the step
# ----------------------------------------------------------------------------

def run_model(folder, testbench, plusargs, parameters=None, source=None):
    """Compiles a testbench (model/TESTBENCH.sv unless source is given) with
    ambrel_params.svh from parameters (the run folder unless given) and runs
    it in the run folder."""
    folder = pathlib.Path(folder).resolve()
    binary = folder / f"{testbench}.vvp"
    source = source or ROOT / "model" / f"{testbench}.sv"
    compile_run = subprocess.run(["iverilog", "-g2012", "-I", str(parameters or folder), "-o", str(binary),
                                  str(ROOT / "model" / "ambrel.sv"), str(source)],
                                 capture_output=True, text=True, timeout=300)
    if compile_run.returncode != 0:
        raise BenchError(f"iverilog: {compile_run.stderr.strip()}")
    run = subprocess.run(["vvp", "-n", str(binary), *plusargs], cwd=folder,
                         capture_output=True, text=True, timeout=1800)
    (folder / f"{testbench}.log").write_text(run.stdout + run.stderr)
    if run.returncode != 0 or re.search("FATAL|ERROR", run.stdout + run.stderr):
        raise BenchError(f"vvp {testbench} failed, see {folder / (testbench + '.log')}")
    return run.stdout


def main():
    try:
        folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
        header = pathlib.Path(os.environ["SIGNOFF_HEADER"])
        netlist = pathlib.Path(os.environ["SIGNOFF_NETLIST"])
        corner = os.environ["SIGNOFF_CORNER"]
        vdd = float(os.environ["SIGNOFF_VDD"])
    except (KeyError, ValueError) as error:
        print(f"bench.py: no signoff environment ({error})", file=sys.stderr)
        return 2
    try:
        values, ratio_g40 = parameters(folder, header, netlist, vdd)
        check_parameters(values)
        write_parameters(values, folder, corner)

        # one CMS step that moves OUT by 100 mV at -40
        cms_step = -STEP_OUT_V / ratio_g40
        simulate("step", BENCHES / "step.sp", folder, header, netlist,
                 {"cms_step": f"{cms_step:.6e}", "step_at": STEP_AT_S, "stop_at": STEP_STOP_S})
        tran_times, tran_values = measure.read_wave(folder / "step.txt")
        model_step_at = 200e-6
        run_model(folder, "tb_step", [f"+cms_step={cms_step:.6e}", f"+step_at={model_step_at:g}",
                                      f"+stop_at={model_step_at + STEP_STOP_S - STEP_AT_S:g}",
                                      f"+wave={folder / 'model_step.txt'}"])
        model_times, model_values = measure.read_wave(folder / "model_step.txt")

        settle_tran = measure.settle_time(tran_times, tran_values, STEP_AT_S)
        settle_model = measure.settle_time(model_times, model_values, model_step_at)
        step_tran = measure.step_size(tran_times, tran_values, STEP_AT_S)
        step_model = measure.step_size(model_times, model_values, model_step_at)
    except (BenchError, measure.MeasureError, OSError, subprocess.SubprocessError) as error:
        print(f"bench.py: {error}", file=sys.stderr)
        return 1

    figures = {
        "settle_transistors_us": settle_tran * 1e6,
        "settle_model_us":       settle_model * 1e6,
        "settle_err_pct":        measure.settle_error_pct(settle_model, settle_tran),
        "step_transistors_mv":   step_tran * 1e3,
        "step_model_mv":         step_model * 1e3,
        "gain":                  step_model / cms_step,
        "gbw_mhz":               values["GBW_HZ"] / 1e6,
        "slew_rise_v_per_us":    values["SLEW_RISE_V_PER_S"] / 1e6,
        "slew_fall_v_per_us":    values["SLEW_FALL_V_PER_S"] / 1e6,
        "out_low_v":             values["OUT_LOW_V"],
        "out_headroom_v":        values["OUT_HEADROOM_V"],
        "bias_start_us":         values["BIAS_START_S"] * 1e6,
        "wake_hold_us":          values["WAKE_HOLD_S"] * 1e6,
        "i_lim_source_ua":       values["I_LIM_SOURCE_A"] * 1e6,
        "i_lim_sink_ua":         values["I_LIM_SINK_A"] * 1e6,
        "deglitch_rise_us":      values["DEGLITCH_RISE_S"] * 1e6,
        "deglitch_fall_us":      values["DEGLITCH_FALL_S"] * 1e6,
    }
    for name, value in figures.items():
        if not math.isfinite(value):
            print(f"bench.py: {name} = {value}", file=sys.stderr)
            return 1
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

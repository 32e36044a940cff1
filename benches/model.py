#!/usr/bin/env python3
import gzip
import os
import resource
import shutil
import sys
import time

import numpy as np

sys.path.insert(0, os.getcwd())
from benches import model_fit, model_noise  # noqa: E402
from tools.model_figures import (bandwidth, linear_transfer, peaking, read_record, response,  # noqa: E402
                                 run_bench, worst_bandwidth, worst_peaking)
from tools.waveform import WaveformError  # noqa: E402

ROOT = os.getcwd()
OUT = os.environ["SIGNOFF_DIR"]
BINARY = os.path.join(ROOT, "build", "model", "model_bench")

F_REF = 50e6
RATIOS = (8, 10, 12)
# TRANSFER
# The noise bench's two ends of sampler jitter. The reference is modulated by half the sampler's
# jitter, which lowers the bang-bang gain by a few percent. A smaller modulation is lost in the
# sampler's own jitter, which acts on the loop as reference noise.
SAMPLER_JITTER = (5e-12, 12e-12)
MODULATION_SHARE = 0.5
BANDWIDTH_RANGE = (1e6, 4e6)            # the specification's bandwidth row
LINEAR_GRID = np.logspace(4, 8, 801)

# COLD START
PHASES = (0.0, 0.25, 0.5, 0.75)
DUTY_END = 0.036                        # duty error near the trim rail (R11)
EDGE_ERROR = 0.017                      # band 1 this much fast of the target, the top of band 0's spacing

cpu_model = 0.0
runs = 0
model_failures = 0


def run_model(name, case, ratio, params, **arguments):
    """Figures printed by one run of the model bench."""
    global cpu_model, runs, model_failures
    extra = [f"+{key}={value}" for key, value in arguments.items()]
    try:
        values, _, cpu = run_bench(BINARY, OUT, name, case, ratio, params, extra)
    except WaveformError as error:
        sys.exit(str(error))
    cpu_model += cpu
    runs += 1
    model_failures += int(values["failures"])
    return values


def locked(name, values):
    if values.get("lock_us", -1.0) < 0:
        sys.exit(f"{name}: no lock, so there is no lock time to give")
    return values["lock_us"]


# BANDWIDTH AND PEAKING

def transfer_figures(params, figures):
    bandwidths = {}
    peaks = {}
    cases = {}
    for ratio in RATIOS:
        for sigma in SAMPLER_JITTER:
            name = f"n{ratio}_j{sigma * 1e12:.0f}"
            path = os.path.join(OUT, f"transfer_{name}.txt")
            values = run_model(f"transfer_{name}", "transfer", ratio, dict(params[ratio], bb_jitter=sigma),
                               pm_ps=f"{MODULATION_SHARE * sigma * 1e12:g}", record=path)
            locked(f"transfer_{name}", values)
            try:
                f, h = response(read_record(path))
                bandwidths[name] = bandwidth(f, h)
                peaks[name] = peaking(f, h)
            except WaveformError as error:
                sys.exit(f"transfer_{name}: {error}")
            with open(path, "rb") as source, gzip.open(path + ".gz", "wb") as target:
                shutil.copyfileobj(source, target)
            os.remove(path)
            cases[name] = (ratio, sigma)
            figures[f"bandwidth_{name}_mhz"] = bandwidths[name] / 1e6
            figures[f"peaking_{name}_db"] = peaks[name]

    bandwidth_case, worst = worst_bandwidth(bandwidths, *BANDWIDTH_RANGE)
    figures["bandwidth_mhz"] = worst / 1e6
    peaking_case, figures["peaking_db"] = worst_peaking(peaks)
    print(f"worst bandwidth: {bandwidth_case}; worst peaking: {peaking_case}", file=sys.stderr)

    # LINEAR LOOP OF THE WORST CASES
    try:
        ratio, sigma = cases[bandwidth_case]
        h = linear_transfer(LINEAR_GRID, params[ratio], sigma, F_REF, figures[f"start_code_n{ratio}"])
        figures["bandwidth_linear_mhz"] = bandwidth(LINEAR_GRID, h) / 1e6
        ratio, sigma = cases[peaking_case]
        h = linear_transfer(LINEAR_GRID, params[ratio], sigma, F_REF, figures[f"start_code_n{ratio}"])
        figures["peaking_linear_db"] = peaking(LINEAR_GRID, h)
    except WaveformError as error:
        sys.exit(f"linear loop: {error}")
    figures["bandwidth_vs_linear_pct"] = 100 * (figures["bandwidth_mhz"] / figures["bandwidth_linear_mhz"] - 1)


# COLD START

def edge_point(params, ratio):
    """f_point that puts band 1 at mid-code EDGE_ERROR above the target of N."""
    band_one = params["band_share"] * params["i_unit"] * (params["band_base"] + 1) / params["i_point"]
    return ratio * F_REF * (1 + EDGE_ERROR) / band_one ** params["k_f"]


def coldstart_figures(params, figures):
    drops = 0
    worst = {}
    for ratio in RATIOS:
        for phase in PHASES:
            name = f"coldstart_n{ratio}_p{phase * 100:.0f}"
            values = run_model(name, "coldstart", ratio, dict(params[ratio], duty_offset=DUTY_END), phase=phase)
            lock_us = locked(name, values)
            worst[ratio] = max(worst.get(ratio, 0.0), lock_us)
            drops += int(values["lock_drops"])
        figures[f"coldstart_n{ratio}_us"] = worst[ratio]

    slowest = max(worst, key=worst.get)
    stress = dict(params[slowest], duty_offset=DUTY_END, f_point=edge_point(params[slowest], slowest))
    stress_us = 0.0
    for phase in PHASES:
        name = f"coldstart_edge_n{slowest}_p{phase * 100:.0f}"
        values = run_model(name, "coldstart", slowest, stress, phase=phase)
        stress_us = max(stress_us, locked(name, values))
        drops += int(values["lock_drops"])

    figures["coldstart_fitted_us"] = max(worst.values())
    figures["coldstart_edge_us"] = stress_us
    figures["coldstart_edge_ratio"] = slowest
    figures["coldstart_us"] = max(figures["coldstart_fitted_us"], stress_us)
    figures["lock_drops"] = drops


# DRIFT AFTER LOCK

def drift_figures(params, figures):
    drops = 0
    rails = 0
    for end in ("low", "high"):
        name = f"drift_{end}"
        values = run_model(name, "drift", 12, params[12], drift_end=f"{figures[f'drift_{end}_pct'] / 100:.6g}")
        locked(name, values)
        drops += int(values["drift_drops"])
        rails += int(values["rail_cycles"])
        figures[f"drift_{end}_code_min"] = values["code_min"]
        figures[f"drift_{end}_code_max"] = values["code_max"]
    figures["drift_drops"] = drops
    figures["drift_rail_cycles"] = rails


def main():
    start = time.time()
    if not os.path.isfile(BINARY):
        sys.exit(f"{BINARY} is missing, build it with make model")

    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    try:
        params, figures = model_fit.fit_blocks(os.path.join(OUT, "fit"))
    except model_fit.FitError as error:
        sys.exit(f"block fits: {error}")
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    fit_cpu = after.ru_utime + after.ru_stime - before.ru_utime - before.ru_stime
    print(f"block fits: {fit_cpu / 60:.3g} CPU minutes", file=sys.stderr)
    figures = dict(figures)

    transfer_figures(params, figures)
    coldstart_figures(params, figures)
    drift_figures(params, figures)
    print(f"model runs: {cpu_model / 60:.3g} CPU minutes in {runs} runs", file=sys.stderr)

    band, code = int(figures["start_band_n12"]), int(figures["start_code_n12"])
    try:
        figures.update(model_noise.model_jitter(BINARY, params[12], os.path.join(OUT, "noise"), band, code))
    except WaveformError as error:
        sys.exit(f"model noise runs: {error}")
    figures["model_failures"] = model_failures + int(figures.get("rj_failures", 0))

    for name, value in figures.items():
        print(f"{name} = {value:.4g}")
    print("Every figure above is the model's: its parameters fitted to block runs on transistors at this "
          "corner, or a run of the real-number model around the real RTL at those parameters. Random jitter "
          "is an estimate from device noise injected into the model, and the budget_* lines are the linear "
          "noise budget of the same sources.", file=sys.stderr)
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_minutes = {(cpu.ru_utime + cpu.ru_stime) / 60:.3g}", file=sys.stderr)
    print(f"wall_minutes = {(time.time() - start) / 60:.3g}", file=sys.stderr)


if __name__ == "__main__":
    main()

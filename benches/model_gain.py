#!/usr/bin/env python3
"""The proportional crossover of the model's block fits at N = 8, 10 and 12.

It makes the runs of the model bench's fits that set the crossover (the lock point searches, the tail
runs and the full-scale tail runs) and the same arithmetic, and nothing else, so a row of the
proportional gain is judged in a few minutes a corner.

    crossover = K_f * alpha * icp * R * f_ref / (2 pi * vprop_fs)

K_f from the two bracketing ring runs, alpha and vprop_fs from the tail's swing with vprop, icp the mean
of the up and down pump currents, R the loop resistor; the gain is a current ratio times a resistor
ratio, so only the ring's K_f moves it with N.
"""
import os
import resource
import sys
import time

sys.path.insert(0, os.getcwd())
from benches import model_fit  # noqa: E402
from tools.model_figures import deviation_pct, spread_pct  # noqa: E402
from tools.waveform import WaveformError  # noqa: E402

OUT = os.environ["SIGNOFF_DIR"]
RATIOS = (8, 10, 12)
# Design value of the proportional crossover, as high as the 4 MHz bandwidth row allows at the
# fast-hot crossing, where K_f is highest
CROSSOVER_DESIGN_HZ = 2.0e6


def main():
    start = time.time()
    try:
        figures = model_fit.fit_crossovers(os.path.join(OUT, "fit"), RATIOS)
    except model_fit.FitError as error:
        sys.exit(f"gain fits: {error}")
    crossovers = [figures[f"crossover_n{ratio}_mhz"] for ratio in RATIOS]
    try:
        figures["crossover_spread_pct"] = spread_pct(crossovers)
        figures["crossover_deviation_pct"] = deviation_pct(crossovers, CROSSOVER_DESIGN_HZ / 1e6)
    except WaveformError as error:
        sys.exit(f"crossover: {error}")
    for name, value in figures.items():
        print(f"{name} = {value:.4g}")
    print("Every figure above comes from the model's block fits on transistors at this corner.", file=sys.stderr)
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_minutes = {(cpu.ru_utime + cpu.ru_stime) / 60:.3g}", file=sys.stderr)
    print(f"wall_minutes = {(time.time() - start) / 60:.3g}", file=sys.stderr)


if __name__ == "__main__":
    main()

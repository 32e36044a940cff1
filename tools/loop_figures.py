import argparse
import sys

import numpy as np

from tools.pll import (average_power, frequency, hunting, lock_error, partner_errors,
                       phase_errors, static_phase)
from tools.waveform import WaveformError, column, edges, read_wrdata

HYSTERESIS = 0.1  # of vdd, for slow edges with supply noise


def loop_figures(path, ref="ref", fb="fb", supply_current="i_vdd", vdd=1.8,
                 ref_period=20e-9, last=20, hunt=40):
    data = read_wrdata(path)
    t = data["time"]
    level = vdd / 2
    ref_edges = edges(t, column(data, ref), level, "rise", HYSTERESIS * vdd)
    fb_edges = edges(t, column(data, fb), level, "rise", HYSTERESIS * vdd)
    current = column(data, supply_current)

    # Keep reference edges whose whole pairing window lies inside the record, so a
    # record that stops just after a reference edge does not look like a lost feedback edge.
    inside = (ref_edges - ref_period / 2 >= t[0]) & (ref_edges + ref_period / 2 <= t[-1])
    ref_edges = ref_edges[inside]
    if len(ref_edges) >= 2:
        measured = 1 / frequency(ref_edges)
        if abs(measured - ref_period) > 0.01 * ref_period:
            raise WaveformError(
                f"reference period {measured:.6e} s, expected {ref_period:.6e} s")

    # START AND LOCK ERRORS
    errors = partner_errors(ref_edges, fb_edges, ref_period)
    paired = np.flatnonzero(np.isfinite(errors))
    if len(paired) == 0:
        raise WaveformError(f"{path}: no feedback edge near any reference edge")
    start = abs(errors[paired[0]])
    window = max(last, hunt)
    lock_errors = phase_errors(ref_edges[-window:], fb_edges, ref_period)
    peak, rms = hunting(lock_errors, hunt)

    # POWER OVER THE LOCK WINDOW
    t1 = ref_edges[-1]
    power = average_power(t, current, vdd, t1 - last * ref_period, t1)

    return {
        "start_error_ps": start * 1e12,
        "lock_error_ps": lock_error(lock_errors, last) * 1e12,
        "static_phase_ps": static_phase(lock_errors, last) * 1e12,
        "power_mw": power * 1e3,
        "hunting_peak_ps": peak * 1e12,
        "hunting_rms_ps": rms * 1e12,
    }


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m tools.loop_figures",
        description="Phase error and power of a PLL transient written by ngspice wrdata.")
    parser.add_argument("file")
    parser.add_argument("--vdd", type=float, default=1.8)
    parser.add_argument("--ref", default="ref")
    parser.add_argument("--fb", default="fb")
    parser.add_argument("--supply-current", default="i_vdd",
                        help="supply current column, positive into the IP")
    parser.add_argument("--ref-period", type=float, default=20e-9)
    parser.add_argument("--last", type=int, default=20)
    parser.add_argument("--hunt", type=int, default=40, help="cycles over which the hunting is taken")
    options = parser.parse_args(argv)

    try:
        figures = loop_figures(options.file, options.ref, options.fb, options.supply_current,
                               options.vdd, options.ref_period, options.last, options.hunt)
    except WaveformError as error:
        print(f"loop_figures: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

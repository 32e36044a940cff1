import numpy as np

from tools.waveform import WaveformError, check_trace, column, edges, read_wrdata


def mean_between(t, y, t0, t1):
    """Time average of y over [t0, t1], trapezoidal, with interpolated ends."""
    t, y = check_trace(t, y)
    if not (t[0] <= t0 < t1 <= t[-1]):
        raise WaveformError(f"window {t0:.6e} to {t1:.6e} s is outside the record")
    inside = (t > t0) & (t < t1)
    times = np.concatenate(([t0], t[inside], [t1]))
    values = np.interp(times, t, y)
    return float(np.sum((values[1:] + values[:-1]) / 2 * np.diff(times)) / (t1 - t0))


def dac_step_figures(path, codes, pairs, hold, dither, vdd=1.8, ref_period=20e-9,
                     clock="reg", fast="i_fast", band="i_band"):
    """Boundary kicks and dither error of a DAC driven code by code from its registers.

    codes[n] is taken at the n-th rising edge of the register clock. The sequence starts with
    code 0 and code 1023, each held for `hold` cycles, then for each pair (a, b) holds a, holds b,
    and alternates a and b for `dither` cycles. One more cycle closes the record.
    """
    if hold < 2 or dither < 4 or dither % 2:
        raise WaveformError("hold must be 2 or more, dither an even count of 4 or more")
    expected = 2 * hold + len(pairs) * (2 * hold + dither) + 1
    if len(codes) != expected:
        raise WaveformError(f"{len(codes)} codes, the pairs need {expected}")
    data = read_wrdata(path)
    t = data["time"]
    current = column(data, fast)
    total = current + column(data, band)
    clock_edges = edges(t, column(data, clock), vdd / 2, "rise", 0.1 * vdd)
    if len(clock_edges) < len(codes) - 1:
        raise WaveformError(f"{len(clock_edges)} register clock edges, {len(codes) - 1} needed")
    periods = np.diff(clock_edges[:len(codes) - 1])
    if np.any(np.abs(periods - ref_period) > 0.01 * ref_period):
        raise WaveformError("register clock period differs from the reference period")

    # Windows end a tenth of a period before a register edge, so the next code never leaks in.
    guard = 0.1 * ref_period

    def static(n):
        return mean_between(t, current, clock_edges[n], clock_edges[n + 1] - guard)

    code0 = static(hold - 1)
    code_top = static(2 * hold - 1)
    lsb = (code_top - code0) / 1023
    if not lsb > 0:
        raise WaveformError("full-scale current is not above the code 0 current")

    kicks = []
    dithers = []
    dnl = []
    n = 2 * hold
    for a, b in pairs:
        if codes[n:n + hold] != [a] * hold or codes[n + hold:n + 2 * hold] != [b] * hold:
            raise WaveformError(f"codes do not hold {a} then {b} at cycle {n}")
        current_a = static(n + hold - 1)
        current_b = static(n + 2 * hold - 1)
        tail = mean_between(t, total, clock_edges[n + hold - 1], clock_edges[n + hold])
        dnl.append(abs(current_b - current_a) / lsb / abs(b - a) - 1)
        # charge beyond an ideal step at the register edge, which the ring integrates into phase
        for step, before, after in ((n + hold, current_a, current_b), (n + 2 * hold, current_b, current_a)):
            lead = guard
            edge, end = clock_edges[step], clock_edges[step + 1]
            charge = ((mean_between(t, current, edge - lead, edge) - before) * lead
                      + (mean_between(t, current, edge, end) - after) * (end - edge))
            kicks.append((charge, charge / tail))
        first = n + 2 * hold + 2
        last = n + 2 * hold + dither
        mean = mean_between(t, current, clock_edges[first] - guard, clock_edges[last] - guard)
        dithers.append((mean - (current_a + current_b) / 2) / lsb)
        n += 2 * hold + dither

    worst_dither = max(dithers, key=abs)
    worst_kick = max(kicks, key=lambda k: abs(k[0]))
    return {
        "kick_fc": float(worst_kick[0]) * 1e15,
        "kick_ps": float(abs(worst_kick[1])) * 1e12,
        "dither_error_lsb": worst_dither,
        "boundary_dnl_lsb": max(dnl, key=abs),
        "lsb_na": lsb * 1e9,
        "full_scale_ua": (code_top - code0) * 1e6,
    }

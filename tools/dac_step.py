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


def full_scale_codes(hold):
    """Code 0, then code 1023, each held `hold` cycles, and one cycle to close the record."""
    return [0] * hold + [1023] * (hold + 1)


def pair_codes(a, b, settle, hold, dither):
    """Code a for settle + hold cycles, b for hold cycles, then a and b alternating for dither
    cycles, and one cycle to close the record."""
    codes = [a] * (settle + hold) + [b] * hold + [a, b] * (dither // 2)
    return codes + [codes[-1]]


class _Record:
    """One run's record: the DAC current against the register clock, which takes codes[n] at its
    n-th rising edge (codes[0] is the code the run starts from)."""

    def __init__(self, path, codes, vdd, ref_period, clock, fast, band):
        data = read_wrdata(path)
        self.t = data["time"]
        self.current = column(data, fast)
        self.total = self.current + column(data, band)
        self.edges = edges(self.t, column(data, clock), vdd / 2, "rise", 0.1 * vdd)
        if len(self.edges) < len(codes):
            raise WaveformError(f"{path}: {len(self.edges)} register clock edges, {len(codes)} needed")
        periods = np.diff(self.edges[:len(codes)])
        if np.any(np.abs(periods - ref_period) > 0.01 * ref_period):
            raise WaveformError(f"{path}: register clock period differs from the reference period")
        # Windows end a tenth of a period before a register edge, so the next code never leaks in.
        self.guard = 0.1 * ref_period

    def static(self, n):
        """Mean current through the cycle that starts at register edge n."""
        return mean_between(self.t, self.current, self.edges[n], self.edges[n + 1] - self.guard)

    def kick(self, step, before, after):
        """Signed charge beyond an ideal step at register edge `step`, which the ring integrates
        into phase, and that charge over the tail charge of one cycle."""
        edge, end = self.edges[step], self.edges[step + 1]
        charge = ((mean_between(self.t, self.current, edge - self.guard, edge) - before) * self.guard
                  + (mean_between(self.t, self.current, edge, end) - after) * (end - edge))
        tail = mean_between(self.t, self.total, self.edges[step - 1], edge)
        return charge, charge / tail


def full_scale(path, hold, vdd=1.8, ref_period=20e-9, clock="reg", fast="i_fast", band="i_band"):
    """Static currents at code 0 and code 1023 from a record of full_scale_codes(hold)."""
    if hold < 2:
        raise WaveformError("hold must be 2 or more")
    record = _Record(path, full_scale_codes(hold), vdd, ref_period, clock, fast, band)
    return record.static(hold - 1), record.static(2 * hold - 1)


def pair_figures(path, a, b, settle, hold, dither, lsb, vdd=1.8, ref_period=20e-9,
                 clock="reg", fast="i_fast", band="i_band"):
    """Kicks of the steps a to b and b to a, the dither error and the step's DNL, from a record
    of pair_codes(a, b, settle, hold, dither)."""
    if settle < 1 or hold < 2 or dither < 4 or dither % 2:
        raise WaveformError("settle must be 1 or more, hold 2 or more, dither an even count of 4 or more")
    if not lsb > 0:
        raise WaveformError("the LSB current must be positive")
    record = _Record(path, pair_codes(a, b, settle, hold, dither), vdd, ref_period, clock, fast, band)
    n = settle
    current_a = record.static(n + hold - 1)
    current_b = record.static(n + 2 * hold - 1)
    kicks = [record.kick(n + hold, current_a, current_b), record.kick(n + 2 * hold, current_b, current_a)]
    # the first two dither cycles carry the b to a kick and its partner, so the mean starts after them
    first = n + 2 * hold + 2
    last = n + 2 * hold + dither
    mean = mean_between(record.t, record.current, record.edges[first] - record.guard,
                        record.edges[last] - record.guard)
    return {
        "kicks": kicks,
        "dither_lsb": (mean - (current_a + current_b) / 2) / lsb,
        "dnl_lsb": abs(current_b - current_a) / lsb / abs(b - a) - 1,
    }


def dac_step_figures(full_path, full_hold, pair_paths, settle, hold, dither, vdd=1.8, ref_period=20e-9,
                     clock="reg", fast="i_fast", band="i_band"):
    """Worst kick, dither error and boundary DNL over the pairs.

    full_path is the record of full_scale_codes(full_hold); pair_paths maps each pair (a, b) to the
    record of its own run, pair_codes(a, b, settle, hold, dither), which starts settled at a.
    """
    if not pair_paths:
        raise WaveformError("no pair records")
    code0, code_top = full_scale(full_path, full_hold, vdd, ref_period, clock, fast, band)
    lsb = (code_top - code0) / 1023
    if not lsb > 0:
        raise WaveformError("full-scale current is not above the code 0 current")
    kicks, dithers, dnl = [], [], []
    for (a, b), path in pair_paths.items():
        figures = pair_figures(path, a, b, settle, hold, dither, lsb, vdd, ref_period, clock, fast, band)
        kicks += figures["kicks"]
        dithers.append(figures["dither_lsb"])
        dnl.append(figures["dnl_lsb"])
    worst_kick = max(kicks, key=lambda k: abs(k[0]))
    return {
        "kick_fc": float(worst_kick[0]) * 1e15,
        "kick_ps": float(abs(worst_kick[1])) * 1e12,
        "dither_error_lsb": max(dithers, key=abs),
        "boundary_dnl_lsb": max(dnl, key=abs),
        "lsb_na": lsb * 1e9,
        "full_scale_ua": (code_top - code0) * 1e6,
    }

import numpy as np

from tools.waveform import WaveformError, column, crossings, read_wrdata


def _read(path, stop):
    data = read_wrdata(path)
    t = data["time"]
    if stop is not None and t[-1] < stop * (1 - 1e-6):
        raise WaveformError(f"{path}: run ends at {t[-1]:.6g} s, before {stop:.6g} s")
    return data, t


def ref_stop_figures(path, vdd, settle, stop=None):
    """Largest |vprop - vprop_ref| once hold has taken effect, with the reference stopped after lock.

    hold takes effect settle seconds after hold_q crosses mid-supply. The run must show the case
    that hold mends: the reference's last edge, then dn set by the feedback before hold rises.
    """
    data, t = _read(path, stop)
    hold = column(data, "hold_q")
    ref = column(data, "ref_clk")
    dn = column(data, "dn")
    up = column(data, "up")
    deviation = column(data, "deviation")
    half = vdd / 2

    # HOLD AND REFERENCE EDGES
    hold_rises = crossings(t, hold, half, "rise")
    if len(hold_rises) != 1 or hold[0] > half:
        raise WaveformError(f"{path}: hold_q must rise exactly once from low, found {len(hold_rises)} rises")
    ref_falls = crossings(t, ref, half, "fall")
    if len(ref_falls) == 0:
        raise WaveformError(f"{path}: no reference edge before the stop")
    ref_stop = ref_falls[-1]
    if ref_stop > hold_rises[0] or np.any(crossings(t, ref, half, "rise") > ref_stop):
        raise WaveformError(f"{path}: the reference did not stop before hold")

    # DN LEFT SET BY THE FEEDBACK
    dn_rises = crossings(t, dn, half, "rise")
    if not np.any((dn_rises > ref_stop) & (dn_rises < hold_rises[0])):
        raise WaveformError(f"{path}: dn never set between the reference stop and hold")
    before = (t > ref_stop) & (t < hold_rises[0])

    # AFTER HOLD
    taken = hold_rises[0] + settle
    after = t >= taken
    if np.count_nonzero(after) < 3 or t[-1] - taken < settle:
        raise WaveformError(f"{path}: run too short after hold ({t[-1] - taken:.3g} s)")
    return {
        "ref_stop_mv": float(np.max(np.abs(deviation[after]))) * 1e3,
        "ref_stop_droop_mv": float(np.max(np.abs(deviation[before]))) * 1e3,
        "ref_stop_pump_mv": float(max(np.max(up[after]), np.max(dn[after]))) * 1e3,
    }


def powerup_figures(path, vdd, window, stop=None, tolerance=0.01):
    """Time from en crossing mid-supply to the tail current's last rise through 90% of its final value.

    The final value is the mean over the last window seconds, which must agree with the mean over the
    window before it to within tolerance, or the run has not settled.
    """
    data, t = _read(path, stop)
    en = column(data, "en_q")
    tail = column(data, "tail")
    half = vdd / 2

    # ENABLE
    en_rises = crossings(t, en, half, "rise")
    if len(en_rises) != 1 or en[-1] < half:
        raise WaveformError(f"{path}: en_q must rise once and stay high, found {len(en_rises)} rises")
    start = en_rises[0]

    # FINAL CURRENT
    last = t >= t[-1] - window
    previous = (t >= t[-1] - 2 * window) & ~last
    if t[-1] - 2 * window <= start or np.count_nonzero(last) < 2 or np.count_nonzero(previous) < 2:
        raise WaveformError(f"{path}: run too short after en for a final window of {window:.3g} s")
    final = float(np.mean(tail[last]))
    earlier = float(np.mean(tail[previous]))
    if not final > 0:
        raise WaveformError(f"{path}: final tail current {final:.3g} A is not positive")
    if abs(final - earlier) > tolerance * final:
        raise WaveformError(f"{path}: tail current still moving ({earlier:.4g} then {final:.4g} A)")

    # 90% CROSSING
    rises = crossings(t, tail, 0.9 * final, "rise")
    rises = rises[rises > start]
    if len(rises) == 0 or np.min(tail[t >= rises[-1]]) < 0.9 * final * (1 - 1e-9) - 1e-15:
        raise WaveformError(f"{path}: tail current never stays above 90% of {final:.4g} A after en")
    return {
        "powerup_us": float(rises[-1] - start) * 1e6,
        "powerup_tail_ua": final * 1e6,
    }

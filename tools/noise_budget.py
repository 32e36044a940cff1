import numpy as np

from tools.waveform import WaveformError

BAND = (10e3, 25e6)


def _spectrum(f, s):
    f = np.asarray(f, dtype=float)
    s = np.asarray(s, dtype=float)
    if f.ndim != 1 or f.shape != s.shape or len(f) < 2:
        raise WaveformError("frequency and density arrays must be 1-D, equal and 2 or longer")
    if not (np.all(np.isfinite(f)) and np.all(np.isfinite(s))):
        raise WaveformError("non-finite frequency or density")
    if np.any(f <= 0) or np.any(np.diff(f) <= 0):
        raise WaveformError("frequencies must be positive and increasing")
    if np.any(s < 0):
        raise WaveformError("negative density")
    return f, s


def integrate(f, s, f1=BAND[0], f2=BAND[1]):
    """Integral of a one-sided density from f1 to f2, exact between points for power laws."""
    f, s = _spectrum(f, s)
    if not (f[0] <= f1 < f2 <= f[-1]):
        raise WaveformError(f"band {f1:g} to {f2:g} Hz is outside the spectrum {f[0]:g} to {f[-1]:g} Hz")
    grid = np.unique(np.concatenate(([f1, f2], f[(f > f1) & (f < f2)])))
    values = np.exp(np.interp(np.log(grid), np.log(f), np.log(np.maximum(s, 1e-300))))
    total = 0.0
    for a, b, sa, sb in zip(grid[:-1], grid[1:], values[:-1], values[1:]):
        slope = np.log(sb / sa) / np.log(b / a)
        if abs(slope + 1) < 1e-9:
            total += sa * a * np.log(b / a)
        else:
            total += sa * a / (slope + 1) * ((b / a) ** (slope + 1) - 1)
    return float(total)


def frequency_to_time(f, s_y):
    """Time-error density of a relative frequency noise density: S_x = S_y / (2 pi f)^2."""
    f, s_y = _spectrum(f, s_y)
    return s_y / (2 * np.pi * f) ** 2


def open_loop(f, beta, f_ref, integral, prop_poles=(), delay_cycles=1.5):
    """Open-loop gain of the time error around the loop.

    beta: proportional correction per reference cycle (fraction of the time error).
    integral: gamma * Ki * K_bb, relative frequency per second of time error per reference cycle.
    prop_poles: poles of the proportional path, Hz. The bang-bang path acts delay_cycles late.
    """
    s = 2j * np.pi * np.asarray(f, dtype=float)
    prop = beta * f_ref / s
    for pole in prop_poles:
        prop = prop / (1 + s / (2 * np.pi * pole))
    bang = integral * f_ref / s ** 2 * np.exp(-s * delay_cycles / f_ref)
    return prop * np.exp(-s / (2 * f_ref)) + bang


def transfers(gain):
    """Jitter transfer of the reference side and error transfer of the oscillator side."""
    return np.abs(gain / (1 + gain)) ** 2, np.abs(1 / (1 + gain)) ** 2


def isf_phase_density(f, sensitivity, white, low):
    """Phase density of one oscillator node from its impulse sensitivity and cyclostationary noise.

    sensitivity: phase per injected charge at each bias point of the cycle, rad/C.
    white: current noise density at each bias point above the flicker corner, A^2/Hz.
    low: current noise density less the white part at each bias point and frequency, shape (points, f).
    Thermal noise folds in through the rms of the weighted sensitivity, flicker through its mean.
    """
    f = np.asarray(f, dtype=float)
    h = np.asarray(sensitivity, dtype=float)
    white = np.asarray(white, dtype=float)
    low = np.asarray(low, dtype=float)
    if h.shape != white.shape or low.shape != (len(h), len(f)):
        raise WaveformError("sensitivity, white and low densities do not match")
    if np.any(white < 0) or np.any(low < 0):
        raise WaveformError("negative noise density")
    thermal = np.mean(h ** 2 * white)
    flicker = np.mean(h[:, None] * np.sqrt(low), axis=0) ** 2
    return (thermal + flicker) / (2 * np.pi * f) ** 2


def sigma_delta_time_density(f, gamma, f_ref):
    """Time-error density of a first-order sigma-delta code: uniform error of one LSB each cycle.

    The phase integrates the shaped frequency error, so the time error is the quantisation error
    itself times gamma / f_ref, white up to half the reference rate.
    """
    f = np.asarray(f, dtype=float)
    variance = (gamma / f_ref) ** 2 / 12
    return np.where(f < f_ref / 2, variance / (f_ref / 2), 0.0)

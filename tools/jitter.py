import numpy as np

from tools.noise_budget import BAND
from tools.waveform import WaveformError

MIN_POINTS = 16
FLOOR = 1e-300             # log of a zero density


def _array(name, values):
    values = np.asarray(values, dtype=float)
    if values.ndim != 1:
        raise WaveformError(f"{name} must be 1-D")
    if not np.all(np.isfinite(values)):
        raise WaveformError(f"non-finite value in {name}")
    return values


def _density(f, s):
    f, s = _array("frequencies", f), _array("density", s)
    if f.shape != s.shape or len(f) < 2:
        raise WaveformError("frequency and density arrays must be equal and 2 or longer")
    if f[0] <= 0 or np.any(np.diff(f) <= 0):
        raise WaveformError("frequencies must be positive and increasing")
    if np.any(s < 0):
        raise WaveformError("negative density")
    return f, s


def _count(count):
    if int(count) != count or count < MIN_POINTS or count % 2:
        raise WaveformError(f"sequence length {count} must be an even count of {MIN_POINTS} or more")
    return int(count)


def log_log(f, s, points):
    """A density at points, interpolated in log-log and carried below f by its first slope."""
    f, s = _density(f, s)
    x, y = np.log(f), np.log(np.maximum(s, FLOOR))
    points = np.asarray(points, dtype=float)
    values = np.interp(np.log(points), x, y)
    below = points < f[0]
    if np.any(below):
        if s[0] <= 0 or s[1] <= 0:
            raise WaveformError("density must be positive at its first two points to extend it lower")
        slope = (y[1] - y[0]) / (x[1] - x[0])
        values[below] = y[0] + slope * (np.log(points[below]) - x[0])
    if np.any(points > f[-1]):
        raise WaveformError(f"density ends at {f[-1]:g} Hz, below {np.max(points):g} Hz")
    return np.exp(values)


# NOISE SEQUENCES

def frequency_noise(f, s_y, count, period, seed):
    """Relative frequency noise, one sample held for each period, from its one-sided density s_y on f.

    A held sample integrates to a discrete sum at the period ends, whose spectrum is higher than
    S_y / (2 pi f)^2 by (pi f T / sin(pi f T))^2, so the samples are shaped by sinc^2(f T) to give
    the phase of s_y exactly at those ends.
    """
    count = _count(count)
    if not period > 0:
        raise WaveformError(f"period {period} must be positive")
    bins = np.fft.rfftfreq(count, period)[1:]
    target = log_log(f, s_y, bins) * np.sinc(bins * period) ** 2

    rng = np.random.default_rng(seed)
    scale = np.sqrt(target * count / period / 4)
    spectrum = np.zeros(count // 2 + 1, dtype=complex)
    spectrum[1:] = scale * (rng.standard_normal(len(bins)) + 1j * rng.standard_normal(len(bins)))
    spectrum[-1] = spectrum[-1].real * np.sqrt(2)
    return np.fft.irfft(spectrum, count)


def edge_jitter(density, count, rate, seed):
    """White Gaussian edge delays (s) at rate from a time-error density (s^2/Hz) flat up to rate / 2."""
    count = _count(count)
    if not (np.isfinite(density) and density >= 0 and rate > 0):
        raise WaveformError(f"density {density} and rate {rate} must be finite, not negative, and a positive rate")
    return np.random.default_rng(seed).normal(0.0, np.sqrt(density * rate / 2), count)


# MEASUREMENT

def time_interval_error(edges):
    """Mean period and each edge's time error against the least-squares line through the edges."""
    t = _array("edge times", edges)
    if len(t) < MIN_POINTS:
        raise WaveformError(f"{len(t)} edges, at least {MIN_POINTS} needed")
    if np.any(np.diff(t) <= 0):
        raise WaveformError("edge times must be increasing")
    k = np.arange(len(t)) - (len(t) - 1) / 2
    t = t - t[0]
    period = float(np.dot(k, t) / np.dot(k, k))
    return period, t - np.mean(t) - period * k


def welch(x, rate, segment):
    """One-sided density per Hz of a uniformly sampled sequence: Hann segments, half overlapped, each
    less its mean. Returns the frequencies above zero and the density there."""
    x = _array("sequence", x)
    if int(segment) != segment or segment < MIN_POINTS or segment % 2:
        raise WaveformError(f"segment {segment} must be an even count of {MIN_POINTS} or more")
    segment = int(segment)
    if len(x) < segment:
        raise WaveformError(f"{len(x)} points, fewer than one segment of {segment}")
    if not rate > 0:
        raise WaveformError(f"rate {rate} must be positive")

    window = 0.5 - 0.5 * np.cos(2 * np.pi * np.arange(segment) / segment)
    starts = range(0, len(x) - segment + 1, segment // 2)
    power = np.zeros(segment // 2 + 1)
    for start in starts:
        part = x[start:start + segment]
        power += np.abs(np.fft.rfft(window * (part - np.mean(part)))) ** 2
    density = power / (len(starts) * rate * np.sum(window ** 2))
    density[1:-1] *= 2
    return np.fft.rfftfreq(segment, 1 / rate)[1:], density[1:]


def band_power(f, s, f1=BAND[0], f2=BAND[1]):
    """Integral of a density on equally spaced bins from f1 to f2, each bin covering its own width.

    A line falls in two or three Hann bins, and a power-law fit between them would lose a quarter of
    it, so the bins are summed.
    """
    f, s = _density(f, s)
    width = f[1] - f[0]
    if not np.allclose(np.diff(f), width, rtol=1e-6, atol=0):
        raise WaveformError("bins must be equally spaced")
    low, high = f - width / 2, f + width / 2
    if not (low[0] <= f1 < f2 <= high[-1]):
        raise WaveformError(f"band {f1:g} to {f2:g} Hz is outside the spectrum {low[0]:g} to {high[-1]:g} Hz")
    overlap = np.clip(np.minimum(high, f2) - np.maximum(low, f1), 0.0, None)
    return float(np.sum(s * overlap))

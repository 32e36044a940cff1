import numpy as np

from tools.waveform import WaveformError, check_trace, edges


def _edge_array(times, name):
    times = np.asarray(times, dtype=float)
    if times.ndim != 1:
        raise WaveformError(f"{name} edges must be a 1-D array")
    if not np.all(np.isfinite(times)):
        raise WaveformError(f"non-finite {name} edge time")
    if np.any(np.diff(times) <= 0):
        raise WaveformError(f"{name} edges not strictly increasing")
    return times


def _positive(value, name):
    if not np.isfinite(value) or value <= 0:
        raise WaveformError(f"{name} must be positive, not {value}")


def _window(errors, last):
    errors = np.asarray(errors, dtype=float)
    if last < 1:
        raise WaveformError(f"last must be 1 or more, not {last}")
    if len(errors) < last:
        raise WaveformError(f"{len(errors)} cycles, the last {last} are needed")
    window = errors[-last:]
    if not np.all(np.isfinite(window)):
        raise WaveformError("non-finite phase error")
    return window


def partner_errors(ref_edges, fb_edges, ref_period):
    """fb - ref for the nearest fb edge within half a period, NaN where none."""
    ref = _edge_array(ref_edges, "reference")
    fb = _edge_array(fb_edges, "feedback")
    _positive(ref_period, "ref_period")
    errors = np.full(len(ref), np.nan)
    if len(fb) == 0:
        return errors

    after = np.clip(np.searchsorted(fb, ref), 0, len(fb) - 1)
    before = np.clip(after - 1, 0, len(fb) - 1)
    late = fb[after] - ref
    early = fb[before] - ref
    nearest = np.where(np.abs(early) < np.abs(late), early, late)
    inside = np.abs(nearest) < ref_period / 2
    errors[inside] = nearest[inside]
    return errors


def phase_errors(ref_edges, fb_edges, ref_period):
    """Phase error fb - ref in seconds per reference edge, positive when fb is late."""
    errors = partner_errors(ref_edges, fb_edges, ref_period)
    missing = np.flatnonzero(np.isnan(errors))
    if len(missing):
        ref = np.asarray(ref_edges, dtype=float)
        raise WaveformError(
            f"{len(missing)} reference edges without a feedback edge within half a period, "
            f"first at t = {ref[missing[0]]:.6e}")
    if len(errors) < 2:
        raise WaveformError(f"{len(errors)} edge pairs, at least 2 needed")
    return errors


def lock_error(errors, last=20):
    """Largest |error| over the last cycles."""
    return float(np.max(np.abs(_window(errors, last))))


def static_phase(errors, last=20):
    """Mean error over the last cycles."""
    return float(np.mean(_window(errors, last)))


def hunting(errors, last=40):
    """Largest and rms deviation from the mean error over the last cycles."""
    window = _window(errors, last)
    deviation = window - np.mean(window)
    return float(np.max(np.abs(deviation))), float(np.sqrt(np.mean(deviation ** 2)))


def average_power(t, current, vdd, t0, t1):
    """Mean of vdd*current over [t0, t1], current positive into the IP."""
    t, current = check_trace(t, current)
    _positive(vdd, "vdd")
    if not (np.isfinite(t0) and np.isfinite(t1) and t0 < t1):
        raise WaveformError(f"bad power window {t0} to {t1}")
    if t0 < t[0] or t1 > t[-1]:
        raise WaveformError(
            f"power window {t0:.6e} to {t1:.6e} outside the record {t[0]:.6e} to {t[-1]:.6e}")

    inside = (t > t0) & (t < t1)
    times = np.concatenate(([t0], t[inside], [t1]))
    values = np.concatenate(([np.interp(t0, t, current)], current[inside],
                             [np.interp(t1, t, current)]))
    charge = np.sum((values[1:] + values[:-1]) * np.diff(times)) / 2
    return float(vdd * charge / (t1 - t0))


def frequency(edge_times):
    """Mean frequency in Hz from the first to the last edge."""
    times = _edge_array(edge_times, "clock")
    if len(times) < 2:
        raise WaveformError(f"{len(times)} edges, at least 2 needed for a frequency")
    return float((len(times) - 1) / (times[-1] - times[0]))


def duty_cycle(t, v, level, hysteresis=0.0):
    """Mean high time over period, as a fraction, from whole rise-to-rise periods."""
    rises = edges(t, v, level, "rise", hysteresis)
    falls = edges(t, v, level, "fall", hysteresis)
    if len(rises) < 2:
        raise WaveformError(f"{len(rises)} rising edges, a whole period needs 2")

    follow = np.searchsorted(falls, rises[:-1])
    if np.any(follow >= len(falls)):
        raise WaveformError("last period has no falling edge")
    high = falls[follow] - rises[:-1]
    if np.any(rises[:-1] + high >= rises[1:]):
        raise WaveformError("period without a falling edge")
    return float(np.sum(high) / (rises[-1] - rises[0]))


def quadrature_error(i_rise, q_rise, period):
    """Degrees from each I rise to the next Q rise, less 90 (Q lagging I by 90 is zero).

    I edges after the last Q edge are dropped because the record ends there.
    """
    i_edges = _edge_array(i_rise, "I")
    q_edges = _edge_array(q_rise, "Q")
    _positive(period, "period")
    if len(q_edges):
        i_edges = i_edges[i_edges < q_edges[-1]]
    if len(i_edges) < 2:
        raise WaveformError(f"{len(i_edges)} I edges followed by a Q edge, at least 2 needed")

    following = q_edges[np.searchsorted(q_edges, i_edges, side="right")]
    delay = following - i_edges
    if np.any(delay > period):
        first = i_edges[np.argmax(delay > period)]
        raise WaveformError(f"no Q edge within a period of the I edge at t = {first:.6e}")
    return delay / period * 360 - 90

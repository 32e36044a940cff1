import numpy as np

from tools.waveform import WaveformError, check_trace, edges

TRIAL_BITS = (16, 8, 4, 2, 1)
LAST_CODE = 31


def search_step(code, bit, high):
    """One decision of duty_trim's search: the next code and the next bit under trial.

    The code under trial always has bit set, so a high decision (duty above 50%) clears it. The
    next bit is 0 once the code is final.
    """
    if bit not in TRIAL_BITS:
        raise ValueError(f"bit under trial must be one of {TRIAL_BITS}, not {bit}")
    if not 0 <= code <= LAST_CODE or not code & bit:
        raise ValueError(f"code {code} does not have bit {bit} under trial")
    searched = code - bit if high else code
    if bit == 1:
        return searched, 0
    return searched + bit // 2, bit // 2


def mean_code(first, second):
    """Mean of the two chop states' codes, rounded up at a half as duty_trim does."""
    for code in (first, second):
        if not 0 <= code <= LAST_CODE:
            raise ValueError(f"code {code} outside 0 to {LAST_CODE}")
    return (first + second + 1) >> 1


def step_code(code, high):
    """One code down after a high decision and one up after a low one, held at 0 and LAST_CODE."""
    if not 0 <= code <= LAST_CODE:
        raise ValueError(f"code {code} outside 0 to {LAST_CODE}")
    return max(code - 1, 0) if high else min(code + 1, LAST_CODE)


def burst_codes(chop0, chop1):
    """The codes that a tracking burst applies for its decision in chop state 0 and then in chop state 1.

    Both are the chop codes' mean, so clk_out keeps the trimmed duty through the burst.
    """
    code = mean_code(chop0, chop1)
    return code, code


def track_burst(chop0, chop1, high0, high1):
    """One burst of duty_trim's tracking: the new chop codes and the code applied until the next burst.

    The chop codes step together, and only when the two decisions agree. Decisions that differ put the
    mean between the two chop states' thresholds, where it stays.
    """
    if high0 == high1:
        chop0, chop1 = step_code(chop0, high0), step_code(chop1, high1)
    return chop0, chop1, mean_code(chop0, chop1)


def window(t, v, level, start, periods):
    """Duty in percent and mean level over the first whole periods from the first rise at or after start.

    Edges are interpolated between samples, and so are the window's ends for the mean.
    """
    t, v = check_trace(t, v)
    if periods < 1:
        raise WaveformError(f"periods must be 1 or more, not {periods}")
    rises = edges(t, v, level, "rise", 0.0)
    falls = edges(t, v, level, "fall", 0.0)
    rises = rises[rises >= start]
    if len(rises) < periods + 1:
        raise WaveformError(f"{len(rises)} rises after {start:.6e}, {periods + 1} needed")
    rises = rises[:periods + 1]

    follow = np.searchsorted(falls, rises[:-1])
    if np.any(follow >= len(falls)) or np.any(falls[np.minimum(follow, len(falls) - 1)] >= rises[1:]):
        raise WaveformError(f"a period after {start:.6e} has no falling edge")
    high = falls[follow] - rises[:-1]

    first, last = rises[0], rises[-1]
    inside = (t > first) & (t < last)
    times = np.concatenate(([first], t[inside], [last]))
    values = np.concatenate(([np.interp(first, t, v)], v[inside], [np.interp(last, t, v)]))
    area = np.sum((values[1:] + values[:-1]) * np.diff(times)) / 2
    return {"duty": float(100 * np.sum(high) / (last - first)), "mean": float(area / (last - first)),
            "start": float(first), "end": float(last)}


def worst(values, centre=50.0):
    """The value furthest from centre, the first of equals."""
    if not values or any(value is None or not np.isfinite(value) for value in values):
        raise WaveformError(f"no finite values to pick from: {values}")
    values = [float(value) for value in values]
    return max(values, key=lambda value: abs(value - centre))


def threshold(decisions):
    """Duty at which the decision flips, from (duty, high) pairs of one chop state.

    It is the midpoint between the highest duty read low and the lowest duty read high, and None
    when the decisions all went one way.
    """
    lows = [duty for duty, high in decisions if not high]
    highs = [duty for duty, high in decisions if high]
    if not lows or not highs:
        return None
    return (max(lows) + min(highs)) / 2

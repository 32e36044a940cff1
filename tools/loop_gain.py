import numpy as np

from tools.waveform import WaveformError, column, read_wrdata

# COLUMNS OF AN INJECTION RUN
# x is the node that the loop drives (the side the injecting source feeds forward into), y the node
# that the loop returns to, and i the current through the injecting voltage source from x to y, as
# ngspice gives i() of a source whose + terminal is x.
PARTS = ("x", "y", "i")


def read_injection(path):
    """Frequency and the complex x, y and i of one injection run, from columns PART_re and PART_im."""
    data = read_wrdata(path, scale="frequency")
    if np.any(data["frequency"] <= 0):
        raise WaveformError(f"{path}: frequency at or below zero")
    found = {"frequency": data["frequency"]}
    for part in PARTS:
        found[part] = column(data, f"{part}_re") + 1j * column(data, f"{part}_im")
    return found


def return_ratio(voltage, current):
    """Loop gain from Middlebrook's double injection at one break point.

    voltage is the run with the series source at 1 and the shunt current at 0, current the run with
    the shunt source at 1, injected into y. Both are read_injection's results on one frequency grid.
    The loop gain is positive at low frequency for negative feedback.
    """
    if len(voltage["frequency"]) != len(current["frequency"]) or \
            not np.allclose(voltage["frequency"], current["frequency"], rtol=1e-9):
        raise WaveformError("the two injection runs are on different frequency grids")
    if np.any(voltage["x"] == 0) or np.any(current["i"] == 0):
        raise WaveformError("an injection run has no signal at its break point")
    voltage_gain = -voltage["y"] / voltage["x"]
    into_x = -current["i"]
    into_y = 1 + current["i"]
    current_gain = into_y / into_x
    return voltage["frequency"], (voltage_gain * current_gain - 1) / (voltage_gain + current_gain + 2)


def unwrapped_phase(gain):
    """Phase of the loop gain in degrees, continuous from the lowest frequency, where a loop with
    negative feedback and more than unity gain starts near zero."""
    phase = np.degrees(np.unwrap(np.angle(gain)))
    if abs(gain[0]) > 1 and abs(phase[0]) >= 90:
        raise WaveformError(f"loop gain at the lowest frequency has phase {phase[0]:.1f} deg, "
                            "so the loop is not one of negative feedback there")
    return phase


def margins(frequency, gain):
    """Phase margin, its unity-gain frequency and the gain margin of one loop gain.

    Every unity-gain crossing counts, and the least phase margin among them is taken. The gain
    margin is the least distance below unity at a phase of -180 degrees (or -540, ...), None where
    the phase does not reach it within the sweep.
    """
    frequency = np.asarray(frequency, dtype=float)
    gain = np.asarray(gain, dtype=complex)
    if frequency.ndim != 1 or frequency.shape != gain.shape or len(frequency) < 3:
        raise WaveformError("frequency and loop gain must be arrays of one length, 3 or more")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(gain))):
        raise WaveformError("non-finite frequency or loop gain")
    if np.any(np.diff(frequency) <= 0):
        raise WaveformError("frequency not increasing")
    magnitude = np.log(np.abs(gain))
    phase = unwrapped_phase(gain)
    log_f = np.log(frequency)

    # UNITY-GAIN CROSSINGS
    found = []
    for k in np.flatnonzero(np.sign(magnitude[:-1]) != np.sign(magnitude[1:])):
        share = magnitude[k] / (magnitude[k] - magnitude[k + 1])
        found.append((180 + phase[k] + share * (phase[k + 1] - phase[k]),
                      float(np.exp(log_f[k] + share * (log_f[k + 1] - log_f[k])))))
    if not found:
        raise WaveformError("loop gain does not cross unity within the sweep")
    phase_margin, unity = min(found)

    # PHASE CROSSINGS OF -180 DEGREES AND ITS ODD MULTIPLES
    gain_margin = None
    shifted = (phase + 180) / 360
    for k in np.flatnonzero(np.floor(shifted[:-1]) != np.floor(shifted[1:])):
        level = np.floor(max(shifted[k], shifted[k + 1]))
        if level > 0:
            continue
        share = (level - shifted[k]) / (shifted[k + 1] - shifted[k])
        margin = -(magnitude[k] + share * (magnitude[k + 1] - magnitude[k])) * 20 / np.log(10)
        gain_margin = margin if gain_margin is None else min(gain_margin, margin)
    return float(phase_margin), unity, gain_margin


def worst(points):
    """The point of least phase margin among (label, phase margin, unity, gain margin) tuples, and
    the least gain margin among those that have one."""
    if not points:
        raise WaveformError("no loop gain points")
    least = min(points, key=lambda point: point[1])
    gains = [point[3] for point in points if point[3] is not None]
    return least, (min(gains) if gains else None)

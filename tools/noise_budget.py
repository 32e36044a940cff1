import re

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


def read_device_noise(path):
    """Output noise density of each device from an ngspice noise run with a summary point on every frequency.

    The file is written by wrdata with wr_singlescale and wr_vecnames from the noise1 plot with all its
    vectors, so the frequency may be repeated and each device's generators sit beside its total. A total
    is a vector with no other vector as its name less a last part. Returns the frequencies, the output
    density and each device's, in V/sqrt(Hz); the devices must add up to the output in power.
    """
    try:
        with open(path) as handle:
            rows = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise WaveformError(f"{path}: cannot read ({error.strerror})") from None
    if len(rows) < 4:
        raise WaveformError(f"{path}: {max(len(rows) - 1, 0)} data rows, at least 3 needed")
    names = rows[0]
    if names[0] != "frequency" or "onoise_spectrum" not in names:
        raise WaveformError(f"{path}: no frequency and onoise_spectrum header")
    try:
        table = np.array([[float(x) for x in row] for row in rows[1:]])
    except ValueError:
        raise WaveformError(f"{path}: not a number in the data") from None
    if table.ndim != 2 or table.shape[1] != len(names):
        raise WaveformError(f"{path}: rows do not match the header")
    f = table[:, 0]
    for column, name in enumerate(names):
        if name == "frequency" and not np.array_equal(table[:, column], f):
            raise WaveformError(f"{path}: two different frequency columns")
    if not np.all(np.isfinite(table)) or np.any(np.diff(f) <= 0) or f[0] <= 0:
        raise WaveformError(f"{path}: non-finite values or frequencies not increasing")

    index = {}
    for column, name in enumerate(names):
        if name in index and name != "frequency":
            raise WaveformError(f"{path}: repeated column {name}")
        index.setdefault(name, column)
    devices = {}
    for name, column in index.items():
        if not name.startswith("onoise") or name == "onoise_spectrum":
            continue
        if any(sep in name and name.rsplit(sep, 1)[0] in index for sep in "._"):
            continue
        devices[name] = table[:, column]
    total = table[:, index["onoise_spectrum"]]
    if not devices:
        raise WaveformError(f"{path}: no device noise (run noise with a summary point)")
    if np.any(total < 0) or any(np.any(d < 0) for d in devices.values()):
        raise WaveformError(f"{path}: negative noise density")
    if not np.allclose(sum(d ** 2 for d in devices.values()), total ** 2, rtol=1e-3, atol=0):
        raise WaveformError(f"{path}: device noise does not add up to the output noise")
    return f, total, devices


def instance(device):
    """The netlist instance of a device's noise vector, without the kit's own levels."""
    name = device[len("onoise"):].lstrip("._") if device.startswith("onoise") else device
    parts = name.split(".")
    if len(parts) < 3:
        return parts[-1]
    parts = [p for p in parts[1:-1] if not re.fullmatch(r"x\d+", p)]
    return ".".join(p[1:] if p.startswith("x") else p for p in parts)


def by_instance(devices):
    """Device densities summed in power over each instance."""
    grouped = {}
    for name, density in devices.items():
        key = instance(name)
        grouped[key] = grouped.get(key, 0.0) + np.asarray(density, dtype=float) ** 2
    return {key: np.sqrt(power) for key, power in grouped.items()}

import math
import os
import resource
import subprocess

import numpy as np

from tools.loop_figures import model_output
from tools.noise_budget import open_loop, transfers
from tools.waveform import WaveformError

HALF_POWER_DB = 10 * math.log10(0.5)
KI_TRACK = 1 / 64        # DAC LSB a cycle
MID_CODE = 512
LOOP_PARAMETERS = ("k_f", "alpha", "vprop_fs", "i_up", "i_dn", "r_filter", "c_ripple", "int_full_scale",
                   "band_share", "vbn_pole_hz", "replica_pole_hz")


# MODEL BENCH RUNS

def plusargs(params):
    """The model bench's plusargs of a parameter set, integers as integers and reals in full."""
    args = []
    for name, value in params.items():
        if isinstance(value, (bool, np.bool_)) or not isinstance(value, (int, float, np.integer, np.floating)):
            raise WaveformError(f"model parameter {name} = {value!r} is not a number")
        if not math.isfinite(value):
            raise WaveformError(f"model parameter {name} = {value!r} is not finite")
        text = f"{value:d}" if isinstance(value, (int, np.integer)) else repr(float(value))
        args.append(f"+{name}={text}")
    return args


def run_bench(binary, folder, name, case, ratio, params, arguments=()):
    """One run of the model bench: the figures and step errors it printed, and its CPU time (s).

    The command and everything the run printed go to name.log in folder.
    """
    if not os.access(binary, os.X_OK):
        raise WaveformError(f"no model bench at {binary} (make model)")
    command = [binary, f"+case={case}", f"+ratio={ratio}", *plusargs(params), *arguments]
    log = os.path.join(folder, name + ".log")
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    result = subprocess.run(command, cwd=folder, capture_output=True, text=True)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    with open(log, "w") as handle:
        handle.write(" ".join(command) + "\n" + result.stdout + result.stderr)
    if result.returncode != 0:
        raise WaveformError(f"{name}: the model bench exited with code {result.returncode}, see {log}")
    try:
        values, steps = model_output(result.stdout)
    except WaveformError as error:
        raise WaveformError(f"{name}: {error}, see {log}") from None
    return values, steps, after.ru_utime + after.ru_stime - before.ru_utime - before.ru_stime


# TRANSFER RECORD

def read_record(path):
    """Lines of a transfer record by modulation frequency: {fm: (t_ref, t_fb, t_ideal)} in seconds.

    Each line is `fm_hz t_ref_ps t_fb_ps t_ideal_ps`. The lines of one frequency must be reference
    cycles one period apart and span a whole number of modulation periods, so a cut record fails.
    """
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise WaveformError(f"{path}: cannot read ({error.strerror})") from None

    rows = []
    for number, line in enumerate(lines, 1):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != 4:
            raise WaveformError(f"{path}:{number}: {len(fields)} fields, 4 expected")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise WaveformError(f"{path}:{number}: not a number in {line!r}") from None
    if not rows:
        raise WaveformError(f"{path}: no record lines")
    table = np.array(rows)
    if not np.all(np.isfinite(table)):
        raise WaveformError(f"{path}: non-finite value")
    if np.any(table[:, 0] <= 0):
        raise WaveformError(f"{path}: modulation frequency not positive")

    record = {}
    for fm in np.unique(table[:, 0]):
        t_ref, t_fb, t_ideal = (table[table[:, 0] == fm, 1:] * 1e-12).T
        if len(t_ideal) < 4:
            raise WaveformError(f"{path}: {len(t_ideal)} cycles at {fm:g} Hz, at least 4 needed")
        spacing = np.diff(t_ideal)
        period = float(np.median(spacing))
        if period <= 0 or np.any(np.abs(spacing - period) > 1e-3 * period):
            raise WaveformError(f"{path}: cycles at {fm:g} Hz are not one reference period apart")
        periods = len(t_ideal) * period * fm
        if periods < 1 - 1e-6 or abs(periods - round(periods)) > 1e-3:
            raise WaveformError(f"{path}: {periods:.4f} modulation periods at {fm:g} Hz, a whole number needed")
        record[float(fm)] = (t_ref, t_fb, t_ideal)
    return record


def phasor(t, values, fm):
    """Complex amplitude of the component at fm, by least squares on a constant, cos and sin."""
    w = 2 * np.pi * fm * np.asarray(t, dtype=float)
    basis = np.column_stack([np.ones_like(w), np.cos(w), np.sin(w)])
    (_, a, b), *_ = np.linalg.lstsq(basis, np.asarray(values, dtype=float), rcond=None)
    return complex(a, -b)


def response(record):
    """Modulation frequencies and the complex response of the fb phase to the reference phase."""
    frequencies = sorted(record)
    h = []
    for fm in frequencies:
        t_ref, t_fb, t_ideal = record[fm]
        stimulus = phasor(t_ideal, t_ref - t_ideal, fm)
        # a sine alone gives sqrt(2) times its standard deviation
        if not abs(stimulus) > 0.5 * math.sqrt(2) * np.std(t_ref - t_ideal):
            raise WaveformError(f"the reference is not modulated at {fm:g} Hz")
        h.append(phasor(t_ideal, t_fb - t_ideal, fm) / stimulus)
    return np.array(frequencies), np.array(h)


# BANDWIDTH AND PEAKING

def _magnitude_db(f, h):
    f = np.asarray(f, dtype=float)
    magnitude = np.abs(np.asarray(h))
    if f.ndim != 1 or f.shape != magnitude.shape or len(f) < 2:
        raise WaveformError("frequency and response arrays must be 1-D, equal and 2 or longer")
    if not (np.all(np.isfinite(f)) and np.all(np.isfinite(magnitude))):
        raise WaveformError("non-finite frequency or response")
    if np.any(f <= 0) or np.any(np.diff(f) <= 0):
        raise WaveformError("frequencies must be positive and increasing")
    if np.any(magnitude <= 0):
        raise WaveformError("response magnitude not positive")
    return f, 20 * np.log10(magnitude)


def bandwidth(f, h):
    """Frequency where |h| first falls to half power, interpolated in log frequency."""
    f, db = _magnitude_db(f, h)
    below = np.flatnonzero(db < HALF_POWER_DB)
    if len(below) == 0:
        raise WaveformError(f"|H| never falls 3 dB between {f[0]:g} and {f[-1]:g} Hz")
    i = below[0]
    if i == 0:
        raise WaveformError(f"|H| is already 3 dB down at {f[0]:g} Hz")
    share = (HALF_POWER_DB - db[i - 1]) / (db[i] - db[i - 1])
    return float(np.exp(np.log(f[i - 1]) + share * np.log(f[i] / f[i - 1])))


def peaking(f, h):
    """Largest 20 log |h| in dB, 0 where |h| never exceeds 1."""
    _, db = _magnitude_db(f, h)
    return float(max(0.0, np.max(db)))


# WORST CASE

def _values(values):
    if not values:
        raise WaveformError("no cases to pick from")
    for name, value in values.items():
        if not np.isfinite(value):
            raise WaveformError(f"case {name}: non-finite value {value}")
    return values


def worst_bandwidth(values, low, high):
    """Case whose bandwidth lies farthest in log ratio from the geometric centre of low to high."""
    values = _values(values)
    if not 0 < low < high:
        raise WaveformError(f"bad bandwidth range {low:g} to {high:g} Hz")
    if any(value <= 0 for value in values.values()):
        raise WaveformError("bandwidth not positive")
    centre = math.sqrt(low * high)
    name = max(values, key=lambda key: abs(math.log(values[key] / centre)))
    return name, values[name]


def worst_peaking(values):
    values = _values(values)
    name = max(values, key=values.get)
    return name, values[name]


def spread_pct(values):
    """100 (max / min - 1) of two or more positive values, such as the crossover at each N."""
    try:
        array = np.asarray(list(values), dtype=float)
    except (TypeError, ValueError):
        raise WaveformError("spread of values that are not numbers") from None
    if array.ndim != 1 or len(array) < 2:
        raise WaveformError("a spread needs two values or more")
    if not (np.all(np.isfinite(array)) and np.all(array > 0)):
        raise WaveformError("a spread needs positive finite values")
    return float(100 * (array.max() / array.min() - 1))


def deviation_pct(values, design):
    """100 |value / design - 1| at its largest over one or more positive values."""
    try:
        array = np.asarray(list(values), dtype=float)
        design = float(design)
    except (TypeError, ValueError):
        raise WaveformError("deviation of values that are not numbers") from None
    if array.ndim != 1 or len(array) < 1:
        raise WaveformError("a deviation needs one value or more")
    if not (np.all(np.isfinite(array)) and np.all(array > 0) and np.isfinite(design) and design > 0):
        raise WaveformError("a deviation needs positive finite values and design value")
    return float(100 * np.max(np.abs(array / design - 1)))


# LINEAR LOOP

def loop_gains(params, sigma, code=MID_CODE):
    """beta, integral gain and proportional poles of the linear loop from the model's parameters.

    The proportional and integral currents are taken as shares of the tail current at the code
    (band_share of the band current at mid-code), because K_f is d ln f / d ln I of the tail.
    """
    missing = [name for name in LOOP_PARAMETERS if name not in params]
    if missing:
        raise WaveformError(f"parameters missing: {', '.join(missing)}")
    values = {name: float(params[name]) for name in LOOP_PARAMETERS}
    if not all(np.isfinite(value) and value > 0 for value in values.values()):
        raise WaveformError("loop parameters must be positive")
    if not (np.isfinite(sigma) and sigma > 0):
        raise WaveformError(f"sampler jitter must be positive, not {sigma}")

    tail = values["band_share"] + values["int_full_scale"] * (code - MID_CODE) / MID_CODE
    if tail <= 0:
        raise WaveformError(f"tail current share {tail:g} at code {code}")
    icp = (values["i_up"] + values["i_dn"]) / 2
    beta = values["k_f"] * values["alpha"] / tail / values["vprop_fs"] * icp * values["r_filter"]
    gamma = values["k_f"] * values["int_full_scale"] / MID_CODE / tail
    integral = gamma * KI_TRACK * math.sqrt(2 / math.pi) / sigma
    poles = (1 / (2 * math.pi * values["r_filter"] * values["c_ripple"]), values["vbn_pole_hz"],
             values["replica_pole_hz"])
    return beta, integral, poles


def linear_transfer(f, params, sigma, f_ref=50e6, code=MID_CODE):
    """|H| of the reference phase to the fb phase in the linear loop."""
    beta, integral, poles = loop_gains(params, sigma, code)
    reference, _ = transfers(open_loop(f, beta, f_ref, integral, poles))
    return np.sqrt(reference)

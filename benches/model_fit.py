import importlib.util
import math
import os
import re
import subprocess

import numpy as np

from benches.start_codes import StartCodeError, find_start_codes
from tools.together import WORKERS, together
from tools.waveform import WaveformError, column, crossings, read_wrdata

ROOT = os.getcwd()
F_REF = 50e6
RATIOS = (8, 10, 12)
TOP_RATIO = 12             # drift, replica pole and divider delay are fitted at this N's lock point
MID_CODE = 512
TOP_CODE = 1023
UNITS = 7                  # thermometer units of 128 LSB
BOUNDARIES = ((127, 128), (511, 512), (895, 896))
SPAN_BANDS = (0, 8, 16, 24, 31)
MODE_BITS = {8: (0, 0), 10: (1, 0), 12: (0, 1)}   # m0, m1 of div456
SLOPE_V = 0.02
# First offsets of vprop against vprop_ref for the proportional path's full scale, widened upwards
# until the tail stops moving
SATURATION_SWEEP_V = (0.4, 0.5)
# The step to the next offset must move the tail by less than this share of the change from zero
# offset, or the tail is not yet at full scale
SATURATION_MARGIN = 0.02
SATURATION_BOUND_REASON = "the supply rail as far from vprop_ref as vprop can swing"
FILTER_V = 0.1
DRIFT_TEMPS = (-40, 125)
FREQUENCY_CYCLES = (5, 9)
FREQUENCY_RANGE = 1.2      # frequency runs last long enough for a ring this much slower
# A pole much faster than the cascade it sits in cannot be told apart, so the time constant left over
# is kept at this share of the cascade's at least.
POLE_SHARE = 0.1

# AC sweeps widen a decade at a time, in decades of Hz, between these bounds
AC_BOUND = (-1, 10)
AC_BOUND_REASON = "0.1 Hz or 10 GHz, past which no pole bears on a loop with a 50 MHz reference"

# SAMPLER AND PFD RUN
# The cycles run at 200 MHz rather than 50 MHz, because the run costs its number of time steps and
# the sampler and PFD settle well within a cycle. At 500 MHz the latch was still biased by the
# decision before.
SAMPLER_PERIOD = 5e-9
FIRST_EDGE = 2e-9
WARM_CYCLES = 2            # the kit flip-flops leave their power-up state
# fb-minus-ref offsets at the drivers, 2 ps apart around the decision point at tt and wider apart
# towards the ends. The pins see fb about 20 ps earlier than these, because ref carries more load.
SWEEP_PS = np.array([6.0, 14, 20, 24, 27, 30, 32, 34, 36, 38, 41, 44, 50, 58, 68])
SAMPLE_AFTER = 2e-9        # SR latch read this long after each reference edge
# A crossing can move the decision point past the sweep, which then widens up to 1 ns either way. That
# is several reset pulses of the PFD, so a decision point beyond it is a broken sampler, not a corner.
SAMPLER_BOUND = (-1e-9, 1e-9)
SAMPLER_BOUND_REASON = "1 ns of fb delay at the drivers, beyond which the sampler is broken"
SMALL_INPUT = 10e-12       # resolution taken at this distance from the decision point
PFD_WINDOW = 12e-12        # cycles with ref and fb this close give the reset delay

# DIVIDER RUN
LOAD_RELEASE = 2e-9
DIVIDER_CYCLES = 2         # ring cycles simulated past the first fb edge after the release

# POWER-UP RUN
BIAS_START_BOUND = 80e-6
BIAS_START_BOUND_REASON = "80 us, four times the cold start's whole budget"

# Quantities that no block run sets, kept at the logic bench's values
NOT_FITTED = {
    "duty_offset": 0.0,
    "trim_step": 0.0026,
    "detector_tau1": 40.0e-9,
    "detector_tau2": 30.0e-9,
    "detector_offset": 0.0,
    "bb_seed": 17,
}
SAMPLER_JITTER = 8.0e-12   # the model benches sweep it


class FitError(RuntimeError):
    pass


class Unbracketed(FitError):
    """What a sweep measures lies past its lower end (side -1) or its upper end (side +1)."""

    def __init__(self, side, message):
        super().__init__(message)
        self.side = side


def nominal():
    return {
        "i_unit": 1.8e-6,
        "band_base": 12,
        "int_full_scale": 0.12,
        "int_step_error": 1.0,
        "int_pole_hz": 3.0e6,
        "band_share": 1.0,
        "alpha": 0.1,
        "vprop_fs": 0.2,
        "vbn_pole_hz": 15.0e6,
        "band_pole_hz": 50.0e3,
        "f_point": 300.0e6,
        "i_point": 1.8e-6 * 12,
        "k_f": 0.86,
        "replica_pole_hz": 13.6e6,
        "drift": 0.0,
        "pfd_reset_delay": 150.0e-12,
        "i_up": 40.0e-6,
        "i_dn": 40.0e-6,
        "r_filter": 10.0e3,
        "c_ripple": 1.5e-12,
        "vprop_ref": 0.9,
        "bb_offset": 0.0,
        "bb_jitter": SAMPLER_JITTER,
        "bb_resolution": 100.0e-12,
        "vdd": 1.8,
        "fb_delay": 0.0,
        "bias_start": 0.0,
        "ring_noise": 0.0,
        **NOT_FITTED,
    }


# FITTING ARITHMETIC

def _finite(*values):
    try:
        numbers = [float(value) for value in values]
    except (TypeError, ValueError):
        raise FitError(f"not a number among {values}") from None
    if not all(math.isfinite(number) for number in numbers):
        raise FitError(f"non-finite value among {values}")
    return numbers


def _array(values, name):
    try:
        array = np.asarray(values, dtype=float)
    except (TypeError, ValueError):
        raise FitError(f"{name}: not numbers") from None
    if array.ndim != 1 or not np.all(np.isfinite(array)):
        raise FitError(f"{name}: not a list of finite numbers")
    return array


def bracketed(measure, points, bound, reason, step=None):
    """measure(sweep) for the first sweep that brackets what it measures, and that sweep.

    measure raises Unbracketed when the quantity lies past one end of the sweep. The sweep then gains
    the first sweep's own spacing past that end, or one point step further when step is given, each
    widening twice as far as the one before. bound is the (lowest, highest) point that means anything
    physically, and reason says why; a sweep that has reached it stops with a FitError.
    """
    pattern = np.unique(_array(points, "sweep points"))
    low, high = _finite(*bound)
    if step is None and len(pattern) < 2:
        raise FitError("a sweep of one point needs a widening step")
    if step is not None and not _finite(step)[0] > 0:
        raise FitError("the widening step must be positive")
    if not low <= pattern[0] <= pattern[-1] <= high:
        raise FitError(f"the sweep {pattern[0]:g} to {pattern[-1]:g} lies outside its bound {low:g} to {high:g}")
    sweep = pattern
    widening = 0
    while True:
        try:
            return measure(sweep), sweep
        except Unbracketed as short:
            side, message = short.side, str(short)
        if side not in (-1, 1):
            raise FitError(f"a sweep can be short below (-1) or above (1), not {side!r}")
        spacing = np.array([step]) if step is not None else (pattern[1:] - pattern[0] if side > 0
                                                                 else pattern[-1] - pattern[:-1])
        end, limit = (sweep[-1], high) if side > 0 else (sweep[0], low)
        if end == limit:
            raise FitError(f"{message}, and the sweep has reached {limit:g}, {reason}")
        added = np.clip(end + side * spacing * 2 ** widening, low, high)
        sweep = np.unique(np.concatenate((sweep, added)))
        widening += 1


def power_law(current_low, freq_low, current_high, freq_high):
    """Exponent k of f = f0 (I / I0)^k through two points."""
    current_low, freq_low, current_high, freq_high = _finite(current_low, freq_low, current_high, freq_high)
    if min(current_low, freq_low, current_high, freq_high) <= 0:
        raise FitError("currents and frequencies must be positive")
    if current_low == current_high:
        raise FitError("two points at the same current")
    return math.log(freq_high / freq_low) / math.log(current_high / current_low)


def band_line(bands, tails):
    """Unit current and whole number of base units of a tail current linear in the band code."""
    bands = _array(bands, "bands")
    tails = _array(tails, "tail currents")
    if len(bands) != len(tails) or len(set(bands)) < 2:
        raise FitError("the band line needs tail currents at two bands or more")
    if np.any(tails <= 0):
        raise FitError("tail currents must be positive")
    slope, intercept = np.polyfit(bands, tails, 1)
    if slope <= 0:
        raise FitError("the tail current does not rise with the band")
    base = int(round(intercept / slope))
    if base < 1:
        raise FitError(f"the band line meets zero at band {-intercept / slope:.2f}")
    units = base + bands
    return float(np.dot(units, tails) / np.dot(units, units)), base


def step_error(steps, span):
    """Steps at unit boundaries in LSB less one, the largest in magnitude with its sign.

    span is the current from code 0 to code 1023. The model puts the same error on every unit, so a
    boundary step s is 1 + e LSB and the span 1023 + 7 e LSB, which gives the LSB as (span - 7 s) / 1016.
    """
    steps = _array(steps, "boundary steps")
    (span,) = _finite(span)
    if len(steps) == 0 or span <= 0:
        raise FitError("the step error needs boundary steps and a positive span")
    lsb = (span - UNITS * steps) / (TOP_CODE - UNITS)
    if np.any(lsb <= 0):
        raise FitError("boundary steps too large for the span")
    errors = steps / lsb - 1
    return float(errors[np.argmax(np.abs(errors))])


def full_scale(tail_low, tail_mid, tail_top, error):
    """Integral current from code 512 to 1024 over the band current, as the model's int_dac scales it.

    The model puts error LSB on every unit, so code 1023 is 1023 + 7 error LSB above code 0 and the
    mid-code tail carries 4 error LSB above the band current.
    """
    tail_low, tail_mid, tail_top, error = _finite(tail_low, tail_mid, tail_top, error)
    if min(tail_low, tail_mid, tail_top) <= 0 or not tail_low < tail_mid < tail_top:
        raise FitError("tail currents at codes 0, 512 and 1023 must be positive and rising")
    ratio = (tail_top - tail_low) / tail_mid
    return ratio * MID_CODE / (TOP_CODE + UNITS * error - 4 * error * ratio)


def model_tail(i_unit, base, band, code, scale, error):
    """The model's tail current at a band and integral code, with no proportional current."""
    lsb = (code >> 7) * (128 + error) + (code & 127)
    return i_unit * (base + band) * (1 + scale * (lsb - MID_CODE) / MID_CODE)


def corner_frequency(freq, magnitude):
    """Frequency where a low-pass magnitude first falls 3 dB below its value at the sweep's start."""
    freq = _array(freq, "frequencies")
    magnitude = _array(magnitude, "magnitudes")
    if len(freq) != len(magnitude) or len(freq) < 3:
        raise FitError("a corner needs three points or more, as many magnitudes as frequencies")
    if np.any(freq <= 0) or np.any(np.diff(freq) <= 0) or np.any(magnitude <= 0):
        raise FitError("frequencies must rise and magnitudes be positive")
    level = 20 * np.log10(magnitude / magnitude[0])
    below = np.flatnonzero(level < -10 * math.log10(2))
    if len(below) == 0:
        raise Unbracketed(1, f"no -3 dB point up to {freq[-1]:.4g} Hz")
    k = below[0]
    # The response must be flat halfway to the corner, or its start is no low-frequency reference.
    if k < 2 or level[k // 2] < -0.5:
        raise Unbracketed(-1, f"the sweep starts too near its corner ({freq[0]:.4g} Hz)")
    x0, x1 = math.log(freq[k - 1]), math.log(freq[k])
    y0, y1 = level[k - 1], level[k]
    return math.exp(x0 + (-10 * math.log10(2) - y0) * (x1 - x0) / (y1 - y0))


def pole_less(cascade_hz, known_hz, share=POLE_SHARE):
    """The pole whose time constant and known_hz's add up to cascade_hz's, and whether the guard
    acted. The remainder is kept at share of the cascade's time constant at least."""
    cascade_hz, known_hz, share = _finite(cascade_hz, known_hz, share)
    if cascade_hz <= 0 or known_hz <= 0 or not 0 < share < 1:
        raise FitError("poles must be positive and the share between 0 and 1")
    remainder = 1 / cascade_hz - 1 / known_hz
    floor = share / cascade_hz
    return 1 / max(remainder, floor), remainder < floor


def time_constant(times, values, start):
    """Time from start to 63.2% of a step's way from its value at start to its final value, the
    mean of its last tenth."""
    times = _array(times, "times")
    values = _array(values, "values")
    (start,) = _finite(start)
    if len(times) != len(values) or len(times) < 10 or np.any(np.diff(times) <= 0):
        raise FitError("a step needs ten samples or more at rising times")
    if not times[0] < start < times[-1]:
        raise FitError(f"the step at {start:.4g} s is outside the record")
    before = float(np.interp(start, times, values))
    final = float(np.mean(values[-max(len(values) // 10, 1):]))
    if final == before:
        raise FitError("the record does not step")
    progress = (values - before) / (final - before)
    after = np.flatnonzero((times > start) & (progress >= 1 - math.exp(-1)))
    if len(after) == 0 or after[0] == 0:
        raise FitError("the step never reaches 63% of its final value")
    k = after[0]
    target = 1 - math.exp(-1)
    fraction = (target - progress[k - 1]) / (progress[k] - progress[k - 1])
    return float(times[k - 1] + fraction * (times[k] - times[k - 1]) - start)


def flip_point(offsets, early):
    """fb-minus-ref time where the decision turns from early to late, halfway between the two
    offsets either side. Every offset below it must read early and every one above it late."""
    offsets = _array(offsets, "offsets")
    decisions = _array(early, "decisions")
    if len(offsets) != len(decisions) or len(set(offsets)) != len(offsets):
        raise FitError("one decision for each of distinct offsets")
    if not np.all((decisions == 0) | (decisions == 1)):
        raise FitError("decisions must be 0 or 1")
    order = np.argsort(offsets)
    offsets, decisions = offsets[order], decisions[order]
    count = int(np.sum(decisions))
    if count == 0 or count == len(decisions):
        raise FitError(f"no change of decision from {offsets[0]:.4g} to {offsets[-1]:.4g} s")
    if not np.all(decisions[:count] == 1):
        raise FitError("the decisions change more than once across the offsets")
    return float((offsets[count - 1] + offsets[count]) / 2)


def settled_cycles(decision_times, limit):
    """Cycles whose latch decided within limit of its clock, the cycle before having done so too.

    A latch still undecided when it is read leaves the SR latch's last decision in place, and its
    precharge may not finish before the next edge, so that cycle and the next give no decision.
    """
    times = np.asarray(decision_times, dtype=float)
    (limit,) = _finite(limit)
    if times.ndim != 1 or np.any(np.isnan(times)) or np.any(times <= 0):
        raise FitError("decision times must be positive, or infinite for a latch that never decided")
    resolved = times < limit
    return resolved & np.concatenate(([True], resolved[:-1]))


def resolution_at(offsets, times, flip, small):
    """Decision time at an input small away from the flip point, the slower of its two sides,
    interpolated between the offsets either side of it."""
    offsets = _array(offsets, "offsets")
    times = _array(times, "decision times")
    flip, small = _finite(flip, small)
    if len(offsets) != len(times) or small <= 0:
        raise FitError("one decision time for each offset, and a positive input")
    found = []
    for side in (-1, 1):
        distance = side * (offsets - flip)
        inside = distance > 0
        order = np.argsort(distance[inside])
        near, taken = distance[inside][order], times[inside][order]
        if len(near) < 2 or not near[0] <= small <= near[-1]:
            raise FitError(f"offsets do not reach {small:.3g} s on both sides of the decision point")
        found.append(float(np.interp(small, near, taken)))
    return max(found)


def reset_delay(skews, up_widths, down_widths, window):
    """PFD reset delay from cycles whose ref-to-fb skew is within window.

    Each output is high for the reset delay plus its own lead, so the two widths add up to twice the
    delay and the skew.
    """
    skews = _array(skews, "skews")
    up_widths = _array(up_widths, "up widths")
    down_widths = _array(down_widths, "down widths")
    (window,) = _finite(window)
    if not len(skews) == len(up_widths) == len(down_widths):
        raise FitError("one up and one down width for each skew")
    near = np.abs(skews) <= window
    if not np.any(near):
        raise FitError(f"no cycle with ref and fb within {window:.3g} s")
    if np.any(up_widths[near] <= 0) or np.any(down_widths[near] <= 0):
        raise FitError("pulse widths must be positive")
    return float(np.mean((up_widths[near] + down_widths[near] - np.abs(skews[near])) / 2))


def edge_delays(causes, effects):
    """Delay from each effect edge back to the latest cause edge before it."""
    causes = np.sort(_array(causes, "cause edges"))
    effects = _array(effects, "effect edges")
    index = np.searchsorted(causes, effects) - 1
    if len(effects) == 0 or np.any(index < 0):
        raise FitError("an effect edge with no cause edge before it")
    return effects - causes[index]


def crossover_hz(k_f, alpha, icp, resistance, vprop_fs):
    """2 pi fc = K_f alpha (Icp R / Vprop_fs) f_ref."""
    k_f, alpha, icp, resistance, vprop_fs = _finite(k_f, alpha, icp, resistance, vprop_fs)
    if vprop_fs <= 0:
        raise FitError("the proportional full scale must be positive")
    return k_f * alpha * icp * resistance / vprop_fs * F_REF / (2 * math.pi)


# SIMULATION

def _bench(name):
    path = os.path.join(ROOT, "benches", name + ".py")
    spec = importlib.util.spec_from_file_location(f"model_fit_{name}", path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def simulate(folder, name, title, lines, control):
    deck = os.path.join(folder, name + ".sp")
    with open(deck, "w") as handle:
        handle.write(f"almquad model fit, {title}\n" + "\n".join(lines) + "\n\n.control\nset num_threads=1\n"
                     "set numdgt=12\n" + "\n".join(control) + "\n.endc\n.end\n")
    result = subprocess.run(["ngspice", "-b", deck], cwd=folder, capture_output=True, text=True)
    log = os.path.join(folder, name + ".log")
    with open(log, "w") as handle:
        handle.write(result.stdout + result.stderr)
    if result.returncode != 0:
        raise FitError(f"ngspice failed on {name}, see {log}")
    # A failed alter leaves the last point's source in place, so no error line is let through.
    errors = [line for line in (result.stdout + result.stderr).splitlines()
              if line.lower().startswith("error") and "meas" not in line.lower()]
    if errors:
        raise FitError(f"{name}: {errors[0]}, see {log}")
    return result.stdout


def printed(text, key):
    found = re.findall(rf"^{re.escape(key)} = (\S+)", text, re.M)
    if len(found) != 1:
        raise FitError(f"{key} printed {len(found)} times")
    (number,) = _finite(found[0])
    return number


def measured(text, key):
    """A meas result, which the control part sets to -1 before the meas."""
    number = printed(text, key)
    if number == -1:
        raise FitError(f"the measure of {key} found nothing")
    return number


# TAIL CURRENTS, PUMP AND FILTER

def tail_lines(noise, band, code):
    """The noise bench's chain with vprop held by ideal sources and one ring tail as that bench
    measures it, and the pump and filter on the chain's own bias with vprop forced against vprop_ref."""
    pump_bias = ("Xdiode_iprop_ref ", "Xdiode_icp_ref ")
    chain = noise.chain(band, code)
    lines = [line for line in chain if not line.startswith(pump_bias)]
    if len(chain) - len(lines) != len(pump_bias):
        raise FitError("the noise bench's chain no longer ends iprop_ref and icp_ref in diodes")
    return lines + [
        "",
        "* ONE RING TAIL",
        f"Xtail_band drain vbb 0 0 {noise.TAIL_BAND}",
        f"Xtail_fast drain vbn 0 0 {noise.TAIL_FAST}",
        "Vtail drain 0 1.0",
        "",
        "* PUMP AND FILTER",
        "Xcp up dn hold icp_ref iprop_ref pump pump_ref vdd 0 cp_filter",
        "Vup up 0 0",
        "Vdn dn 0 0",
        "Eref ref_copy 0 pump_ref 0 1",
        "Vforce pump ref_copy 0",
    ]


def tail_point(ring, tag, band, code, supply, offset=0.0, up=0, down=0, force=0.0):
    return [*ring.code_alters(band, code, supply),
            f"alter @vprop[dc] = {offset!r}",
            f"alter @vup[dc] = {up * supply!r}",
            f"alter @vdn[dc] = {down * supply!r}",
            f"alter @vforce[dc] = {force!r}",
            "op",
            f"let tail_{tag} = abs(i(vtail))",
            f"let pump_{tag} = i(vforce)",
            f"let ref_{tag} = v(pump_ref)",
            f"print tail_{tag} pump_{tag} ref_{tag}",
            "destroy all"]


def point_codes(code, bracket):
    return sorted({0, MID_CODE, TOP_CODE, code, *bracket, *(value for pair in BOUNDARIES for value in pair)})


def prop_tag(ratio, volts, sign):
    return f"n{ratio}_prop{round(volts * 1e4)}_{'plus' if sign > 0 else 'minus'}"


def prop_points(ring, supply, ratio, band, offsets):
    """Tail points at band and mid-code with vprop each offset above and below vprop_ref."""
    control = []
    for volts in offsets:
        for sign in (1, -1):
            control += tail_point(ring, prop_tag(ratio, volts, sign), band, MID_CODE, supply, sign * volts)
    return control


def prop_tails(text, ratio, offsets):
    found = {}
    for volts in offsets:
        for sign in (1, -1):
            value = printed(text, f"tail_{prop_tag(ratio, volts, sign)}")
            if value <= 0:
                raise FitError(f"no tail current at {sign * volts:+g} V of vprop, N = {ratio}")
            found[volts, sign] = value
    return found


def saturation(offsets, tails, zero, margin=SATURATION_MARGIN):
    """First offset of a rising sweep at which the tail has stopped moving, and the tail there.

    The tail is at full scale at an offset when the step to the next one moves it by at most margin
    times its change from zero offset. Raises Unbracketed above when no offset of the sweep is.
    """
    offsets = _array(offsets, "offsets")
    tails = _array(tails, "tail currents")
    (zero,) = _finite(zero)
    if len(offsets) != len(tails) or len(offsets) < 2 or np.any(np.diff(offsets) <= 0):
        raise FitError("a saturation sweep needs two rising offsets or more, each with its tail current")
    for k in range(len(offsets) - 1):
        change = tails[k] - zero
        if change != 0 and abs(tails[k + 1] - tails[k]) <= margin * abs(change):
            return float(offsets[k]), float(tails[k])
    raise Unbracketed(1, f"the tail still moves by more than {margin:.0%} of its change between "
                         f"{offsets[-2]:g} and {offsets[-1]:g} V")


def fit_tails(folder, noise, ring, supply, points):
    """Tail currents at each lock point (points maps N to band, code and bracketing codes) and across
    the bands, and the pump and filter."""
    bands = sorted(set(SPAN_BANDS) | {band for band, _, _ in points.values()})
    band, code, _ = points[max(points)]
    lines = tail_lines(noise, band, code)
    control = []
    for value in bands:
        control += tail_point(ring, f"b{value}", value, MID_CODE, supply)
    control += tail_point(ring, "off", band, code, supply)
    control += tail_point(ring, "filter", band, code, supply, force=FILTER_V)
    for ratio, (band, code, bracket) in points.items():
        control += tail_point(ring, f"n{ratio}_off", band, code, supply)
        control += tail_point(ring, f"n{ratio}_up", band, code, supply, up=1)
        control += tail_point(ring, f"n{ratio}_down", band, code, supply, down=1)
        for value in point_codes(code, bracket):
            control += tail_point(ring, f"n{ratio}_c{value}", band, value, supply)
        control += prop_points(ring, supply, ratio, band, (SLOPE_V, *SATURATION_SWEEP_V))
    text = simulate(folder, "tails", "tail currents, pump and filter", lines, control)

    def tail(tag):
        value = printed(text, f"tail_{tag}")
        if value <= 0:
            raise FitError(f"no tail current at {tag}")
        return value

    off = printed(text, "pump_off")
    found = {"band_tails": {value: tail(f"b{value}") for value in bands},
             "vprop_ref": printed(text, "ref_off")}
    conductance = (off - printed(text, "pump_filter")) / FILTER_V
    if conductance <= 0:
        raise FitError("the filter resistor does not conduct")
    found["r_filter"] = 1 / conductance
    for ratio, (band, code, bracket) in points.items():
        found[ratio] = {
            "tails": {value: tail(f"n{ratio}_c{value}") for value in point_codes(code, bracket)},
            "prop": prop_tails(text, ratio, (SLOPE_V, *SATURATION_SWEEP_V)),
            **pump_currents(text, ratio),
        }
    return found


def pump_currents(text, ratio):
    """Up and down pump currents in N's mode. The up pump's current flows into vprop and on through the
    forcing source, the down pump's out."""
    off = printed(text, f"pump_n{ratio}_off")
    found = {"i_up": printed(text, f"pump_n{ratio}_up") - off, "i_dn": off - printed(text, f"pump_n{ratio}_down")}
    if found["i_up"] <= 0 or found["i_dn"] <= 0:
        raise FitError(f"N = {ratio}: pump currents {found['i_up']:.4g} A up and {found['i_dn']:.4g} A down: "
                       "up must raise vprop and down lower it")
    return found


# POLES

def pole_lines(noise, band, code):
    """The noise bench's chain with the quadrature core as load on vbb and vbn, the pump and filter on
    the chain's own bias driving vtoi's proportional pair, and one ring tail on copies of the tail gates,
    so it loads neither."""
    replaced = ("Vref ", "Vprop ", "Xdiode_iprop_ref ", "Xdiode_icp_ref ")
    chain = noise.chain(band, code, core=("vbb", "vbn"))
    lines = [line for line in chain if not line.startswith(replaced)]
    if len(chain) - len(lines) != len(replaced):
        raise FitError("the noise bench's chain no longer has the lines the fit replaces")
    return lines + [
        "",
        "* PUMP AND FILTER",
        "Xcp up dn hold icp_ref iprop_ref vprop vprop_ref vdd 0 cp_filter",
        "Vup up 0 0",
        "Vdn dn 0 0",
        "",
        "* SMALL-SIGNAL INPUTS",
        "Iprop_ac 0 vprop dc 0 ac 0",
        "Iband_ac 0 iband dc 0 ac 0",
        "Iint_ac 0 vbn dc 0 ac 0",
        "",
        "* ONE RING TAIL",
        "Ebb probe_bb 0 vbb 0 1",
        "Ebn probe_bn 0 vbn 0 1",
        f"Xtail_band drain probe_bb 0 0 {noise.TAIL_BAND}",
        f"Xtail_fast drain probe_bn 0 0 {noise.TAIL_FAST}",
        "Vtail drain 0 1.0",
    ]


def ac_sweep(ring, tag, band, code, supply, source, start, stop, vectors):
    return [*ring.code_alters(band, code, supply),
            f"alter @{source}[acmag] = 1",
            f"ac dec 40 {start:g} {stop:g}",
            *[f"let {name} = {expression}" for name, expression in vectors],
            f"wrdata ac_{tag}.txt {' '.join(name for name, _ in vectors)}",
            f"alter @{source}[acmag] = 0",
            "destroy all"]


def response_corner(folder, tag, name):
    try:
        data = read_wrdata(os.path.join(folder, f"ac_{tag}.txt"), scale="frequency")
        return corner_frequency(data["frequency"], column(data, name))
    except WaveformError as error:
        raise FitError(f"ac_{tag}: {error}") from None


def fit_poles(folder, noise, ring, supply, points):
    """Ripple, proportional and integral poles into the tails at each lock point, and the band gate
    filter at the top ratio's."""
    sweeps = {}
    for ratio, (band, code, _) in points.items():
        sweeps[f"prop_n{ratio}"] = (band, code, "iprop_ac", 1e5, 1e9,
                                    [("ripple", "mag(v(vprop) - v(vprop_ref))"),
                                     ("steer", "mag(i(vtail)) / mag(v(vprop) - v(vprop_ref))")])
        sweeps[f"int_n{ratio}"] = (band, code, "iint_ac", 1e5, 1e9, [("integral", "mag(i(vtail))")])
    band, code, _ = points[max(points)]
    sweeps["band"] = (band, code, "iband_ac", 10, 1e7, [("gate", "mag(v(vbb)) / mag(v(xvtoi.band_d))")])
    lines = pole_lines(noise, band, code)
    control = ["alter @vdd[acmag] = 0", "set wr_singlescale", "set wr_vecnames"]
    for tag, sweep in sweeps.items():
        control += ac_sweep(ring, tag, *sweep[:2], supply, *sweep[2:])
    simulate(folder, "poles", "small-signal poles into the ring tails", lines, control)

    # A corner past either end of its sweep is found by running that sweep alone, wider.
    def corner(tag, name):
        at_band, at_code, source, start, stop, vectors = sweeps[tag]
        first = (math.log10(start), math.log10(stop))

        def measure(decades):
            if (decades[0], decades[-1]) != first:
                control = ["alter @vdd[acmag] = 0", "set wr_singlescale", "set wr_vecnames"]
                control += ac_sweep(ring, tag, at_band, at_code, supply, source, 10 ** decades[0],
                                    10 ** decades[-1], vectors)
                simulate(folder, f"poles_{tag}", f"small-signal {tag} sweep, widened", lines, control)
            return response_corner(folder, tag, name)

        return bracketed(measure, first, AC_BOUND, AC_BOUND_REASON, step=1)[0]

    found = {ratio: {"ripple_hz": corner(f"prop_n{ratio}", "ripple"),
                     "steer_hz": corner(f"prop_n{ratio}", "steer"),
                     "integral_hz": corner(f"int_n{ratio}", "integral")}
             for ratio in points}
    found["band_hz"] = corner("band", "gate")
    return found


# RING AT THE TOP RATIO'S LOCK POINT

def fit_ring(folder, ring, supply, corner_temp, band, code, target_hz):
    """Ring frequency at the drift temperatures and the corner's own, and a proportional step at the
    corner's, in one run of the ring bench's deck at fixed codes."""
    # The frequency runs take the step run's time step, because the ring's frequency moves by a few
    # hundred ppm with it.
    f_step, f_stop = target_hz * ring.STEP_MARGIN, target_hz / FREQUENCY_RANGE
    temps = sorted(set(DRIFT_TEMPS) | {corner_temp})
    control = []
    for temp in temps:
        tag = f"f_{temp:g}".replace("-", "m").replace(".", "p")
        control += ring.corner_setup(temp, supply)
        control += ring.frequency_lines(tag, f_step, f_stop, FREQUENCY_CYCLES, margin=1)
        control += ["destroy all"]
    # The step is written out with the tap's output, for the tap's delay before the step, and with
    # vprop, whose RC through the step's resistor the loop does not have.
    step_at = 12 / target_hz
    step = ring.step_lines(step_at, target_hz, "step_wave.txt")
    if step[-1] != "destroy all":
        raise FitError("the ring bench's step lines no longer end by destroying their vectors")
    records = ["wrdata tap_wave.txt v(tap_out)", "let input = v(vprop) - v(prop_base)",
               "wrdata input_wave.txt input"]
    control += ring.corner_setup(corner_temp, supply) + step[:-1] + records + step[-1:]
    title = f"ring at band {band}, integral code {code}"
    text = simulate(folder, "ring", title, ring.circuit(band, code), control)

    # A frequency run that the ring outran, or whose last timed crossing it did not reach, is made
    # again alone over a wider range.
    found = {}
    first = (math.log(f_stop), math.log(f_step))
    for temp in temps:
        tag = f"f_{temp:g}".replace("-", "m").replace(".", "p")

        def measure(span, temp=temp, tag=tag):
            output, low, high = text, f_stop, f_step
            if (span[0], span[-1]) != first:
                low, high = math.exp(span[0]), math.exp(span[-1])
                control = ring.corner_setup(temp, supply)
                control += ring.frequency_lines(tag, high, low, FREQUENCY_CYCLES, margin=1)
                output = simulate(folder, f"ring_{tag}", f"ring at {temp:g} C, band {band}, integral code {code}",
                                  ring.circuit(band, code), control)
            freq = printed(output, tag)
            if freq <= 0:
                raise Unbracketed(-1, f"no ring frequency at {temp:g} C down to {low:.6g} Hz")
            if freq > high:
                raise Unbracketed(1, f"the ring ran at {freq:.6g} Hz at {temp:g} C, past {high:.6g} Hz")
            return freq

        bound = (math.log(target_hz / 2), math.log(target_hz * 2))
        found[temp] = bracketed(measure, first, bound, "half or twice the target, a drift that no integral "
                                "range could hold", step=math.log(FREQUENCY_RANGE))[0]

    # TAP DELAY BEFORE THE STEP
    rows = ring.load_columns(os.path.join(folder, "step_wave.txt"))
    rising = np.array(ring.rising_crossings([row[0] for row in rows], [row[1] for row in rows]))
    rows = ring.load_columns(os.path.join(folder, "tap_wave.txt"))
    taps = np.array(ring.rising_crossings([row[0] for row in rows], [row[1] - supply / 2 for row in rows]))
    taps = taps[(taps > step_at / 3) & (taps < step_at)]
    if len(taps) < 3:
        raise FitError("too few tap edges before the proportional step")
    found["tap_delay"] = float(np.mean(edge_delays(rising, taps)))

    # PROPORTIONAL STEP
    rows = ring.load_columns(os.path.join(folder, "input_wave.txt"))
    tau = time_constant([row[0] for row in rows], [row[1] for row in rows], step_at)
    found["input_hz"] = 1 / (2 * math.pi * tau)
    try:
        found["cascade_hz"], found["step_pct"] = ring.step_fit(os.path.join(folder, "step_wave.txt"), step_at)
    except SystemExit as error:
        raise FitError(f"proportional step: {error}") from None
    return found


# SAMPLER AND PFD

def sampler_lines(offsets):
    """bb_sampler and the PFD with the loads of the sampler bench, fb stepped against ref by offsets,
    one a reference cycle after the warm-up cycles."""
    delays = [0.0] * WARM_CYCLES + list(offsets)
    points = ["0 {vdd}"]
    for k, delay in enumerate(delays):
        fall = FIRST_EDGE + k * SAMPLER_PERIOD + delay
        points += [f"{fall:.6e} {{vdd}}", f"{fall + 100e-12:.6e} 0",
                   f"{fall + SAMPLER_PERIOD / 2:.6e} 0", f"{fall + SAMPLER_PERIOD / 2 + 100e-12:.6e} {{vdd}}"]
    return [
        "Vdd vdd 0 {vdd}",
        "Vdrv vdrv 0 {vdd}",
        "",
        "* DRIVERS",
        "* Each driver inverts, so a falling source edge gives a rising clock edge.",
        f"Vref_src ref_src 0 PULSE({{vdd}} 0 {FIRST_EDGE:.6e} 100p 100p {SAMPLER_PERIOD / 2 - 100e-12:.6e} "
        f"{SAMPLER_PERIOD:.6e})",
        f"Vfb_src fb_src 0 PWL({' '.join(points)})",
        "Xref_drv ref_src 0 0 vdrv vdrv ref sky130_fd_sc_hd__inv_2",
        "Xfb_drv fb_src 0 0 vdrv vdrv fb sky130_fd_sc_hd__inv_2",
        "",
        "* SAMPLER AND PFD",
        "Xdut ref fb early vdd 0 bb_sampler",
        "Xacc 0 early 0 0 vdrv vdrv acc_q sky130_fd_sc_hd__dfxtp_1",
        "Vhold hold 0 0",
        "Xpfd ref fb hold up dn vdrv 0 pfd",
        "Xload_up up 0 0 vdrv vdrv up_b sky130_fd_sc_hd__inv_1",
        "Xload_dn dn 0 0 vdrv vdrv dn_b sky130_fd_sc_hd__inv_1",
        "",
        "* REFERENCE LOADS",
        "Xreg_clock ref 0 0 vdrv vdrv reg_clk sky130_fd_sc_hd__inv_2",
        *[f"Xreg{k} reg_clk 0 0 0 vdrv vdrv reg_q{k} sky130_fd_sc_hd__dfxtp_1" for k in range(15)],
        "Xduty_clock ref 0 0 vdrv vdrv duty_clk_b sky130_fd_sc_hd__inv_1",
        "Cw_reg_clk reg_clk 0 20f",
        "Cw_ref ref 0 15f",
        "Cw_fb fb 0 15f",
    ]


def sampler_control(count):
    control = [
        f"tran 5p {FIRST_EDGE + (WARM_CYCLES + count) * SAMPLER_PERIOD:.6e} 0 20p",
        "let vhalf = v(vdd)[0] / 2",
        "let split = abs(v(xdut.out_p) - v(xdut.out_m))",
    ]
    for k in range(count):
        edge = FIRST_EDGE + (WARM_CYCLES + k) * SAMPLER_PERIOD
        window = f"td={edge - 1e-9:.6e}"
        names = [f"{name}_{k}" for name in ("t_ref", "t_fb", "t_split", "w_up", "w_dn", "q")]
        control += [f"let {name} = -1" for name in names]
        control += [
            f"meas tran t_ref_{k} when v(ref)=vhalf rise=1 {window}",
            f"meas tran t_fb_{k} when v(fb)=vhalf rise=1 {window}",
            f"meas tran t_split_{k} when split=vhalf rise=1 {window}",
            f"meas tran w_up_{k} trig v(up) val=vhalf rise=1 {window} targ v(up) val=vhalf fall=1 {window}",
            f"meas tran w_dn_{k} trig v(dn) val=vhalf rise=1 {window} targ v(dn) val=vhalf fall=1 {window}",
            f"meas tran q_{k} find v(xdut.q) at={edge + SAMPLE_AFTER:.6e}",
            f"print {' '.join(names)}",
        ]
    return control


def decision_figures(skews, early, decision, up, down):
    """Decision point, decision time and PFD figures of one sampler run, skews rising.

    Raises Unbracketed when the decision point, the inputs SMALL_INPUT either side of it or the PFD's
    window lie past an end of the skews.
    """
    skews, early, decision = np.asarray(skews), np.asarray(early), np.asarray(decision)
    usable = settled_cycles(decision, SAMPLE_AFTER)
    kept = early[usable]
    if len(kept) and np.all(kept == 1):
        raise Unbracketed(1, f"every decision reads early up to {skews[-1] * 1e12:.4g} ps at the pins")
    if len(kept) and np.all(kept == 0):
        raise Unbracketed(-1, f"every decision reads late down to {skews[0] * 1e12:.4g} ps at the pins")
    flip = flip_point(skews[usable], kept)
    for side in (-1, 1):
        beyond = side * (skews[usable] - flip)
        if np.count_nonzero(beyond > 0) < 2 or beyond.max() < SMALL_INPUT:
            raise Unbracketed(side, f"the decisions do not reach {SMALL_INPUT:.3g} s "
                                    f"{'above' if side > 0 else 'below'} the decision point at {flip:.4g} s")
    near = np.abs(skews) <= PFD_WINDOW
    if not np.any(near) and (np.all(skews > 0) or np.all(skews < 0)):
        raise Unbracketed(-1 if skews[0] > 0 else 1, f"no cycle with ref and fb within {PFD_WINDOW:.3g} s")
    return {
        "bb_offset": -flip,
        "bb_resolution": resolution_at(skews[usable], decision[usable], flip, SMALL_INPUT),
        "pfd_reset_delay": reset_delay(skews, up, down, PFD_WINDOW),
        "pfd_skew": float(np.mean(np.array(up)[near] - np.array(down)[near] - skews[near])),
        "unresolved": int(np.sum(decision >= SAMPLE_AFTER)),
    }


def fit_sampler(folder, header, netlist, supply, offsets=SWEEP_PS * 1e-12):
    """Decision point and decision time of bb_sampler, and the PFD's reset delay."""
    found = {}

    def run(sweep):
        lines = [f".include {header}", f".include {netlist}", ".option method=trap", ""] + sampler_lines(sweep)
        text = simulate(folder, "sampler", "bang-bang sampler and PFD, fb stepped across ref", lines,
                        sampler_control(len(sweep)))
        skews, early, decision, up, down = [], [], [], [], []
        for k in range(len(sweep)):
            t_ref = measured(text, f"t_ref_{k}")
            skews.append(measured(text, f"t_fb_{k}") - t_ref)
            split = printed(text, f"t_split_{k}")
            decision.append(split - t_ref if split > 0 else math.inf)
            up.append(measured(text, f"w_up_{k}"))
            down.append(measured(text, f"w_dn_{k}"))
            early.append(int(measured(text, f"q_{k}") > supply / 2))
        skews, early, decision = np.array(skews), np.array(early), np.array(decision)
        if np.any(np.diff(skews) <= 0):
            raise FitError("the ref-to-fb skew at the pins does not rise with the source offset")
        found.update(skews=skews, early=early, decision=decision)
        return decision_figures(skews, early, decision, up, down)

    figures, sweep = bracketed(run, offsets, SAMPLER_BOUND, SAMPLER_BOUND_REASON)
    if len(sweep) == len(offsets):
        return figures

    # A widened sweep is coarse where it found the decision point, so the offsets either side of it
    # are filled in at the first sweep's finest spacing and run once more.
    usable = settled_cycles(found["decision"], SAMPLE_AFTER)
    flip = -figures["bb_offset"]
    below = sweep[usable & (found["skews"] < flip)].max()
    above = sweep[usable & (found["skews"] > flip)].min()
    fine = np.min(np.diff(np.unique(offsets)))
    if above - below <= fine * 1.01:
        return figures
    try:
        return run(np.unique(np.concatenate((sweep, np.arange(below + fine, above - fine / 2, fine)))))
    except Unbracketed as error:
        raise FitError(f"sampler: the filled-in sweep lost its bracket: {error}") from None


# DIVIDER

def divider_lines(ratio, ring_hz):
    """div2 and div456 clocked by a kit inverter as the tap drives them, load released after
    LOAD_RELEASE, fb loaded by the PFD and sampler inputs."""
    period = 1 / ring_hz
    mode = MODE_BITS[ratio]
    return [
        "Vdd vdd 0 {vdd}",
        f"Vring ring_drive 0 PULSE(0 {{vdd}} 0 30p 30p {period / 2 - 30e-12:.6e} {period:.6e})",
        "Xtap_out ring_drive 0 0 vdd vdd tap_out sky130_fd_sc_hd__inv_2",
        f"Vload load_drive 0 PWL(0 0 {LOAD_RELEASE:.6e} 0 {LOAD_RELEASE + 100e-12:.6e} {{vdd}})",
        "Xload load_drive 0 0 vdd vdd load sky130_fd_sc_hd__inv_2",
        f"Vm0 m0 0 {{{mode[0]}*vdd}}",
        f"Vm1 m1 0 {{{mode[1]}*vdd}}",
        "Xdiv2 tap_out load div2_out vdd 0 div2",
        "Xdiv456 div2_out m0 m1 load fb vdd 0 div456",
        "Xff_dn fb vdd vdd 0 0 vdd vdd dn sky130_fd_sc_hd__dfrtp_1",
        "Xfb_in fb 0 0 vdd vdd fb_b sky130_fd_sc_hd__inv_1",
        "Cw_tap_out tap_out 0 6f",
        "Cw_div2_out div2_out 0 3f",
        "Cw_load load 0 5f",
        "Cw_fb fb 0 15f",
    ]


def fit_divider(folder, header, netlist, supply, ratio, ring_hz, step=20e-12, cycles=None):
    """Delay from a tap_out rising edge to the fb rising edge it makes, back through the div2 edge
    that clocked div456's output flop, in a run of cycles ring cycles after the release.

    Also checks the restart that the model's divider makes: the first fb edge after the release of
    load comes from the tap edge ratio - 1 edges after the one that takes the release.
    """
    stop = LOAD_RELEASE + (cycles or ratio + DIVIDER_CYCLES) / ring_hz
    lines = [f".include {header}", f".include {netlist}", ".option method=trap", ""]
    lines += divider_lines(ratio, ring_hz)
    control = [f"tran 5p {stop:.6e} 0 {step:.3e}", "set wr_singlescale", "set wr_vecnames",
               "wrdata divider.txt v(tap_out) v(div2_out) v(fb) v(load)"]
    simulate(folder, "divider", f"feedback divider, N = {ratio}", lines, control)
    try:
        data = read_wrdata(os.path.join(folder, "divider.txt"))
        t = data["time"]
        taps, halves, fb = (crossings(t, column(data, name), supply / 2, "rise")
                            for name in ("tap_out", "div2_out", "fb"))
        released = crossings(t, column(data, "load"), supply / 2, "fall")
    except WaveformError as error:
        raise FitError(f"divider: {error}") from None
    fb = fb[fb > LOAD_RELEASE]
    if len(fb) == 0:
        raise Unbracketed(1, f"no fb edge within {stop - LOAD_RELEASE:.4g} s of the load release at N = {ratio}")
    if len(released) != 1:
        raise FitError(f"{len(released)} falls of load in the divider run at N = {ratio}, one expected")
    clocks = fb - edge_delays(halves, fb)
    causes = clocks - edge_delays(taps, clocks)

    # RESTART
    restart = int(np.count_nonzero((taps > released[0]) & (taps <= causes[0]))) - 1
    if restart != ratio - 1:
        raise FitError(f"the divider's first fb edge comes {restart} ring cycles after the edge that takes "
                       f"the release, the model's {ratio - 1}")
    return float(np.mean(fb - causes))


# BIAS START

def fit_bias_start(folder):
    """The hold bench's power-up run: en to the ring tails at 90% of their final current, hold high."""
    hold = _bench("hold")
    hold.OUT = folder

    # A run too short for the tails to settle is made again longer
    def measure(ends):
        hold.POWERUP_END = ends[-1]
        try:
            path = hold.simulate("powerup", hold.powerup_deck())
        except SystemExit as error:
            raise FitError(f"power-up: {error}") from None
        try:
            return hold.powerup_figures(path, hold.VDD, hold.FINAL_WINDOW, hold.POWERUP_END)
        except WaveformError as error:
            raise Unbracketed(1, f"power-up: {error}") from None

    first = hold.POWERUP_END
    figures, _ = bracketed(measure, [first], (first, BIAS_START_BOUND), BIAS_START_BOUND_REASON, step=first)
    return figures["powerup_us"] * 1e-6


def full_scale_tails(folder, noise, ring, supply, tails, ratio, band):
    """Offset and tail at full scale on each side of vprop_ref, at N's band and mid-code.

    The tail runs' first sweep is widened by its own runs until both sides have stopped moving.
    """
    prop = tails[ratio]["prop"]
    zero = tails[ratio]["tails"][MID_CODE]
    runs = [0]

    def measure(sweep):
        extra = [volts for volts in sweep if (volts, 1) not in prop]
        if extra:
            runs[0] += 1
            name = f"prop_n{ratio}_{runs[0]}"
            text = simulate(folder, name, f"proportional full scale at N = {ratio}",
                            tail_lines(noise, band, MID_CODE), prop_points(ring, supply, ratio, band, extra))
            prop.update(prop_tails(text, ratio, extra))
        return {sign: saturation(sweep, [prop[volts, sign] for volts in sweep], zero) for sign in (1, -1)}

    headroom = min(tails["vprop_ref"], supply - tails["vprop_ref"])
    full, _ = bracketed(measure, SATURATION_SWEEP_V, (SLOPE_V, headroom), SATURATION_BOUND_REASON)
    return full


def proportional_gain(start, point, tails, full, ratio):
    """K_f, the proportional path's alpha and full scale, the pump current and the crossover of N's lock
    point, from its start code search, the tail runs and the full-scale tail runs."""
    _, _, (low, high) = point
    own = tails[ratio]["tails"]
    prop = tails[ratio]["prop"]
    mid = own[MID_CODE]
    (_, f_low), (_, f_high) = start["bracket"]
    k_f = power_law(own[low], f_low, own[high], f_high)
    alpha = (full[1][1] - full[-1][1]) / 2 / mid
    slope = (prop[SLOPE_V, 1] - prop[SLOPE_V, -1]) / (2 * SLOPE_V) / mid
    if alpha <= 0 or slope <= 0:
        raise FitError(f"N = {ratio}: the tail current does not rise with vprop")
    vprop_fs = alpha / slope
    icp = (tails[ratio]["i_up"] + tails[ratio]["i_dn"]) / 2
    return {"k_f": k_f, "alpha": alpha, "vprop_fs": vprop_fs, "icp": icp,
            "crossover_hz": crossover_hz(k_f, alpha, icp, tails["r_filter"], vprop_fs)}


def lock_points(folder, ratios, workers=1):
    """The start code search of each N in ratios, workers at a time, and its lock point (band, code,
    bracketing codes)."""

    def start(ratio):
        try:
            return find_start_codes(os.path.join(folder, f"start_n{ratio}"), ratio * F_REF)
        except StartCodeError as error:
            raise FitError(f"start codes for N = {ratio}: {error}") from None

    starts = dict(zip(ratios, together([lambda ratio=ratio: start(ratio) for ratio in ratios], workers)))
    points = {}
    for ratio in ratios:
        (low, _), (high, _) = starts[ratio]["bracket"]
        points[ratio] = (starts[ratio]["band"], starts[ratio]["int_code"], (low, high))
    return starts, points


def fit_crossovers(folder, ratios=RATIOS, workers=WORKERS):
    """The proportional crossover of each N in ratios, and what it is made of, from the runs of
    fit_blocks that set it: the lock point searches, the tail runs and the full-scale tail runs, workers
    at a time. The same runs and arithmetic as fit_blocks, so the two give the same figures."""
    ratios = tuple(ratios)
    if not ratios or len(set(ratios)) != len(ratios) or not set(ratios) <= set(RATIOS):
        raise FitError(f"ratios {ratios}: each of {RATIOS} at most once")
    supply, = _finite(os.environ["SIGNOFF_VDD"])
    os.makedirs(folder, exist_ok=True)
    ring = _bench("ring")
    noise = _bench("noise")
    searched = sorted(set(ratios) | {TOP_RATIO})
    starts, points = lock_points(folder, searched, workers)
    tails = fit_tails(folder, noise, ring, supply, points)
    fulls = dict(zip(searched, together([
        lambda ratio=ratio: full_scale_tails(folder, noise, ring, supply, tails, ratio, points[ratio][0])
        for ratio in searched], workers)))
    figures = {"r_kohm": tails["r_filter"] / 1e3}
    for ratio in ratios:
        gain = proportional_gain(starts[ratio], points[ratio], tails, fulls[ratio], ratio)
        figures.update({
            f"start_band_n{ratio}": points[ratio][0],
            f"start_code_n{ratio}": points[ratio][1],
            f"kf_n{ratio}": gain["k_f"],
            f"alpha_pct_n{ratio}": gain["alpha"] * 100,
            f"vprop_fs_v_n{ratio}": gain["vprop_fs"],
            f"icp_ua_n{ratio}": gain["icp"] * 1e6,
            f"crossover_n{ratio}_mhz": gain["crossover_hz"] / 1e6,
        })
    return {name: float(value) for name, value in figures.items()}


def fit_blocks(folder, ratios=RATIOS, beside=None, workers=1):
    """Model parameters for each N in ratios from short block runs at the corner of the environment,
    and the figures of the fit. Drift, the replica pole and the divider delay come from N = 12's lock
    point, which is searched whether or not 12 is in ratios. A function beside, given the lock points
    ({N: (band, integral code, bracketing codes)}), runs with the block runs, and its result is returned
    third. Independent runs go workers at a time."""
    ratios = tuple(ratios)
    if not ratios or len(set(ratios)) != len(ratios) or not set(ratios) <= set(RATIOS):
        raise FitError(f"ratios {ratios}: each of {RATIOS} at most once")
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    supply, corner_temp = _finite(os.environ["SIGNOFF_VDD"], os.environ["SIGNOFF_TEMP"])
    os.makedirs(folder, exist_ok=True)
    ring = _bench("ring")
    noise = _bench("noise")

    # LOCK POINTS
    searched = sorted(set(ratios) | {TOP_RATIO})

    starts, points = lock_points(folder, searched, workers)

    # BLOCK RUNS
    top_band, top_code, _ = points[TOP_RATIO]
    tails, poles, oscillator, sampler, (divider_delay, _), bias_start, *besides = together([
        lambda: fit_tails(folder, noise, ring, supply, points),
        lambda: fit_poles(folder, noise, ring, supply, points),
        lambda: fit_ring(folder, ring, supply, corner_temp, top_band, top_code, TOP_RATIO * F_REF),
        lambda: fit_sampler(folder, header, netlist, supply),
        lambda: bracketed(
            lambda cycles: fit_divider(folder, header, netlist, supply, TOP_RATIO, TOP_RATIO * F_REF,
                                       cycles=cycles[-1]),
            [TOP_RATIO + DIVIDER_CYCLES], (TOP_RATIO, 2 * TOP_RATIO + DIVIDER_CYCLES),
            "a second whole count, by which a released divider has given its first edge", step=TOP_RATIO),
        lambda: fit_bias_start(folder),
    ] + ([lambda: beside(points)] if beside else []), workers)

    # SHARED PARAMETERS
    bands = sorted(tails["band_tails"])
    _, base = band_line(bands, [tails["band_tails"][band] for band in bands])
    # The ring's step response runs through the step's RC at vprop, vtoi's vprop-to-tail pole and the
    # replica bias, whose time constants add up to the fitted one's.
    known_hz = 1 / (1 / oscillator["input_hz"] + 1 / poles[TOP_RATIO]["steer_hz"])
    replica_hz, replica_guard = pole_less(oscillator["cascade_hz"], known_hz)
    shared = {
        "band_base": base,
        "band_share": 1.0,
        "band_pole_hz": poles["band_hz"],
        "replica_pole_hz": replica_hz,
        "drift": 0.0,
        "pfd_reset_delay": sampler["pfd_reset_delay"],
        "r_filter": tails["r_filter"],
        "vprop_ref": tails["vprop_ref"],
        "bb_offset": sampler["bb_offset"],
        "bb_jitter": SAMPLER_JITTER,
        "bb_resolution": sampler["bb_resolution"],
        "vdd": supply,
        "fb_delay": oscillator["tap_delay"] + divider_delay,
        "bias_start": bias_start,
        "ring_noise": 0.0,
        **NOT_FITTED,
    }
    lock_hz = oscillator[corner_temp]
    figures = {
        "fit_band_base": base,
        "fit_r_kohm": tails["r_filter"] / 1e3,
        "fit_vprop_ref_v": tails["vprop_ref"],
        "fit_band_pole_khz": poles["band_hz"] / 1e3,
        "fit_cascade_pole_mhz": oscillator["cascade_hz"] / 1e6,
        "fit_step_input_pole_mhz": oscillator["input_hz"] / 1e6,
        "fit_replica_pole_mhz": replica_hz / 1e6,
        "fit_replica_guard": float(replica_guard),
        "fit_prop_step_pct": oscillator["step_pct"],
        "drift_low_pct": (oscillator[DRIFT_TEMPS[0]] / lock_hz - 1) * 100,
        "drift_high_pct": (oscillator[DRIFT_TEMPS[1]] / lock_hz - 1) * 100,
        "fit_pfd_reset_ps": sampler["pfd_reset_delay"] * 1e12,
        "fit_pfd_skew_ps": sampler["pfd_skew"] * 1e12,
        "fit_bb_offset_ps": sampler["bb_offset"] * 1e12,
        "fit_bb_resolution_ps": sampler["bb_resolution"] * 1e12,
        "fit_bb_unresolved": float(sampler["unresolved"]),
        "fit_tap_delay_ps": oscillator["tap_delay"] * 1e12,
        "fit_div_delay_ps": divider_delay * 1e12,
        "fit_fb_delay_ps": shared["fb_delay"] * 1e12,
        "fit_bias_start_us": bias_start * 1e6,
    }

    # EACH RATIO
    fulls = dict(zip(searched, together([
        lambda ratio=ratio: full_scale_tails(folder, noise, ring, supply, tails, ratio, points[ratio][0])
        for ratio in searched], workers)))
    params = {}
    for ratio in searched:
        band, code, (low, high) = points[ratio]
        own = tails[ratio]["tails"]
        mid = own[MID_CODE]
        error = step_error([own[b] - own[a] for a, b in BOUNDARIES], own[TOP_CODE] - own[0])
        scale = full_scale(own[0], mid, own[TOP_CODE], error)
        # i_unit puts the model's tail at this band and code 512 on the measured one
        i_unit = mid / (base + band) / (1 + scale * 4 * error / MID_CODE)
        (_, f_low), (_, f_high) = starts[ratio]["bracket"]
        full = fulls[ratio]
        gain = proportional_gain(starts[ratio], points[ratio], tails, full, ratio)
        k_f, alpha, vprop_fs = gain["k_f"], gain["alpha"], gain["vprop_fs"]
        f_point = f_low * (own[code] / own[low]) ** k_f
        i_point = model_tail(i_unit, base, band, code, scale, error)
        # The integral current reaches the tails through vbn alone, which the model puts after its
        # int_dac pole as it does for the proportional current, so int_pole_hz is what the integral
        # path's own pole leaves over once vbn_pole_hz is taken out.
        vbn_hz = poles[ratio]["steer_hz"]
        int_hz, int_guard = pole_less(poles[ratio]["integral_hz"], vbn_hz)
        c_ripple = 1 / (2 * math.pi * tails["r_filter"] * poles[ratio]["ripple_hz"])

        def model_freq(band_code, int_code):
            return f_point * (model_tail(i_unit, base, band_code, int_code, scale, error) / i_point) ** k_f

        bracket_error = max(abs(model_freq(band, c) / f - 1) for c, f in starts[ratio]["bracket"])
        band_errors = [abs(model_freq(b, c) / f - 1) for (b, c), f in starts[ratio]["measured"].items()
                       if c == MID_CODE and b != band]
        if band_errors:
            figures[f"fit_band_error_pct_n{ratio}"] = max(band_errors) * 100
        params[ratio] = {
            **shared,
            "i_unit": i_unit,
            "int_full_scale": scale,
            "int_step_error": error,
            "int_pole_hz": int_hz,
            "alpha": alpha,
            "vprop_fs": vprop_fs,
            "vbn_pole_hz": vbn_hz,
            "f_point": f_point,
            "i_point": i_point,
            "k_f": k_f,
            "c_ripple": c_ripple,
            "i_up": tails[ratio]["i_up"],
            "i_dn": tails[ratio]["i_dn"],
        }
        figures.update({
            f"start_band_n{ratio}": band,
            f"start_code_n{ratio}": code,
            f"fit_i_up_ua_n{ratio}": tails[ratio]["i_up"] * 1e6,
            f"fit_i_dn_ua_n{ratio}": tails[ratio]["i_dn"] * 1e6,
            f"fit_f_point_mhz_n{ratio}": f_point / 1e6,
            f"fit_kf_n{ratio}": k_f,
            f"fit_gamma_ppm_n{ratio}": math.log(f_high / f_low) / (high - low) * 1e6,
            f"fit_bracket_error_ppm_n{ratio}": bracket_error * 1e6,
            f"fit_tail_ua_n{ratio}": own[code] * 1e6,
            f"fit_i_unit_ua_n{ratio}": i_unit * 1e6,
            f"fit_int_full_scale_pct_n{ratio}": scale * 100,
            f"fit_int_step_error_lsb_n{ratio}": error,
            f"fit_int_path_pole_mhz_n{ratio}": poles[ratio]["integral_hz"] / 1e6,
            f"fit_int_pole_mhz_n{ratio}": int_hz / 1e6,
            f"fit_int_pole_guard_n{ratio}": float(int_guard),
            f"fit_alpha_pct_n{ratio}": alpha * 100,
            f"fit_prop_asymmetry_pct_n{ratio}": (full[1][1] + full[-1][1] - 2 * mid) / mid * 100,
            f"fit_prop_saturation_v_n{ratio}": max(full[1][0], full[-1][0]),
            f"fit_vprop_fs_v_n{ratio}": vprop_fs,
            f"fit_vbn_pole_mhz_n{ratio}": vbn_hz / 1e6,
            f"fit_ripple_pole_mhz_n{ratio}": poles[ratio]["ripple_hz"] / 1e6,
            f"fit_c_ripple_pf_n{ratio}": c_ripple * 1e12,
            f"fit_crossover_mhz_n{ratio}": gain["crossover_hz"] / 1e6,
        })
    figures[f"fit_f_lock_mhz_n{TOP_RATIO}"] = lock_hz / 1e6
    figures[f"fit_lock_error_ppm_n{TOP_RATIO}"] = (lock_hz / params[TOP_RATIO]["f_point"] - 1) * 1e6

    figures = {name: float(value) for name, value in figures.items()}
    expected = set(nominal())
    for ratio in ratios:
        if set(params[ratio]) != expected:
            raise FitError(f"parameters {sorted(set(params[ratio]) ^ expected)} missing or unknown")
    fitted = {ratio: params[ratio] for ratio in ratios}
    return (fitted, figures, besides[0]) if beside else (fitted, figures)

import argparse
import re
import sys

import numpy as np

from tools.pll import (average_power, frequency, hunting, lock_error, partner_errors,
                       phase_errors, static_phase)
from tools.waveform import WaveformError, column, crossings, edges, read_wrdata

HYSTERESIS = 0.1  # of vdd, for slow edges with supply noise


def loop_figures(path, ref="ref", fb="fb", supply_current="i_vdd", vdd=1.8,
                 ref_period=20e-9, last=20, hunt=40, start=0.0):
    """Figures of a closed-loop run; reference edges before start (the bench's setup edges) are left out."""
    data = read_wrdata(path)
    t = data["time"]
    level = vdd / 2
    ref_edges = edges(t, column(data, ref), level, "rise", HYSTERESIS * vdd)
    ref_edges = ref_edges[ref_edges >= start]
    fb_edges = edges(t, column(data, fb), level, "rise", HYSTERESIS * vdd)
    current = column(data, supply_current)

    # Keep reference edges whose whole pairing window lies inside the record, so a
    # record that stops just after a reference edge does not look like a lost feedback edge.
    inside = (ref_edges - ref_period / 2 >= t[0]) & (ref_edges + ref_period / 2 <= t[-1])
    ref_edges = ref_edges[inside]
    if len(ref_edges) >= 2:
        measured = 1 / frequency(ref_edges)
        if abs(measured - ref_period) > 0.01 * ref_period:
            raise WaveformError(
                f"reference period {measured:.6e} s, expected {ref_period:.6e} s")

    # START AND LOCK ERRORS
    errors = partner_errors(ref_edges, fb_edges, ref_period)
    paired = np.flatnonzero(np.isfinite(errors))
    if len(paired) == 0:
        raise WaveformError(f"{path}: no feedback edge near any reference edge")
    start = abs(errors[paired[0]])
    window = max(last, hunt)
    lock_errors = phase_errors(ref_edges[-window:], fb_edges, ref_period)
    peak, rms = hunting(lock_errors, hunt)

    # POWER OVER THE LOCK WINDOW
    t1 = ref_edges[-1]
    power = average_power(t, current, vdd, t1 - last * ref_period, t1)

    return {
        "start_error_ps": start * 1e12,
        "lock_error_ps": lock_error(lock_errors, last) * 1e12,
        "static_phase_ps": static_phase(lock_errors, last) * 1e12,
        "power_mw": power * 1e3,
        "hunting_peak_ps": peak * 1e12,
        "hunting_rms_ps": rms * 1e12,
    }


def tracking_cycle(decisions, held, halvings):
    """Reference edge at which a halving gain schedule reaches its last step.

    decisions are the sampler's decisions (0 or 1) at reference edges 0, 1 and on. The integral path
    takes none of the first held edges and halves its step at each change of sign between two decisions
    that it takes, so the step is at its last value from the edge of the halvings-th change on. Fewer
    changes, or a decision other than 0 or 1, raise.
    """
    values = np.asarray(decisions)
    if values.ndim != 1 or not np.all((values == 0) | (values == 1)):
        raise WaveformError("decisions must be a list of 0 and 1")
    if held < 0 or halvings < 1:
        raise WaveformError(f"held {held} and halvings {halvings}: 0 or more, and 1 or more")
    changes = np.flatnonzero(np.diff(values[held:]) != 0) + held + 1
    if len(changes) < halvings:
        raise WaveformError(f"{len(changes)} changes of sign after edge {held}, {halvings} needed")
    return int(changes[halvings - 1])


def compared_errors(path, count, vdd=1.8, ref_period=20e-9, start=0.0):
    """fb - ref in seconds at the first count rising reference edges from start on.

    Each reference edge takes the nearest feedback edge within half a period, and one without any
    raises, as does a record with fewer than count reference edges after start.
    """
    data = read_wrdata(path)
    _, _, errors = _compared(path, data, count, vdd, ref_period, start)
    return errors


def compared_codes(path, count, vdd=1.8, ref_period=20e-9, start=0.0, ahead=1e-9, code="code"):
    """Integral DAC code ahead of each of the first count rising reference edges from start on.

    The code is read ahead seconds before each edge, after the code registers have settled, and must
    lie within a quarter LSB of a whole code, so a read across a register edge raises.
    """
    data = read_wrdata(path)
    t = data["time"]
    ref_edges = edges(t, column(data, "ref"), vdd / 2, "rise", HYSTERESIS * vdd)
    ref_edges = ref_edges[ref_edges >= start]
    if len(ref_edges) < count:
        raise WaveformError(f"{path}: {len(ref_edges)} reference edges, {count} needed")
    if count < 1 or not 0 < ahead < ref_period / 2:
        raise WaveformError(f"count {count} and ahead {ahead:.3g} s: at least one edge, ahead under half a period")
    when = ref_edges[:count] - ahead
    if when[0] < t[0]:
        raise WaveformError(f"{path}: record starts after the first code read")
    values = np.interp(when, t, column(data, code))
    whole = np.round(values)
    if np.any(np.abs(values - whole) > 0.25):
        worst = values[np.argmax(np.abs(values - whole))]
        raise WaveformError(f"{path}: code {worst:.3f} read between two codes")
    return whole


def _compared(path, data, count, vdd, ref_period, start):
    t = data["time"]
    level = vdd / 2
    ref_edges = edges(t, column(data, "ref"), level, "rise", HYSTERESIS * vdd)
    ref_edges = ref_edges[ref_edges >= start]
    fb_edges = edges(t, column(data, "fb"), level, "rise", HYSTERESIS * vdd)
    if len(ref_edges) < count:
        raise WaveformError(f"{path}: {len(ref_edges)} reference edges, {count} needed")
    ref_edges = ref_edges[:count]
    errors = partner_errors(ref_edges, fb_edges, ref_period)
    if not np.all(np.isfinite(errors)):
        raise WaveformError(f"{path}: a reference edge without a feedback edge within half a period")
    return ref_edges, fb_edges, errors


def check_figures(path, divide, static_phase_s, cycles=10, ring="ring", early="early",
                  vdd=1.8, ref_period=20e-9, start=0.0):
    """Figures of a short transistor run started in lock with the feedback a little late.

    The phase error of each reference edge is taken less static_phase_s, the static phase where the
    loop is expected to settle, so it measures how far the loop is from there. counts are the ring's
    rising zero crossings in each whole feedback period after the first reference edge. Reference
    edges before start (a bench's edges that set up the run) are left out.
    """
    data = read_wrdata(path)
    t = data["time"]
    level = vdd / 2
    ref_edges, fb_edges, errors = _compared(path, data, cycles, vdd, ref_period, start)
    errors = errors - static_phase_s
    if errors[0] <= 0:
        raise WaveformError(f"{path}: feedback not late at the first edge ({errors[0] * 1e12:.3g} ps)")

    # RING CYCLES IN EACH FEEDBACK PERIOD
    paired = fb_edges[np.searchsorted(fb_edges, ref_edges[0] - ref_period / 2):][:cycles]
    if len(paired) < cycles:
        raise WaveformError(f"{path}: {len(paired)} feedback edges, {cycles} needed")
    rises = crossings(t, column(data, ring), 0.0, "rise")
    counts = [int(np.count_nonzero((rises >= a) & (rises < b))) for a, b in zip(paired[:-1], paired[1:])]

    # early is retimed on the falling reference edge; the first decision is read before the second
    # rising edge
    first_early = int(np.interp(ref_edges[1] - 1e-9, t, column(data, early)) > level)
    power = average_power(t, column(data, "i_vdd"), vdd, ref_edges[2], ref_edges[-1])
    return {
        "check_count_errors": sum(count != divide for count in counts),
        "check_count_min": min(counts),
        "check_count_max": max(counts),
        "check_start_ps": errors[0] * 1e12,
        "check_end_ps": errors[-1] * 1e12,
        "check_correction_pct": 100 * (errors[0] - errors[-1]) / errors[0],
        "check_first_early": first_early,
        "power_mw": power * 1e3,
    }


def compared_runs(transistor, model, cycles, what):
    """The transistor and model records at reference edges 0 to cycles, as two float arrays.

    Raises WaveformError for a window of no cycle, a record too short for it, or one that is not finite.
    """
    if cycles < 1:
        raise WaveformError(f"cycles must be 1 or more, not {cycles}")
    runs = []
    for name, values in (("transistor", transistor), ("model", model)):
        values = np.asarray(values, dtype=float)
        if values.ndim != 1 or len(values) < cycles + 1:
            raise WaveformError(f"{name}: {values.size} {what}, edges 0 to {cycles} needed")
        values = values[:cycles + 1]
        if not np.all(np.isfinite(values)):
            raise WaveformError(f"{name}: non-finite {what}")
        runs.append(values)
    return runs


def step_mismatch(transistor, model, step, cycles=10):
    """Largest |transistor - model| over edges 1 to cycles, in percent of the step.

    transistor and model are the phase errors fb - ref of the same phase step at reference edges 0 to
    cycles, in the unit of step. The step is the transistors' first error less the model's static
    phase, so it is the lag the model must remove to settle. Edge 0 is left out because the model's
    run is started at the transistors' first error.
    """
    if not np.isfinite(step) or step == 0:
        raise WaveformError(f"step of {step}: the comparison needs a nonzero step")
    ours, theirs = compared_runs(transistor, model, cycles, "phase errors")
    return float(100 * np.max(np.abs(ours[1:] - theirs[1:])) / abs(step))


def code_mismatch(transistor, model, cycles=10):
    """Largest |transistor - model| integral code over reference edges 0 to cycles, in LSB."""
    ours, theirs = compared_runs(transistor, model, cycles, "codes")
    for name, codes in (("transistor", ours), ("model", theirs)):
        if np.any(codes < 0) or np.any(codes > 1023):
            raise WaveformError(f"{name}: code outside 0 to 1023")
    return float(np.max(np.abs(ours - theirs)))


# LOGIC POWER FROM THE FLOW

LOGIC_POWER = re.compile(r"logic_power_mw = (\S+)")


def logic_power(path):
    """The logic's power in mW from the flow's file.

    Lines that start with # are comments, and the one other line must be `logic_power_mw = X` with X
    above zero. A missing file, no such line, a second line or a garbled value raises.
    """
    try:
        with open(path) as handle:
            text = handle.read()
    except OSError as error:
        raise WaveformError(f"{path}: {error.strerror}") from None
    lines = [line.strip() for line in text.splitlines()]
    lines = [line for line in lines if line and not line.startswith("#")]
    if len(lines) != 1:
        raise WaveformError(f"{path}: {len(lines)} lines besides comments, one 'logic_power_mw = X' expected")
    matched = LOGIC_POWER.fullmatch(lines[0])
    if not matched:
        raise WaveformError(f"{path}: '{lines[0]}' is not 'logic_power_mw = X'")
    value = _number(matched.group(1), lines[0])
    if value <= 0:
        raise WaveformError(f"{path}: logic power of {value} mW")
    return value


# MODEL BENCH OUTPUT

NAMED = re.compile(r"(\w+) = (\S+)")
STEP = re.compile(r"step (\S+) (\S+) (\S+)")


def model_output(text):
    """Figures and step records that a model bench run printed.

    Returns a dict of the lines `name = value` and the list of (e_ps, code) from the lines
    `step k e_ps code`, which must count k from 0 and give a whole code. The last line must be `done`
    and one line must give the failures; other lines (the model's assertion messages) are passed over.
    """
    lines = [line.strip() for line in text.splitlines() if line.strip()]
    if not lines or lines[-1] != "done":
        raise WaveformError("the model run did not end with done")
    values = {}
    steps = []
    for line in lines[:-1]:
        named = NAMED.fullmatch(line)
        step = STEP.fullmatch(line)
        if named:
            name = named.group(1)
            if name in values:
                raise WaveformError(f"{name} printed twice")
            values[name] = _number(named.group(2), line)
        elif step:
            if step.group(1) != str(len(steps)):
                raise WaveformError(f"step {step.group(1)} where step {len(steps)} was due")
            code = _number(step.group(3), line)
            if code != round(code):
                raise WaveformError(f"code not whole in '{line}'")
            steps.append((_number(step.group(2), line), int(code)))
        elif line.startswith("step "):
            raise WaveformError(f"step line '{line}' is not 'step k e_ps code'")
    if "failures" not in values:
        raise WaveformError("the model run printed no failures count")
    return values, steps


def _number(text, line):
    try:
        value = float(text)
    except ValueError:
        raise WaveformError(f"not a number in '{line}'") from None
    if not np.isfinite(value):
        raise WaveformError(f"non-finite value in '{line}'")
    return value


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m tools.loop_figures",
        description="Phase error and power of a PLL transient written by ngspice wrdata.")
    parser.add_argument("file")
    parser.add_argument("--vdd", type=float, default=1.8)
    parser.add_argument("--ref", default="ref")
    parser.add_argument("--fb", default="fb")
    parser.add_argument("--supply-current", default="i_vdd",
                        help="supply current column, positive into the IP")
    parser.add_argument("--ref-period", type=float, default=20e-9)
    parser.add_argument("--last", type=int, default=20)
    parser.add_argument("--hunt", type=int, default=40, help="cycles over which the hunting is taken")
    options = parser.parse_args(argv)

    try:
        figures = loop_figures(options.file, options.ref, options.fb, options.supply_current,
                               options.vdd, options.ref_period, options.last, options.hunt)
    except WaveformError as error:
        print(f"loop_figures: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

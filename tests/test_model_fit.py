import math

import numpy as np
import pytest

from benches.model_fit import (NOT_FITTED, FitError, Unbracketed, band_line, bracketed, corner_frequency,
                               crossover_hz, decision_figures, divider_lines, edge_delays, fit_blocks,
                               fit_crossovers, proportional_gain,
                               flip_point, full_scale, measured, model_tail, nominal, pole_less, power_law,
                               printed, pump_currents, reset_delay, resolution_at, saturation, settled_cycles,
                               step_error, time_constant)


def dac_tail(band_current, scale, error, code):
    """Tail current of a DAC whose units each carry error LSB beyond 128."""
    lsb = (code >> 7) * (128 + error) + (code & 127)
    return band_current * (1 + scale * (lsb - 512) / 512)


def boundary_step(span, error):
    """A unit-boundary step of error LSB less one, with the LSB set by span as the model sets it."""
    return (1 + error) * span / (1023 + 7 * error)


# BRACKETING SWEEPS

class Threshold:
    """A sweep measurement whose answer is the point where a step lies, with a record of each sweep."""

    def __init__(self, at):
        self.at = at
        self.sweeps = []

    def __call__(self, sweep):
        self.sweeps.append(list(sweep))
        if self.at > sweep[-1]:
            raise Unbracketed(1, f"no step up to {sweep[-1]:g}")
        if self.at < sweep[0]:
            raise Unbracketed(-1, f"no step down to {sweep[0]:g}")
        return self.at


def test_bracketed_at_once_runs_the_first_sweep_alone():
    measure = Threshold(3.5)
    assert bracketed(measure, [4.0, 1.0, 2.0, 3.0], (-100, 100), "a bound") == (3.5, pytest.approx([1, 2, 3, 4]))
    assert measure.sweeps == [[1, 2, 3, 4]]


def test_bracketed_widens_above_with_the_sweep_spacing():
    measure = Threshold(6.5)
    result, sweep = bracketed(measure, [0.0, 1.0, 3.0], (-100, 100), "a bound")
    assert result == 6.5
    assert measure.sweeps == [[0, 1, 3], [0, 1, 3, 4, 6]] + [[0, 1, 3, 4, 6, 8, 12]]
    assert list(sweep) == [0, 1, 3, 4, 6, 8, 12]


def test_bracketed_widens_below_mirrored():
    measure = Threshold(-5.0)
    result, sweep = bracketed(measure, [0.0, 1.0, 3.0], (-100, 100), "a bound")
    assert result == -5.0
    assert list(sweep) == [-9, -7, -3, -2, 0, 1, 3]


def test_bracketed_widens_a_range_by_doubling_steps():
    measure = Threshold(12.0)
    result, sweep = bracketed(measure, [5.0, 9.0], (-1, 20), "a bound", step=1)
    assert result == 12.0
    assert list(sweep) == [5, 9, 10, 12]


@pytest.mark.parametrize("at, end", [(150.0, "100"), (-150.0, "-100")])
def test_bracketed_stops_at_its_bound_with_the_reason(at, end):
    measure = Threshold(at)
    with pytest.raises(FitError, match=f"reached {end}, the widest a fault allows"):
        bracketed(measure, [0.0, 10.0, 20.0], (-100, 100), "the widest a fault allows")
    assert measure.sweeps[-1][0 if at < 0 else -1] == float(end)


@pytest.mark.parametrize("points, bound, step", [([1.0], (0, 10), None), ([1.0, 2.0], (1.5, 10), None),
                                                 ([1.0, "x"], (0, 10), None), ([1.0, math.nan], (0, 10), None),
                                                 ([1.0], (0, 10), -1.0), ([1.0], (0, 10), 0.0)])
def test_bracketed_rejects_bad_sweeps(points, bound, step):
    with pytest.raises(FitError):
        bracketed(Threshold(1.0), points, bound, "a bound", step=step)


def test_bracketed_rejects_a_side_of_zero():
    def measure(sweep):
        raise Unbracketed(0, "garbled")

    with pytest.raises(FitError, match="not 0"):
        bracketed(measure, [1.0, 2.0], (0, 10), "a bound")


# PROPORTIONAL FULL SCALE

def clipped(volts, slope, full=10e-6):
    """Tail current of a linear V-to-I that clips, as a degenerated pair does."""
    return 100e-6 + np.clip(slope * np.asarray(volts), -full, full)


def test_saturation_of_a_tanh_at_the_first_offset():
    volts = np.array([0.4, 0.5])
    tails = 100e-6 + 10e-6 * np.tanh(volts / 0.08)
    assert saturation(volts, tails, 100e-6) == (0.4, pytest.approx(tails[0]))


def test_saturation_of_a_clipped_line_past_the_first_sweep():
    sweep = [0.4, 0.5]
    slope = 10e-6 / 0.55
    with pytest.raises(Unbracketed) as short:
        saturation(sweep, clipped(sweep, slope), 100e-6)
    assert short.value.side == 1
    full, widened = bracketed(lambda points: saturation(points, clipped(points, slope), 100e-6), sweep,
                              (0.02, 0.9), "the rail")
    assert full == (pytest.approx(0.6), pytest.approx(110e-6))
    assert list(widened) == pytest.approx([0.4, 0.5, 0.6, 0.8])


def test_saturation_below_vprop_ref():
    volts = [0.4, 0.5]
    tails = 100e-6 - 10e-6 * np.tanh(np.array(volts) / 0.08)
    assert saturation(volts, tails, 100e-6)[1] == pytest.approx(tails[0])


def test_saturation_that_never_comes_stops_at_the_rail():
    with pytest.raises(FitError, match="reached 0.9, the rail"):
        bracketed(lambda points: saturation(points, clipped(points, 10e-6 / 2.0), 100e-6), [0.4, 0.5],
                  (0.02, 0.9), "the rail")


@pytest.mark.parametrize("volts, tails", [([0.4], [1e-6]), ([0.5, 0.4], [1e-6, 1e-6]), ([0.4, 0.5], [1e-6]),
                                          ([0.4, math.nan], [1e-6, 1e-6])])
def test_saturation_rejects_bad_sweeps(volts, tails):
    with pytest.raises(FitError):
        saturation(volts, tails, 0.0)


def test_bracketed_passes_other_errors_on():
    def measure(sweep):
        raise FitError("ngspice failed")

    with pytest.raises(FitError, match="ngspice failed"):
        bracketed(measure, [1.0, 2.0], (0, 10), "a bound")


# POWER LAW

def test_power_law_exponent():
    assert power_law(1e-4, 5e8, 2e-4, 5e8 * 2 ** 0.8) == pytest.approx(0.8, rel=1e-12)


def test_power_law_falling_frequency_is_negative():
    assert power_law(1e-4, 5e8, 2e-4, 5e8 / 2 ** 0.8) == pytest.approx(-0.8, rel=1e-12)


@pytest.mark.parametrize("points", [(0.0, 5e8, 2e-4, 6e8), (1e-4, 5e8, 1e-4, 6e8), (1e-4, -5e8, 2e-4, 6e8),
                                    ("x", 5e8, 2e-4, 6e8), (1e-4, math.nan, 2e-4, 6e8)])
def test_power_law_rejects_bad_points(points):
    with pytest.raises(FitError):
        power_law(*points)


# BAND LINE

def test_band_line_unit_and_base():
    bands = [0, 8, 13, 31]
    unit, base = band_line(bands, [8e-6 * (11 + band) for band in bands])
    assert (unit, base) == (pytest.approx(8e-6, rel=1e-12), 11)


def test_band_line_rounds_base():
    bands = [0, 16, 31]
    unit, base = band_line(bands, [8e-6 * (11.3 + band) for band in bands])
    assert base == 11
    assert unit == pytest.approx(8e-6, rel=0.02)


@pytest.mark.parametrize("bands, tails", [([5], [1e-4]), ([0, 8], [2e-4, 1e-4]), ([0, 8], [1e-4, -1e-4]),
                                          ([0, 8, 16], [1e-4, 2e-4]), ([0, 8], [1e-4, math.inf])])
def test_band_line_rejects_bad_input(bands, tails):
    with pytest.raises(FitError):
        band_line(bands, tails)


# INTEGRAL DAC

def test_step_error_of_model_dac():
    span = dac_tail(1e-4, 0.12, 0.3, 1023) - dac_tail(1e-4, 0.12, 0.3, 0)
    step = dac_tail(1e-4, 0.12, 0.3, 128) - dac_tail(1e-4, 0.12, 0.3, 127)
    assert step_error([step], span) == pytest.approx(0.3, abs=1e-9)


@pytest.mark.parametrize("errors, worst", [([0.3, -0.5, 0.1], -0.5), ([-0.3, 0.5, 0.1], 0.5), ([0.1, -0.2], -0.2)])
def test_step_error_keeps_worst_with_sign(errors, worst):
    span = 5e-5
    assert step_error([boundary_step(span, error) for error in errors], span) == pytest.approx(worst, abs=1e-9)


@pytest.mark.parametrize("steps, span", [([], 5e-5), ([5e-8], 0.0), ([5e-8], -5e-5), ([math.nan], 5e-5),
                                         ([1e-5], 5e-5), ("abc", 5e-5)])
def test_step_error_rejects_bad_input(steps, span):
    with pytest.raises(FitError):
        step_error(steps, span)


@pytest.mark.parametrize("error", [0.0, 0.3, -0.4])
def test_full_scale_of_model_dac(error):
    tails = [dac_tail(1e-4, 0.12, error, code) for code in (0, 512, 1023)]
    assert full_scale(*tails, error) == pytest.approx(0.12, rel=1e-9)


@pytest.mark.parametrize("tails", [(1.2e-4, 1e-4, 0.9e-4), (0.9e-4, 1.2e-4, 1.1e-4), (0.0, 1e-4, 1.1e-4),
                                   (0.9e-4, math.nan, 1.1e-4)])
def test_full_scale_rejects_bad_tails(tails):
    with pytest.raises(FitError):
        full_scale(*tails, 0.0)


def test_model_tail_at_known_codes():
    assert model_tail(8e-6, 11, 2, 512, 0.12, 0.0) == pytest.approx(8e-6 * 13, rel=1e-12)
    assert model_tail(8e-6, 11, 2, 1023, 0.12, 0.0) == pytest.approx(8e-6 * 13 * (1 + 0.12 * 511 / 512), rel=1e-12)
    assert model_tail(8e-6, 11, 2, 128, 0.12, 0.5) == pytest.approx(8e-6 * 13 * (1 + 0.12 * (128.5 - 512) / 512),
                                                                    rel=1e-12)


# POLES

def single_pole(freq, pole):
    return 1 / np.sqrt(1 + (freq / pole) ** 2)


def test_corner_of_single_pole():
    freq = np.logspace(5, 9, 161)
    assert corner_frequency(freq, 3.0 * single_pole(freq, 8e6)) == pytest.approx(8e6, rel=0.01)


def test_corner_of_two_poles():
    freq = np.logspace(5, 9, 161)
    # two equal poles fall 3 dB at sqrt(sqrt(2) - 1) of either
    expected = 20e6 * math.sqrt(math.sqrt(2) - 1)
    assert corner_frequency(freq, single_pole(freq, 20e6) ** 2) == pytest.approx(expected, rel=0.01)


@pytest.mark.parametrize("freq, magnitude", [
    (np.logspace(5, 6, 41), single_pole(np.logspace(5, 6, 41), 8e6)),
    (np.logspace(7, 9, 81), single_pole(np.logspace(7, 9, 81), 1e6)),
    (np.logspace(9, 5, 161), single_pole(np.logspace(9, 5, 161), 8e6)),
    (np.logspace(5, 9, 161), np.zeros(161)),
    (np.logspace(5, 9, 161), single_pole(np.logspace(5, 9, 160), 8e6)),
])
def test_corner_rejects_bad_sweeps(freq, magnitude):
    with pytest.raises(FitError):
        corner_frequency(freq, magnitude)


@pytest.mark.parametrize("freq, pole, side", [(np.logspace(5, 6, 41), 8e6, 1), (np.logspace(7, 9, 81), 1e6, -1)])
def test_corner_past_an_end_names_that_end(freq, pole, side):
    with pytest.raises(Unbracketed) as short:
        corner_frequency(freq, single_pole(freq, pole))
    assert short.value.side == side


def test_corner_found_once_sweep_widens():
    def measure(decades):
        freq = np.logspace(decades[0], decades[-1], int(40 * (decades[-1] - decades[0])) + 1)
        return corner_frequency(freq, single_pole(freq, 30e9 / 1e3))

    pole, decades = bracketed(measure, [5.0, 7.0], (-1, 10), "a bound", step=1)
    assert pole == pytest.approx(30e6, rel=0.02)
    assert list(decades) == [5, 7, 8]


def test_pole_less_subtracts_time_constants():
    pole, guarded = pole_less(10e6, 20e6)
    assert pole == pytest.approx(20e6, rel=1e-12)
    assert not guarded
    pole, guarded = pole_less(10e6, 40e6)
    assert pole == pytest.approx(40e6 / 3, rel=1e-12)


@pytest.mark.parametrize("cascade, known", [(10e6, 9e6), (10e6, 5e6)])
def test_pole_less_guard(cascade, known):
    pole, guarded = pole_less(cascade, known, share=0.1)
    assert guarded
    assert pole == pytest.approx(10 * cascade, rel=1e-12)


@pytest.mark.parametrize("values", [(-10e6, 20e6), (10e6, 0.0), (10e6, 20e6, 1.5), (math.nan, 20e6)])
def test_pole_less_rejects_bad_input(values):
    with pytest.raises(FitError):
        pole_less(*values)


def rc_step(tau, start=10e-9, stop=60e-9, points=2001):
    times = np.linspace(0, stop, points)
    values = 0.9 + 0.1 * np.where(times > start, 1 - np.exp(-(times - start) / tau), 0.0)
    return times, values


@pytest.mark.parametrize("tau", [4e-9, 2e-9])
def test_time_constant_of_rc_step(tau):
    times, values = rc_step(tau)
    assert time_constant(times, values, 10e-9) == pytest.approx(tau, rel=0.005)


def test_time_constant_of_falling_step():
    times, values = rc_step(3e-9)
    assert time_constant(times, 1.8 - values, 10e-9) == pytest.approx(3e-9, rel=0.005)


@pytest.mark.parametrize("times, values, start", [
    (np.linspace(0, 60e-9, 2001), np.full(2001, 0.9), 10e-9),
    (*rc_step(4e-9), 70e-9),
    (np.linspace(0, 60e-9, 5), np.linspace(0, 1, 5), 10e-9),
    (np.linspace(60e-9, 0, 2001), rc_step(4e-9)[1], 10e-9),
])
def test_time_constant_rejects_bad_records(times, values, start):
    with pytest.raises(FitError):
        time_constant(times, values, start)


# SAMPLER

def test_flip_point_halfway():
    offsets = np.arange(-10e-12, 11e-12, 2e-12)
    assert flip_point(offsets, offsets < 3e-12) == pytest.approx(3e-12, abs=1e-18)


def test_flip_point_in_any_order():
    offsets = np.array([8e-12, -4e-12, 2e-12, 0.0, 6e-12, 4e-12])
    assert flip_point(offsets, offsets < 3e-12) == pytest.approx(3e-12, abs=1e-18)
    assert flip_point(offsets[::-1], offsets[::-1] < -2e-12) == pytest.approx(-2e-12, abs=1e-18)


@pytest.mark.parametrize("offsets, early", [
    ([-2e-12, 0.0, 2e-12], [0, 1, 1]),
    ([-2e-12, 0.0, 2e-12], [1, 0, 1]),
    ([-2e-12, 0.0, 2e-12], [1, 1, 1]),
    ([-2e-12, 0.0, 2e-12], [1, 2, 0]),
    ([-2e-12, 0.0, 0.0], [1, 0, 0]),
    ([-2e-12, 0.0], [1, 0, 0]),
])
def test_flip_point_rejects_bad_decisions(offsets, early):
    with pytest.raises(FitError):
        flip_point(offsets, early)


def test_settled_cycles_drop_undecided_and_next():
    times = [200e-12, math.inf, 300e-12, 250e-12, 3e-9, 200e-12, 210e-12]
    assert list(settled_cycles(times, 2e-9)) == [True, False, False, True, False, False, True]


@pytest.mark.parametrize("times", [[200e-12, math.nan], [200e-12, -1e-12], [[200e-12]]])
def test_settled_cycles_reject_garbled_times(times):
    with pytest.raises(FitError):
        settled_cycles(times, 2e-9)


def test_resolution_takes_slower_side():
    offsets = np.arange(-30e-12, 31e-12, 4e-12)
    distance = np.abs(offsets - 1e-12)
    early_slow = np.where(offsets < 1e-12, 300e-12 - 5 * distance, 250e-12 - 3 * distance)
    late_slow = np.where(offsets < 1e-12, 250e-12 - 3 * distance, 300e-12 - 5 * distance)
    assert resolution_at(offsets, early_slow, 1e-12, 10e-12) == pytest.approx(250e-12, rel=1e-9)
    assert resolution_at(offsets, late_slow, 1e-12, 10e-12) == pytest.approx(250e-12, rel=1e-9)
    assert resolution_at(offsets, late_slow, 1e-12, 20e-12) == pytest.approx(200e-12, rel=1e-9)


@pytest.mark.parametrize("small", [40e-12, 0.0])
def test_resolution_rejects_unreached_input(small):
    offsets = np.arange(-30e-12, 31e-12, 4e-12)
    with pytest.raises(FitError):
        resolution_at(offsets, np.full(len(offsets), 200e-12), 1e-12, small)


def sampler_run(skews, flip, resolution=300e-12):
    """A sampler that reads early below flip and resolves more slowly nearer it, and a PFD of 150 ps."""
    skews = np.asarray(skews)
    early = (skews < flip).astype(int)
    decision = resolution + 60e-24 / np.maximum(np.abs(skews - flip), 1e-12)
    up = 150e-12 + np.maximum(skews, 0)
    down = 150e-12 + np.maximum(-skews, 0)
    return skews, early, decision, up, down


def test_decision_figures_of_known_sampler():
    skews = np.arange(-20e-12, 41e-12, 4e-12)
    figures = decision_figures(*sampler_run(skews, 13e-12))
    assert figures["bb_offset"] == pytest.approx(-14e-12, abs=1e-18)
    assert figures["pfd_reset_delay"] == pytest.approx(150e-12, rel=1e-9)
    assert figures["unresolved"] == 0


@pytest.mark.parametrize("flip, side", [(60e-12, 1), (-30e-12, -1), (35e-12, 1), (-14e-12, -1)])
def test_decision_figures_short_side(flip, side):
    skews = np.arange(-20e-12, 41e-12, 4e-12)
    with pytest.raises(Unbracketed) as short:
        decision_figures(*sampler_run(skews, flip))
    assert short.value.side == side


@pytest.mark.parametrize("skews, side", [(np.arange(20e-12, 81e-12, 4e-12), -1),
                                         (np.arange(-80e-12, -19e-12, 4e-12), 1)])
def test_decision_figures_need_the_pfd_window(skews, side):
    with pytest.raises(Unbracketed) as short:
        decision_figures(*sampler_run(skews, float(np.mean(skews)) + 1e-12))
    assert short.value.side == side


def test_sampler_sweep_widens_to_a_far_decision_point():
    pins = 20e-12

    def measure(offsets):
        return decision_figures(*sampler_run(np.asarray(offsets) - pins, 120e-12))

    figures, sweep = bracketed(measure, np.array([6.0, 14, 20, 24, 27, 30, 32, 34, 36, 38, 41, 44, 50, 58, 68]) * 1e-12,
                               (-1e-9, 1e-9), "a bound")
    assert -figures["bb_offset"] == pytest.approx(120e-12, abs=8e-12)
    assert sweep[-1] > 140e-12


def test_sampler_sweep_fails_past_its_bound():
    def measure(offsets):
        return decision_figures(*sampler_run(np.asarray(offsets) - 20e-12, 2e-9))

    with pytest.raises(FitError, match="every decision reads early.*reached 1e-09, the sampler is broken"):
        bracketed(measure, np.arange(6, 70, 4) * 1e-12, (-1e-9, 1e-9), "the sampler is broken")


def test_reset_delay_of_model_pfd():
    skews = np.arange(-20e-12, 21e-12, 4e-12)
    up = 150e-12 + np.maximum(skews, 0)
    down = 150e-12 + np.maximum(-skews, 0)
    assert reset_delay(skews, up, down, 12e-12) == pytest.approx(150e-12, rel=1e-9)


def test_reset_delay_uses_window():
    skews = np.array([-30e-12, -2e-12, 2e-12, 30e-12])
    up = np.array([100e-12, 150e-12, 152e-12, 400e-12])
    down = np.array([400e-12, 152e-12, 150e-12, 100e-12])
    assert reset_delay(skews, up, down, 5e-12) == pytest.approx(150e-12, rel=1e-9)


@pytest.mark.parametrize("skews, up, down", [([20e-12], [150e-12], [150e-12]), ([0.0], [-1e-12], [150e-12]),
                                             ([0.0, 1e-12], [150e-12], [150e-12]), ([0.0], [math.nan], [150e-12])])
def test_reset_delay_rejects_bad_input(skews, up, down):
    with pytest.raises(FitError):
        reset_delay(skews, up, down, 12e-12)


# DELAYS AND LOOP

def test_edge_delays_back_to_latest_cause():
    assert edge_delays([20.0, 0.0, 10.0], [3.0, 14.0, 27.0]) == pytest.approx([3.0, 4.0, 7.0])


@pytest.mark.parametrize("causes, effects", [([10.0, 20.0], [5.0]), ([10.0], []), ([10.0], ["a"])])
def test_edge_delays_rejects_orphan_edges(causes, effects):
    with pytest.raises(FitError):
        edge_delays(causes, effects)


def test_crossover():
    assert crossover_hz(1.0, 0.1, 40e-6, 10e3, 0.2) == pytest.approx(0.1 * 2 * 50e6 / (2 * math.pi), rel=1e-12)
    assert crossover_hz(0.5, 0.1, 40e-6, 10e3, 0.4) == pytest.approx(0.25 * 0.1 * 2 * 50e6 / (2 * math.pi))


@pytest.mark.parametrize("values", [(1.0, 0.1, 40e-6, 10e3, 0.0), (1.0, 0.1, 40e-6, math.nan, 0.2)])
def test_crossover_rejects_bad_input(values):
    with pytest.raises(FitError):
        crossover_hz(*values)


# PUMP

PUMP_TEXT = "pump_n10_off = 2.0e-06\npump_n10_up = 5.0e-05\npump_n10_down = -4.6e-05\n"


def test_pump_currents_of_one_mode():
    found = pump_currents(PUMP_TEXT, 10)
    assert found["i_up"] == pytest.approx(48e-6, rel=1e-12)
    assert found["i_dn"] == pytest.approx(48e-6, rel=1e-12)


def test_pump_currents_take_their_own_mode():
    text = PUMP_TEXT + "pump_n8_off = 0\npump_n8_up = 4.4e-05\npump_n8_down = -4.5e-05\n"
    assert pump_currents(text, 8) == {"i_up": pytest.approx(44e-6), "i_dn": pytest.approx(45e-6)}


@pytest.mark.parametrize("text", [PUMP_TEXT.replace("up = 5.0e-05", "up = -5.0e-05"),
                                  PUMP_TEXT.replace("down = -4.6e-05", "down = 5.0e-05"),
                                  PUMP_TEXT.replace("pump_n10_up", "pump_n8_up"),
                                  PUMP_TEXT.replace("2.0e-06", "garbled")])
def test_pump_currents_reject_wrong_sign_or_missing(text):
    with pytest.raises(FitError):
        pump_currents(text, 10)


@pytest.mark.parametrize("ratio, levels", [(8, ("0", "0")), (10, ("1", "0")), (12, ("0", "1"))])
def test_divider_deck_sets_mode_bits(ratio, levels):
    lines = divider_lines(ratio, ratio * 50e6)
    assert f"Vm0 m0 0 {{{levels[0]}*vdd}}" in lines
    assert f"Vm1 m1 0 {{{levels[1]}*vdd}}" in lines


# OUTPUT PARSING

def test_printed_reads_one_value():
    assert printed("tail_b0 = 9.16e-05\nother = 1\n", "tail_b0") == pytest.approx(9.16e-5)


@pytest.mark.parametrize("text", ["", "tail_b0 = 1\ntail_b0 = 2\n", "tail_b0 = nan\n", "tail_b0 = garbled\n",
                                  "tail_b01 = 1\n"])
def test_printed_rejects_missing_or_garbled(text):
    with pytest.raises(FitError):
        printed(text, "tail_b0")


def test_measured_rejects_failed_meas():
    assert measured("t_ref_0 = 2.1e-09\n", "t_ref_0") == pytest.approx(2.1e-9)
    with pytest.raises(FitError):
        measured("t_ref_0 = -1.0000e+00\n", "t_ref_0")


# PARAMETER SETS

def test_nominal_names_every_model_input():
    params = nominal()
    assert len(params) == 34
    assert all(params[name] == value for name, value in NOT_FITTED.items())
    assert params["fb_delay"] == params["bias_start"] == params["ring_noise"] == 0


@pytest.mark.parametrize("ratios", [(), (9,), (8, 8), (12, 16)])
def test_fit_blocks_rejects_unknown_ratios(ratios):
    with pytest.raises(FitError):
        fit_blocks("/nonexistent", ratios)


@pytest.mark.parametrize("ratios", [(), (9,), (8, 8), (12, 16)])
def test_fit_crossovers_rejects_unknown_ratios(ratios):
    with pytest.raises(FitError):
        fit_crossovers("/nonexistent", ratios)


def gain_inputs(swing=0.01, slope_step=0.004):
    """A lock point whose ring goes as the tail to the 0.8, with the tail 100 uA at mid-code."""
    own = {500: 99e-6, 512: 100e-6, 560: 104e-6}
    start = {"bracket": ((500, 400e6 * (99 / 100) ** 0.8), (560, 400e6 * (104 / 100) ** 0.8))}
    point = (6, 512, (500, 560))
    prop = {(0.02, 1): 100e-6 + slope_step * 1e-4, (0.02, -1): 100e-6 - slope_step * 1e-4}
    tails = {"r_filter": 8e3, 8: {"tails": own, "prop": prop, "i_up": 25e-6, "i_dn": 27e-6}}
    full = {1: (0.3, 100e-6 * (1 + swing)), -1: (0.3, 100e-6 * (1 - swing))}
    return start, point, tails, full


def test_proportional_gain_is_the_crossover_of_its_parts():
    start, point, tails, full = gain_inputs()
    gain = proportional_gain(start, point, tails, full, 8)
    assert gain["k_f"] == pytest.approx(0.8, rel=1e-9)
    assert gain["alpha"] == pytest.approx(0.01)
    assert gain["vprop_fs"] == pytest.approx(0.01 / (0.004 * 1e-4 / 0.02 / 100e-6))
    assert gain["icp"] == pytest.approx(26e-6)
    assert gain["crossover_hz"] == pytest.approx(crossover_hz(gain["k_f"], 0.01, 26e-6, 8e3, gain["vprop_fs"]))


def test_proportional_gain_rejects_a_tail_that_falls_with_vprop():
    start, point, tails, full = gain_inputs(swing=-0.01)
    with pytest.raises(FitError):
        proportional_gain(start, point, tails, full, 8)

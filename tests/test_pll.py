import numpy as np
import pytest

from tools.pll import (average_power, duty_cycle, frequency, hunting, lock_error, phase_errors,
                       quadrature_error, static_phase)
from tools.waveform import WaveformError, column, crossings, read_wrdata

PERIOD = 20e-9
REF = np.arange(10) * PERIOD + 5e-9

# PHASE ERRORS


def test_late_feedback_is_positive():
    assert phase_errors(REF, REF + 37e-12, PERIOD) == pytest.approx(np.full(10, 37e-12))


def test_early_feedback_is_negative():
    assert phase_errors(REF, REF - 37e-12, PERIOD) == pytest.approx(np.full(10, -37e-12))


def test_nearest_feedback_edge_wins():
    fb = np.sort(np.concatenate((REF - 3e-9, REF + 5e-9)))
    assert phase_errors(REF, fb, PERIOD) == pytest.approx(np.full(10, -3e-9))
    fb = np.sort(np.concatenate((REF - 6e-9, REF + 4e-9)))
    assert phase_errors(REF, fb, PERIOD) == pytest.approx(np.full(10, 4e-9))


def test_missing_partner_raises():
    with pytest.raises(WaveformError):
        phase_errors(REF, REF[1:] + 1e-9, PERIOD)
    with pytest.raises(WaveformError):
        phase_errors(REF, REF + 11e-9, PERIOD)
    with pytest.raises(WaveformError):
        phase_errors(REF, [], PERIOD)


def test_fewer_than_two_pairs_raises():
    with pytest.raises(WaveformError):
        phase_errors(REF[:1], REF[:1], PERIOD)


def test_unsorted_edges_raise():
    with pytest.raises(WaveformError):
        phase_errors(REF[::-1], REF, PERIOD)

# LOCK ERROR AND STATIC PHASE


@pytest.mark.parametrize("errors", [[10, -60, 20], [-60, 10, 20], [20, 10, -60], [60, -10, 20]])
def test_lock_error_takes_largest_magnitude(errors):
    assert lock_error(errors, last=3) == 60


def test_lock_error_uses_last_cycles_only():
    assert lock_error([-60, 10, 20], last=2) == 20
    assert lock_error([10, 20, -60], last=2) == 60


def test_static_phase_is_signed_mean():
    assert static_phase([10, -60, 20], last=3) == pytest.approx(-10)
    assert static_phase([20, -60, 10], last=3) == pytest.approx(-10)
    assert static_phase([10, -60, 20], last=2) == pytest.approx(-20)
    assert static_phase([-60, 10, 20], last=2) == pytest.approx(15)


def test_short_error_list_raises():
    with pytest.raises(WaveformError):
        lock_error([10, 20], last=3)
    with pytest.raises(WaveformError):
        static_phase([10, 20], last=3)
    with pytest.raises(WaveformError):
        static_phase([10, np.nan, 20], last=3)


def loop_errors(path):
    data = read_wrdata(path)
    ref = crossings(data["time"], data["ref"], 0.9, "rise")
    fb = crossings(data["time"], data["fb"], 0.9, "rise")
    return phase_errors(ref[1:], fb, PERIOD)


def test_static_phase_from_file(cases):
    errors = loop_errors(cases / "loop_good.txt")
    assert static_phase(errors) == pytest.approx(37e-12, abs=1e-15)
    assert lock_error(errors) == pytest.approx(80e-12, abs=1e-15)


def test_static_phase_short_file_raises(cases):
    errors = loop_errors(cases / "loop_short.txt")
    with pytest.raises(WaveformError):
        static_phase(errors)


def test_static_phase_truncated_file_raises(cases):
    with pytest.raises(WaveformError):
        static_phase(loop_errors(cases / "loop_truncated.txt"))

# POWER


def test_constant_current_power():
    t = np.linspace(0, 1e-6, 11)
    assert average_power(t, np.full(11, 2e-3), 1.8, 0, 1e-6) == pytest.approx(3.6e-3)


def test_power_window_between_samples():
    t = np.array([0.0, 1.0, 2.0, 3.0])
    current = np.array([0.0, 1.0, 1.0, 0.0])
    assert average_power(t, current, 2.0, 0.5, 2.5) == pytest.approx(2.0 * 0.875)
    assert average_power(t, current, 2.0, 1.0, 2.0) == pytest.approx(2.0)


@pytest.mark.parametrize("t0, t1", [(-0.5, 2.0), (1.0, 3.5), (2.0, 1.0), (1.0, 1.0)])
def test_bad_power_window_raises(t0, t1):
    with pytest.raises(WaveformError):
        average_power([0.0, 1.0, 2.0, 3.0], [1.0, 1.0, 1.0, 1.0], 1.8, t0, t1)

# FREQUENCY


def test_frequency():
    assert frequency(np.arange(7) * 2e-9 + 0.3e-9) == pytest.approx(500e6)


def test_frequency_needs_two_edges():
    with pytest.raises(WaveformError):
        frequency([1e-9])

# DUTY CYCLE


def trace(path, name):
    data = read_wrdata(path)
    return data["time"], data[name]


def test_duty_from_file(cases):
    data = read_wrdata(cases / "duty_good.txt")
    clock = column(data, "clk_out")
    assert duty_cycle(data["time"], clock, 0.9) == pytest.approx(0.48)
    assert duty_cycle(data["time"], 1.8 - clock, 0.9) == pytest.approx(0.52)


def test_duty_ignores_partial_periods():
    t = np.array([0.0, 1.0, 1.0001, 3.0, 3.0001, 5.0, 5.0001, 9.0, 9.0001, 11.0, 11.0001, 12.0])
    v = np.array([1.0, 1.0, 0.0, 0.0, 1.0, 1.0, 0.0, 0.0, 1.0, 1.0, 0.0, 0.0])
    assert duty_cycle(t, v, 0.5) == pytest.approx(2 / 6, rel=1e-3)


def test_duty_short_file_raises(cases):
    data = read_wrdata(cases / "duty_short.txt")
    with pytest.raises(WaveformError):
        duty_cycle(data["time"], column(data, "clk_out"), 0.9)


def test_duty_truncated_file_raises(cases):
    with pytest.raises(WaveformError):
        duty_cycle(*trace(cases / "duty_truncated.txt", "v(clk_out)"), 0.9)

# QUADRATURE


def iq_rises(path):
    data = read_wrdata(path)
    return (crossings(data["time"], data["i"], 0.9, "rise"),
            crossings(data["time"], data["q"], 0.9, "rise"))


def test_quadrature_from_file(cases):
    i_rise, q_rise = iq_rises(cases / "iq_good.txt")
    errors = quadrature_error(i_rise, q_rise, 2e-9)
    assert len(errors) == len(i_rise) - 1
    assert errors == pytest.approx(np.full(len(errors), 3.0), abs=1e-3)


def test_quadrature_swapped_differs(cases):
    i_rise, q_rise = iq_rises(cases / "iq_good.txt")
    errors = quadrature_error(q_rise, i_rise, 2e-9)
    assert errors == pytest.approx(np.full(len(errors), 177.0), abs=1e-3)


def test_quadrature_sign():
    i_rise = np.arange(5) * 2e-9
    assert quadrature_error(i_rise, i_rise + 87 / 360 * 2e-9, 2e-9) == pytest.approx(np.full(5, -3.0))


def test_quadrature_missing_q_edge_raises():
    i_rise = np.arange(5) * 2e-9
    q_rise = np.delete(i_rise + 0.5e-9, 2)
    with pytest.raises(WaveformError):
        quadrature_error(i_rise, q_rise, 2e-9)


def test_quadrature_short_file_raises(cases):
    with pytest.raises(WaveformError):
        quadrature_error(*iq_rises(cases / "iq_short.txt"), 2e-9)


def test_quadrature_truncated_file_raises(cases):
    with pytest.raises(WaveformError):
        quadrature_error(*iq_rises(cases / "iq_truncated.txt"), 2e-9)


# HUNTING


def test_hunting_about_the_mean():
    errors = np.array([10.0, 14.0, 6.0, 10.0]) * 1e-12
    peak, rms = hunting(errors, 4)
    assert peak == pytest.approx(4e-12)
    assert rms == pytest.approx(np.sqrt(32 / 4) * 1e-12)


@pytest.mark.parametrize("order", [1, -1])
def test_hunting_peak_takes_the_larger_side(order):
    errors = np.array([0.0, 3.0, -9.0, 6.0])[::order] * 1e-12
    peak, _ = hunting(errors, 4)
    assert peak == pytest.approx(9e-12)


def test_hunting_uses_the_last_cycles():
    errors = np.array([500.0, -500.0, 1.0, -1.0]) * 1e-12
    assert hunting(errors, 2) == pytest.approx((1e-12, 1e-12))


def test_hunting_short_record_raises():
    with pytest.raises(WaveformError):
        hunting(np.zeros(3), 4)

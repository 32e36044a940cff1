import numpy as np
import pytest

from tools.noise_budget import (frequency_to_time, integrate, isf_phase_density, open_loop,
                                sigma_delta_time_density, transfers)
from tools.waveform import WaveformError

F = np.logspace(3, 9, 61)


def test_integral_of_inverse_square_matches_closed_form():
    a = 3e-20
    assert integrate(F, a / F ** 2) == pytest.approx(a * (1 / 10e3 - 1 / 25e6), rel=1e-9)


def test_integral_of_flicker_matches_closed_form():
    a = 2e-14
    assert integrate(F, a / F) == pytest.approx(a * np.log(25e6 / 10e3), rel=1e-9)


def test_integral_of_flat_density_and_a_sub_band():
    assert integrate(F, np.full_like(F, 4e-26), 1e5, 1e6) == pytest.approx(4e-26 * 9e5, rel=1e-9)


def test_integral_is_not_a_factor_off_on_a_coarse_grid():
    coarse = np.array([1e3, 1e5, 1e7, 1e9])
    assert integrate(coarse, 1 / coarse ** 2) == pytest.approx(1 / 10e3 - 1 / 25e6, rel=1e-9)


@pytest.mark.parametrize("band", [(100.0, 1e6), (1e4, 1e10)])
def test_band_outside_the_spectrum_raises(band):
    with pytest.raises(WaveformError):
        integrate(F, 1 / F, *band)


def test_bad_spectra_raise():
    with pytest.raises(WaveformError):
        integrate(F, -1 / F)
    with pytest.raises(WaveformError):
        integrate(F[::-1], 1 / F)
    with pytest.raises(WaveformError):
        integrate(F, np.full(len(F) - 1, 1.0))
    bad = 1 / F
    bad[3] = np.nan
    with pytest.raises(WaveformError):
        integrate(F, bad)


def test_frequency_noise_becomes_inverse_square_time_noise():
    s_y = np.full_like(F, 1e-16)
    assert frequency_to_time(F, s_y) == pytest.approx(1e-16 / (2 * np.pi * F) ** 2)


def test_transfers_split_at_crossover():
    f = np.array([1e3, 1e9])
    reference, oscillator = transfers(open_loop(f, beta=0.2, f_ref=50e6, integral=0.0))
    assert reference[0] == pytest.approx(1, abs=1e-3) and oscillator[0] < 1e-6
    assert reference[1] < 1e-4 and oscillator[1] == pytest.approx(1, abs=1e-2)
    assert np.all(reference + oscillator >= 0)


def test_proportional_crossover_frequency():
    # beta f_ref / (2 pi f) is one at f = beta f_ref / 2 pi
    fc = 0.2 * 50e6 / (2 * np.pi)
    gain = open_loop(np.array([fc]), beta=0.2, f_ref=50e6, integral=0.0, delay_cycles=0)
    assert abs(gain[0] * np.exp(1j * np.pi * fc / 50e6)) == pytest.approx(1, rel=1e-9)


def test_isf_white_noise_with_flat_sensitivity():
    h = np.full(8, 2e13)
    density = isf_phase_density(F, h, np.full(8, 1e-24), np.zeros((8, len(F))))
    assert density == pytest.approx((2e13) ** 2 * 1e-24 / (2 * np.pi * F) ** 2)


@pytest.mark.parametrize("order", [1, -1])
def test_isf_flicker_cancels_with_symmetric_sensitivity(order):
    h = np.array([1, -1, 1, -1, 1, -1, 1, -1])[::order] * 1e13
    low = np.tile(1e-20 / F, (8, 1))
    density = isf_phase_density(F, h, np.zeros(8), low)
    assert np.max(density) == pytest.approx(0, abs=1e-30)


@pytest.mark.parametrize("order", [1, -1])
def test_isf_flicker_uses_the_mean_sensitivity(order):
    h = np.array([3, 1, 3, 1, 3, 1, 3, 1])[::order] * 1e13
    low = np.tile(1e-20 / F, (8, 1))
    density = isf_phase_density(F, h, np.zeros(8), low)
    assert density == pytest.approx((2e13) ** 2 * 1e-20 / F / (2 * np.pi * F) ** 2)


def test_isf_mismatched_shapes_raise():
    with pytest.raises(WaveformError):
        isf_phase_density(F, np.ones(8), np.ones(7), np.zeros((8, len(F))))


def test_sigma_delta_variance():
    gamma, f_ref = 1.8e-4, 50e6
    density = sigma_delta_time_density(np.array([1e3, 1e6, 24e6]), gamma, f_ref)
    assert density[1] * f_ref / 2 == pytest.approx((gamma / f_ref) ** 2 / 12)
    assert np.all(density == density[0])

import numpy as np
import pytest

from tools.noise_budget import (by_instance, frequency_to_time, instance, integrate, isf_phase_density,
                                open_loop, read_device_noise, sigma_delta_time_density, transfers)
from tools.waveform import WaveformError

F = np.logspace(3, 9, 61)


def test_integral_of_inverse_square_matches_closed_form():
    a = 3e-20
    assert integrate(F, a / F ** 2) == pytest.approx(a * (1 / 10e3 - 1 / 25e6), rel=1e-9, abs=0)


def test_integral_of_flicker_matches_closed_form():
    a = 2e-14
    assert integrate(F, a / F) == pytest.approx(a * np.log(25e6 / 10e3), rel=1e-9, abs=0)


def test_integral_of_flat_density_and_a_sub_band():
    assert integrate(F, np.full_like(F, 4e-26), 1e5, 1e6) == pytest.approx(4e-26 * 9e5, rel=1e-9, abs=0)


def test_integral_is_not_a_factor_off_on_a_coarse_grid():
    coarse = np.array([1e3, 1e5, 1e7, 1e9])
    assert integrate(coarse, 1 / coarse ** 2) == pytest.approx(1 / 10e3 - 1 / 25e6, rel=1e-9, abs=0)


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
    assert frequency_to_time(F, s_y) == pytest.approx(1e-16 / (2 * np.pi * F) ** 2, rel=1e-6, abs=0)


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
    assert density == pytest.approx((2e13) ** 2 * 1e-24 / (2 * np.pi * F) ** 2, rel=1e-6, abs=0)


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
    assert density == pytest.approx((2e13) ** 2 * 1e-20 / F / (2 * np.pi * F) ** 2, rel=1e-6, abs=0)


def test_isf_mismatched_shapes_raise():
    with pytest.raises(WaveformError):
        isf_phase_density(F, np.ones(8), np.ones(7), np.zeros((8, len(F))))


def test_sigma_delta_variance():
    gamma, f_ref = 1.8e-4, 50e6
    density = sigma_delta_time_density(np.array([1e3, 1e6, 24e6]), gamma, f_ref)
    assert density[1] * f_ref / 2 == pytest.approx((gamma / f_ref) ** 2 / 12, rel=1e-6, abs=0)
    assert np.all(density == density[0])


# DEVICE NOISE FROM A NOISE SUMMARY

MOS = "onoise.m.xcore.xreplica.xrep_load.msky130_fd_pr__pfet_01v8"
BODY = "onoise_r.xcore.xreplica.xdiv1.x0.rbody"
HEAD = "onoise_r.xcore.xreplica.xdiv1.x0.rhead"


def write_summary(path, columns, rows=4, total_scale=1.0):
    freq = np.logspace(3, 6, rows)
    values = {name: np.asarray(column(freq), dtype=float) for name, column in columns.items()}
    totals = [name for name in values if not any(name.endswith(s) for s in (".1overf", ".id", "_thermal"))]
    output = np.sqrt(sum((values[name] ** 2 for name in totals), np.zeros(rows))) * total_scale
    names = ["frequency", "frequency", "inoise_spectrum", *values, "onoise_spectrum"]
    table = [freq, freq, output * 10, *values.values(), output]
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        for i in range(rows):
            handle.write(" ".join(f"{column[i]:.9e}" for column in table) + "\n")
    return freq


def good_columns():
    return {
        MOS: lambda f: 3e-8 * np.sqrt(1e4 / f + 1),
        MOS + ".1overf": lambda f: 3e-8 * np.sqrt(1e4 / f),
        MOS + ".id": lambda f: np.full_like(f, 3e-8),
        BODY: lambda f: np.full_like(f, 4e-9),
        BODY + "_thermal": lambda f: np.full_like(f, 4e-9),
        HEAD: lambda f: np.full_like(f, 3e-9),
    }


def test_device_noise_keeps_totals_and_drops_generators(tmp_path):
    path = tmp_path / "summary.txt"
    freq = write_summary(path, good_columns())
    f, total, devices = read_device_noise(path)
    assert f == pytest.approx(freq, rel=1e-6, abs=0)
    assert sorted(devices) == sorted([MOS, BODY, HEAD])
    assert devices[MOS][0] == pytest.approx(3e-8 * np.sqrt(1e4 / 1e3 + 1), rel=1e-6, abs=0)
    assert total ** 2 == pytest.approx(sum(d ** 2 for d in devices.values()), rel=1e-6, abs=0)


def test_instances_drop_the_kit_levels():
    assert instance(MOS) == "core.replica.rep_load"
    assert instance(BODY) == "core.replica.div1"
    assert instance("onoise_r1") == "r1"


@pytest.mark.parametrize("order", [1, -1])
def test_instance_sums_in_power(order):
    pairs = [(BODY, np.array([3e-9, 6e-9])), (HEAD, np.array([4e-9, 8e-9]))][::order]
    grouped = by_instance(dict(pairs))
    assert list(grouped) == ["core.replica.div1"]
    assert grouped["core.replica.div1"] == pytest.approx([5e-9, 10e-9], rel=1e-6, abs=0)


def test_devices_that_miss_the_output_raise(tmp_path):
    path = tmp_path / "summary.txt"
    write_summary(path, good_columns(), total_scale=2.0)
    with pytest.raises(WaveformError):
        read_device_noise(path)


def test_summary_without_devices_raises(tmp_path):
    path = tmp_path / "summary.txt"
    write_summary(path, {})
    with pytest.raises(WaveformError):
        read_device_noise(path)


@pytest.mark.parametrize("text", ["", "frequency onoise_spectrum\n1e3 1e-9\n",
                                  "frequency onoise_spectrum x\n1 2 3\n2 3 4\n3 4 5\n",
                                  "frequency onoise_spectrum onoise_r1\n1 2\n2 3 4\n3 4 5\n4 5 6\n",
                                  "frequency onoise_spectrum onoise_r1\n1 2 x\n2 3 4\n3 4 5\n4 5 6\n"])
def test_garbled_summaries_raise(tmp_path, text):
    path = tmp_path / "summary.txt"
    path.write_text(text)
    with pytest.raises(WaveformError):
        read_device_noise(path)


def test_missing_summary_raises(tmp_path):
    with pytest.raises(WaveformError):
        read_device_noise(tmp_path / "absent.txt")


def test_two_different_frequency_columns_raise(tmp_path):
    path = tmp_path / "summary.txt"
    path.write_text("frequency frequency onoise_spectrum onoise_r1\n"
                    "1 1 1 1\n2 2 1 1\n3 4 1 1\n")
    with pytest.raises(WaveformError):
        read_device_noise(path)

import math

import numpy as np
import pytest

from tools.model_figures import (bandwidth, deviation_pct, linear_transfer, loop_gains, peaking, read_record,
                                 response, spread_pct, worst_bandwidth, worst_peaking)
from tools.waveform import WaveformError

PERIOD = 20e-9
AMPLITUDE = 2e-12
LOOP = {"k_f": 0.86, "alpha": 0.1, "vprop_fs": 0.2, "i_up": 40e-6, "i_dn": 40e-6, "r_filter": 10e3,
        "c_ripple": 1.5e-12, "int_full_scale": 0.12, "band_share": 1.0, "vbn_pole_hz": 15e6,
        "replica_pole_hz": 13.6e6}


def write_record(path, responses, cycles=2000, start=1e-6, drop_last=0):
    """A transfer record whose fb phase follows the reference's by a known complex response."""
    lines = []
    rng = np.random.default_rng(5)
    for fm, h in responses.items():
        t = start + PERIOD * np.arange(cycles)
        w = 2 * np.pi * fm * t
        x = AMPLITUDE * np.sin(w)
        y = abs(h) * AMPLITUDE * np.sin(w + np.angle(h)) - 3e-12 + 0.05e-12 * rng.standard_normal(cycles)
        for ti, xi, yi in zip(t, x, y):
            lines.append(f"{fm:.1f} {(ti + xi) * 1e12:.4f} {(ti + yi) * 1e12:.4f} {ti * 1e12:.4f}")
        start = t[-1] + PERIOD * 200
    path.write_text("\n".join(lines[:len(lines) - drop_last]) + "\n")
    return path


# LOCK-IN

def test_known_response(tmp_path):
    known = {0.5e6: 1.2 * np.exp(-0.3j), 2e6: 0.7 * np.exp(-1.4j), 6e6: 0.2 * np.exp(2.5j)}
    f, h = response(read_record(write_record(tmp_path / "record.txt", known)))
    assert list(f) == sorted(known)
    for fm, value in zip(f, h):
        assert abs(value) == pytest.approx(abs(known[fm]), rel=0.01)
        assert np.angle(value) == pytest.approx(np.angle(known[fm]), abs=0.01)


def test_sign_of_phase(tmp_path):
    f, h = response(read_record(write_record(tmp_path / "record.txt", {1e6: np.exp(0.5j)})))
    assert np.angle(h[0]) == pytest.approx(0.5, abs=0.01)


def test_missing_record(tmp_path):
    with pytest.raises(WaveformError):
        read_record(tmp_path / "none.txt")


def test_empty_record(tmp_path):
    (tmp_path / "empty.txt").write_text("\n")
    with pytest.raises(WaveformError):
        read_record(tmp_path / "empty.txt")


def test_garbled_line(tmp_path):
    path = write_record(tmp_path / "record.txt", {1e6: 0.9})
    lines = path.read_text().splitlines()
    lines[10] = lines[10].replace(" ", " x", 1)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(WaveformError):
        read_record(path)


def test_short_line(tmp_path):
    path = write_record(tmp_path / "record.txt", {1e6: 0.9})
    path.write_text(path.read_text() + "1000000.0 123.0\n")
    with pytest.raises(WaveformError):
        read_record(path)


def test_cut_record(tmp_path):
    path = write_record(tmp_path / "record.txt", {1e6: 0.9, 2e6: 0.5}, drop_last=7)
    with pytest.raises(WaveformError):
        read_record(path)


def test_missing_cycle(tmp_path):
    path = write_record(tmp_path / "record.txt", {1e6: 0.9})
    lines = path.read_text().splitlines()
    del lines[500]
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(WaveformError):
        read_record(path)


def test_unmodulated_reference(tmp_path):
    path = write_record(tmp_path / "record.txt", {1e6: 0.9})
    rows = [line.split() for line in path.read_text().splitlines()]
    path.write_text("\n".join(f"{a} {d} {c} {d}" for a, b, c, d in rows) + "\n")
    with pytest.raises(WaveformError):
        response(read_record(path))


# BANDWIDTH AND PEAKING

F = np.logspace(4, 8, 801)


def test_first_order():
    fc = 2.2e6
    h = 1 / (1 + 1j * F / fc)
    assert bandwidth(F, h) == pytest.approx(fc, rel=1e-3)
    assert peaking(F, h) == 0.0


def test_second_order():
    fn, zeta = 1.5e6, 0.3
    s = 1j * F / fn
    h = 1 / (s ** 2 + 2 * zeta * s + 1)
    expected_bandwidth = fn * math.sqrt(1 - 2 * zeta ** 2 + math.sqrt(4 * zeta ** 4 - 4 * zeta ** 2 + 2))
    expected_peaking = 20 * math.log10(1 / (2 * zeta * math.sqrt(1 - zeta ** 2)))
    assert bandwidth(F, h) == pytest.approx(expected_bandwidth, rel=1e-3)
    assert peaking(F, h) == pytest.approx(expected_peaking, abs=0.01)


def test_never_falls():
    with pytest.raises(WaveformError):
        bandwidth(F, np.ones_like(F))


def test_already_down():
    with pytest.raises(WaveformError):
        bandwidth(F, np.full_like(F, 0.5))


def test_unsorted_frequencies():
    h = 1 / (1 + 1j * F / 2e6)
    with pytest.raises(WaveformError):
        bandwidth(F[::-1], h[::-1])


# WORST CASE

@pytest.mark.parametrize("values, worst", [
    ({"a": 1.5e6, "b": 3.2e6}, "b"),
    ({"a": 3.2e6, "b": 1.5e6}, "a"),
    ({"a": 1.2e6, "b": 3.0e6}, "a"),
    ({"a": 3.0e6, "b": 1.2e6}, "b"),
])
def test_worst_bandwidth(values, worst):
    assert worst_bandwidth(values, 1e6, 4e6) == (worst, values[worst])


@pytest.mark.parametrize("values, worst", [({"a": 1.0, "b": 2.5}, "b"), ({"a": 2.5, "b": 1.0}, "a")])
def test_worst_peaking(values, worst):
    assert worst_peaking(values) == (worst, values[worst])


def test_worst_of_nothing():
    with pytest.raises(WaveformError):
        worst_peaking({})
    with pytest.raises(WaveformError):
        worst_bandwidth({"a": float("nan")}, 1e6, 4e6)


# SPREAD

@pytest.mark.parametrize("values", [(1.5, 1.8, 1.6), (1.8, 1.6, 1.5), (1.6, 1.5, 1.8)])
def test_spread_in_any_order(values):
    assert spread_pct(values) == pytest.approx(20.0, rel=1e-12)


def test_spread_of_equal_values_is_zero():
    assert spread_pct([2.0, 2.0]) == 0.0


@pytest.mark.parametrize("values", [[], [1.5], [1.5, 0.0], [1.5, -1.8], [1.5, math.nan], ["x", 1.5]])
def test_spread_rejects_bad_values(values):
    with pytest.raises(WaveformError):
        spread_pct(values)


# DEVIATION FROM THE DESIGN VALUE

@pytest.mark.parametrize("values, expected", [((1.8, 1.7, 1.6), 100 / 17), ((1.7, 1.7, 1.7), 0.0),
                                              ((1.5, 1.75, 1.7), 200 / 17), ((2.04,), 20.0)])
def test_deviation_takes_the_farthest_side(values, expected):
    assert deviation_pct(values, 1.7) == pytest.approx(expected, rel=1e-12)


def test_deviation_reads_a_generator():
    assert deviation_pct((value for value in (1.0, 1.1)), 1.0) == pytest.approx(10.0, rel=1e-12)


@pytest.mark.parametrize("values, design", [([], 1.7), ([1.5, 0.0], 1.7), ([1.5, math.nan], 1.7),
                                            (["x"], 1.7), ([1.5], 0.0), ([1.5], -1.7), ([1.5], math.inf)])
def test_deviation_rejects_bad_values(values, design):
    with pytest.raises(WaveformError):
        deviation_pct(values, design)


# LINEAR LOOP

def test_loop_gains():
    beta, integral, poles = loop_gains(LOOP, 5e-12)
    assert beta == pytest.approx(0.86 * 0.1 / 0.2 * 40e-6 * 10e3)
    gamma = 0.86 * 0.12 / 512
    assert integral == pytest.approx(gamma / 64 * math.sqrt(2 / math.pi) / 5e-12)
    assert poles == pytest.approx((1 / (2 * math.pi * 10e3 * 1.5e-12), 15e6, 13.6e6))


def test_gains_follow_tail_share():
    params = dict(LOOP, band_share=0.5)
    beta, integral, _ = loop_gains(params, 5e-12)
    reference_beta, reference_integral, _ = loop_gains(LOOP, 5e-12)
    assert beta == pytest.approx(2 * reference_beta)
    assert integral == pytest.approx(2 * reference_integral)


def test_proportional_loop_bandwidth():
    # Poles far out and the bang-bang gain negligible leave a first-order loop near beta f_ref / 2 pi,
    # which the half-cycle delay of the proportional path widens by about a tenth.
    params = dict(LOOP, c_ripple=1e-18, vbn_pole_hz=1e12, replica_pole_hz=1e12)
    h = linear_transfer(F, params, 1.0)
    beta, _, _ = loop_gains(params, 1.0)
    assert bandwidth(F, h) == pytest.approx(beta * 50e6 / (2 * math.pi), rel=0.15)
    assert peaking(F, h) < 0.1


def test_bang_bang_gain_adds_peaking():
    assert peaking(F, linear_transfer(F, LOOP, 5e-12)) > peaking(F, linear_transfer(F, LOOP, 12e-12))


def test_missing_parameter():
    params = dict(LOOP)
    del params["alpha"]
    with pytest.raises(WaveformError):
        loop_gains(params, 5e-12)


def test_bad_jitter():
    with pytest.raises(WaveformError):
        loop_gains(LOOP, 0.0)

import sys

import numpy as np
import pytest

from tools.jitter import band_power, edge_jitter, frequency_noise, log_log, time_interval_error, welch
from tools.noise_budget import integrate
from tools.waveform import WaveformError

T = 20e-9
GRID = np.logspace(3, 9, 121)


def test_white_jitter_gives_back_its_density():
    density = 4e-26
    x = edge_jitter(density, 2 ** 16, 1 / T, seed=5)
    assert np.std(x) / np.sqrt(density / T / 2) == pytest.approx(1, abs=0.02)
    f, s = welch(x, 1 / T, 1024)
    assert np.mean(s) / density == pytest.approx(1, abs=0.03)
    assert f[-1] == pytest.approx(1 / T / 2)


def test_sinusoid_band_power_is_half_the_square_amplitude():
    rate = 150e6
    t = np.arange(2 ** 17) / rate
    amplitude = 3e-12
    inside = amplitude * np.sin(2 * np.pi * 1.234e6 * t + 0.3)
    outside = amplitude * np.sin(2 * np.pi * 40e6 * t)
    f, s = welch(inside + outside, rate, 2 ** 15)
    assert band_power(f, s) / (amplitude ** 2 / 2) == pytest.approx(1, abs=0.01)
    assert band_power(f, s, 30e6, 50e6) / (amplitude ** 2 / 2) == pytest.approx(1, abs=0.01)


def test_band_power_takes_part_of_an_edge_bin():
    f = np.arange(1, 101) * 1e3
    assert band_power(f, np.full(100, 2.0), 10e3, 20.25e3) == pytest.approx(2 * 10.25e3)


def test_held_frequency_noise_integrates_to_its_phase():
    # a factor of 2 fails the low band, a missing sinc^2 shaping the high one (1.3 to 2.4 times high)
    s_y = 1e-15
    count = 2 ** 16
    y = frequency_noise(GRID, np.full_like(GRID, s_y), count, T, seed=11)
    edges = np.arange(count) * T + T * np.cumsum(y)
    period, tie = time_interval_error(edges)
    assert period / T == pytest.approx(1, abs=1e-6)
    f, s = welch(tie, 1 / T, 2048)
    ratio = s / (s_y / (2 * np.pi * f) ** 2)
    assert np.mean(ratio[(f > 1e6) & (f < 5e6)]) == pytest.approx(1, abs=0.1)
    assert np.mean(ratio[(f > 15e6) & (f < 24.5e6)]) == pytest.approx(1, abs=0.1)


def test_flicker_is_interpolated_and_carried_below_the_grid():
    s_y = 1e-10 / GRID
    y = frequency_noise(GRID, s_y, 2 ** 17, T, seed=3)
    f, s = welch(y, 1 / T, 8192)
    band = (f > 50e3) & (f < 500e3)
    assert np.mean(s[band] / (1e-10 / f[band])) == pytest.approx(1, abs=0.1)
    assert log_log(GRID, s_y, [250.0])[0] * 250 / 1e-10 == pytest.approx(1, abs=1e-9)


def test_jitter_of_a_phase_density_through_the_estimator():
    # white phase noise at 150 MHz from its density, against the budget's integral
    rate = 150e6
    density = 1e-30
    x = edge_jitter(density, 2 ** 18, rate, seed=2)
    edges = np.arange(len(x)) / rate + x
    period, tie = time_interval_error(edges)
    f, s = welch(tie, 1 / period, 2 ** 15)
    assert band_power(f, s) / integrate(GRID, np.full_like(GRID, density)) == pytest.approx(1, abs=0.03)


def test_time_interval_error_removes_offset_and_rate():
    k = np.arange(3000)
    wander = 2e-12 * np.sin(2 * np.pi * k / 100)
    period, tie = time_interval_error(5e-6 + k * 6.6e-9 + wander)
    slope, offset = np.polyfit(k, wander, 1)
    assert period / (6.6e-9 + slope) == pytest.approx(1, abs=1e-9)
    assert np.max(np.abs(tie - (wander - offset - slope * k))) < 1e-16


@pytest.mark.parametrize("edges", [
    np.array([0.0, 2.0, 1.0] + list(range(3, 20)), dtype=float),
    np.array([0.0] * 20),
    np.where(np.arange(20) == 7, np.nan, np.arange(20.0)),
    np.arange(10.0),
])
def test_garbled_edges_raise(edges):
    with pytest.raises(WaveformError):
        time_interval_error(edges)


def test_garbled_spectra_and_sequences_raise():
    f = np.arange(1, 101) * 1e3
    with pytest.raises(WaveformError):
        band_power(f, np.ones(100), 10e3, 200e3)
    with pytest.raises(WaveformError):
        band_power(f, np.ones(100), 100.0, 50e3)
    with pytest.raises(WaveformError):
        band_power(np.logspace(3, 5, 100), np.ones(100), 2e3, 50e3)
    with pytest.raises(WaveformError):
        band_power(f, np.where(f == 5e3, np.nan, 1.0), 2e3, 50e3)
    with pytest.raises(WaveformError):
        welch(np.zeros(100), 1e6, 256)
    with pytest.raises(WaveformError):
        welch(np.where(np.arange(512) == 9, np.inf, 0.0), 1e6, 256)
    with pytest.raises(WaveformError):
        frequency_noise(GRID[GRID < 1e7], np.ones(np.sum(GRID < 1e7)), 2 ** 10, T, seed=1)
    with pytest.raises(WaveformError):
        frequency_noise(GRID, np.where(GRID > 1e6, np.nan, 1e-15), 2 ** 10, T, seed=1)
    with pytest.raises(WaveformError):
        frequency_noise(GRID, -np.ones_like(GRID), 2 ** 10, T, seed=1)
    with pytest.raises(WaveformError):
        edge_jitter(np.nan, 2 ** 10, 1 / T, seed=1)


# MODEL NOISE RUN

FAKE_MODEL = '''
import math
import os
import sys

args = dict(arg[1:].split("=", 1) for arg in sys.argv[1:])
if args["case"] != "noise" or args["ratio"] != "12" or float(args["bb_jitter"]) != 0 or "k_f" not in args:
    sys.exit(3)
with open(args["noise_file"]) as handle:
    cycles = sum(1 for line in handle if len(line.split()) == 2)
mode = os.environ.get("FAKE_MODEL", "")
amplitude = 3e-12 if args.get("freeze") == "1" else 4e-12
count = 3 * cycles // (2 if mode == "short" else 1)
with open(args["edges"], "w") as handle:
    for k in range(count):
        t = k * 20e-9 / 3
        handle.write(f"{(t + amplitude * math.sin(2 * math.pi * 1.3e6 * t)) * 1e12:.4f}\\n")
print(f"noise_cycles = {cycles}")
print("lock_drops = 0")
if mode != "no_failures":
    print("failures = 0")
if mode != "unfinished":
    print("done")
'''


@pytest.fixture
def fake_model(tmp_path):
    path = tmp_path / "model_bench"
    path.write_text(f"#!{sys.executable}\n" + FAKE_MODEL)
    path.chmod(0o755)
    return str(path)


def injected(binary, folder, params=None, gate=None):
    from benches.model_noise import injected_jitter
    flat = np.where(GRID < 25e6, 1e-30, 0.0) if gate is None else gate
    return injected_jitter(binary, params or {"k_f": 0.71, "bb_seed": 17, "bb_jitter": 8e-12}, str(folder),
                           GRID, np.full_like(GRID, 1e-15), flat, cycles=2 ** 16)


def test_model_jitter_from_recorded_edges(fake_model, tmp_path):
    figures = injected(fake_model, tmp_path / "run")
    assert figures["rj_ps"] / (4 / np.sqrt(2)) == pytest.approx(1, abs=0.01)
    assert figures["rj_frozen_ps"] / (3 / np.sqrt(2)) == pytest.approx(1, abs=0.01)
    assert figures["rj_hunting_ps"] / np.sqrt(3.5) == pytest.approx(1, abs=0.03)
    assert figures["rj_cycles"] == 2 ** 16 and figures["rj_failures"] == 0
    y, delay = np.loadtxt(tmp_path / "run" / "noise.txt", unpack=True)
    assert len(y) == 2 ** 16 and np.std(delay) / np.sqrt(1e-30 * 25e6) == pytest.approx(1, abs=0.02)


@pytest.mark.parametrize("mode", ["short", "unfinished", "no_failures"])
def test_model_jitter_short_or_unfinished_run_raises(fake_model, tmp_path, monkeypatch, mode):
    monkeypatch.setenv("FAKE_MODEL", mode)
    with pytest.raises(WaveformError):
        injected(fake_model, tmp_path / "run")


def test_model_jitter_bad_inputs_raise(fake_model, tmp_path):
    with pytest.raises(WaveformError):
        injected(fake_model, tmp_path / "run", params={"k_f": float("nan")})
    with pytest.raises(WaveformError):
        injected(fake_model, tmp_path / "run", gate=1e-30 * GRID / GRID[0])
    with pytest.raises(WaveformError):
        injected(str(tmp_path / "missing"), tmp_path / "run")

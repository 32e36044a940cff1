import numpy as np
import pytest

from tools.dac_step import dac_step_figures, mean_between
from tools.waveform import WaveformError

PERIOD = 20e-9
FIRST = 20e-9
LSB = 50e-9
BASE = 20e-6
TAIL = 200e-6
PAIRS = [(127, 128), (511, 512)]
HOLD = 3
DITHER = 8


def sequence(pairs=PAIRS):
    codes = [0] * HOLD + [1023] * HOLD
    for a, b in pairs:
        codes += [a] * HOLD + [b] * HOLD + [a, b] * (DITHER // 2)
    return codes + [codes[-1]]


def write_record(path, codes, glitches=(), dither_offset=0.0, rows=None):
    """Register clock rising at FIRST + n PERIOD, current stepping there to BASE + code LSB.

    glitches: (cycle, amplitude, width) rectangles starting 0.5 ns after that cycle's edge.
    dither_offset is added over the measured part of every dither run.
    """
    end = FIRST + len(codes) * PERIOD
    t = np.arange(0, end, 0.05e-9)
    phase = (t - FIRST) % PERIOD
    reg = np.where((t >= FIRST - PERIOD / 2) & (phase < PERIOD / 2), 1.8, 0.0)
    cycle = np.clip(np.floor((t - FIRST) / PERIOD).astype(int), 0, len(codes) - 1)
    cycle[t < FIRST] = 0
    current = BASE + np.array(codes)[cycle] * LSB
    for at, amplitude, width in glitches:
        start = FIRST + at * PERIOD + 0.5e-9
        current = current + np.where((t >= start) & (t < start + width), amplitude, 0.0)
    if dither_offset:
        n = 2 * HOLD
        for _ in PAIRS:
            first = n + 2 * HOLD + 2
            last = n + 2 * HOLD + DITHER
            inside = (t >= FIRST + first * PERIOD) & (t < FIRST + last * PERIOD)
            current = current + np.where(inside, dither_offset, 0.0)
            n += 2 * HOLD + DITHER
    band = np.full_like(t, TAIL) - current
    lines = ["time reg i_fast i_band"]
    lines += [f"{a:.6e} {b:.6e} {c:.6e} {d:.6e}" for a, b, c, d in zip(t, reg, current, band)]
    if rows is not None:
        lines = lines[:rows]
    path.write_text("\n".join(lines) + "\n")
    return path


def figures(path, codes):
    return dac_step_figures(path, codes, PAIRS, HOLD, DITHER, vdd=1.8, ref_period=PERIOD)


def test_clean_steps(tmp_path):
    codes = sequence()
    result = figures(write_record(tmp_path / "clean.txt", codes), codes)
    assert result["lsb_na"] == pytest.approx(50.0, rel=1e-3)
    assert result["full_scale_ua"] == pytest.approx(1023 * 0.05, rel=1e-3)
    assert result["kick_fc"] == pytest.approx(0.0, abs=0.01)
    assert result["dither_error_lsb"] == pytest.approx(0.0, abs=0.01)
    assert result["boundary_dnl_lsb"] == pytest.approx(0.0, abs=0.01)


@pytest.mark.parametrize("sign", [1, -1])
def test_boundary_glitch_charge_and_phase(tmp_path, sign):
    codes = sequence()
    boundary = 2 * HOLD + 2 * HOLD + DITHER + HOLD  # 511 to 512
    glitch = [(boundary, sign * 4e-6, 1e-9), (2 * HOLD + HOLD, 1e-6, 1e-9)]
    result = figures(write_record(tmp_path / "glitch.txt", codes, glitch), codes)
    assert result["kick_fc"] == pytest.approx(sign * 4.0, rel=0.02)
    assert result["kick_ps"] == pytest.approx(4e-15 / TAIL * 1e12, rel=0.02)


def test_dither_error_in_lsb(tmp_path):
    codes = sequence()
    result = figures(write_record(tmp_path / "dither.txt", codes, dither_offset=-0.4 * LSB), codes)
    assert result["dither_error_lsb"] == pytest.approx(-0.4, abs=0.01)
    assert result["kick_fc"] == pytest.approx(0.0, abs=0.01)


def test_truncated_record_fails(tmp_path):
    codes = sequence()
    with pytest.raises(WaveformError):
        figures(write_record(tmp_path / "cut.txt", codes, rows=3000), codes)


def test_garbled_record_fails(tmp_path):
    codes = sequence()
    path = write_record(tmp_path / "garbled.txt", codes)
    lines = path.read_text().splitlines()
    lines[500] = lines[500].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(WaveformError):
        figures(path, codes)


def test_wrong_code_count_fails(tmp_path):
    codes = sequence()
    path = write_record(tmp_path / "clean.txt", codes)
    with pytest.raises(WaveformError):
        figures(path, codes[:-1])


def test_mean_between_interpolates_ends():
    t = np.array([0.0, 1.0, 2.0])
    y = np.array([0.0, 2.0, 2.0])
    assert mean_between(t, y, 0.5, 1.5) == pytest.approx(1.75)
    with pytest.raises(WaveformError):
        mean_between(t, y, 1.5, 2.5)

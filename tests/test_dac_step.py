import numpy as np
import pytest

from tools.dac_step import (dac_step_figures, full_scale_codes, mean_between, pair_codes,
                            pair_figures)
from tools.waveform import WaveformError

PERIOD = 20e-9
FIRST = 20e-9
LSB = 50e-9
BASE = 20e-6
TAIL = 200e-6
PAIRS = [(127, 128), (511, 512)]
SETTLE = 1
HOLD = 3
DITHER = 8
FULL_HOLD = 3


def write_record(path, codes, glitches=(), offset_from=None, offset=0.0, rows=None):
    """Register clock rising at FIRST + n PERIOD, current stepping there to BASE + code LSB.

    glitches: (cycle, amplitude, width) rectangles starting 0.5 ns after that cycle's edge.
    offset is added from the edge of cycle offset_from to the end.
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
    if offset_from is not None:
        current = current + np.where(t >= FIRST + offset_from * PERIOD, offset, 0.0)
    band = np.full_like(t, TAIL) - current
    lines = ["time reg i_fast i_band"]
    lines += [f"{a:.6e} {b:.6e} {c:.6e} {d:.6e}" for a, b, c, d in zip(t, reg, current, band)]
    if rows is not None:
        lines = lines[:rows]
    path.write_text("\n".join(lines) + "\n")
    return path


def records(tmp_path, glitches=None, offsets=None):
    """The full-scale record and one record a pair; glitches and offsets are keyed by pair."""
    full = write_record(tmp_path / "full.txt", full_scale_codes(FULL_HOLD))
    pairs = {}
    for a, b in PAIRS:
        extra = {}
        if offsets and (a, b) in offsets:
            extra = {"offset_from": SETTLE + 2 * HOLD + 2, "offset": offsets[a, b]}
        pairs[a, b] = write_record(tmp_path / f"pair_{a}.txt", pair_codes(a, b, SETTLE, HOLD, DITHER),
                                   (glitches or {}).get((a, b), ()), **extra)
    return full, pairs


def figures(full, pairs):
    return dac_step_figures(full, FULL_HOLD, pairs, SETTLE, HOLD, DITHER, vdd=1.8, ref_period=PERIOD)


def test_clean_steps(tmp_path):
    result = figures(*records(tmp_path))
    assert result["lsb_na"] == pytest.approx(50.0, rel=1e-3)
    assert result["full_scale_ua"] == pytest.approx(1023 * 0.05, rel=1e-3)
    assert result["kick_fc"] == pytest.approx(0.0, abs=0.01)
    assert result["dither_error_lsb"] == pytest.approx(0.0, abs=0.01)
    assert result["boundary_dnl_lsb"] == pytest.approx(0.0, abs=0.01)


@pytest.mark.parametrize("sign", [1, -1])
def test_boundary_glitch_charge_and_phase(tmp_path, sign):
    # 4 fC at the 511 to 512 step, 1 fC at the 127 to 128 step: the worst is kept with its sign
    glitches = {(511, 512): [(SETTLE + HOLD, sign * 4e-6, 1e-9)], (127, 128): [(SETTLE + HOLD, 1e-6, 1e-9)]}
    result = figures(*records(tmp_path, glitches=glitches))
    assert result["kick_fc"] == pytest.approx(sign * 4.0, rel=0.02)
    assert result["kick_ps"] == pytest.approx(4e-15 / TAIL * 1e12, rel=0.02)


def test_return_step_glitch(tmp_path):
    glitches = {(127, 128): [(SETTLE + 2 * HOLD, -2e-6, 1e-9)]}
    result = figures(*records(tmp_path, glitches=glitches))
    assert result["kick_fc"] == pytest.approx(-2.0, rel=0.02)


def test_dither_error_in_lsb(tmp_path):
    result = figures(*records(tmp_path, offsets={(511, 512): -0.4 * LSB}))
    assert result["dither_error_lsb"] == pytest.approx(-0.4, abs=0.01)
    assert result["kick_fc"] == pytest.approx(0.0, abs=0.01)


def test_boundary_dnl(tmp_path):
    # b reads 1.5 LSB above a: half an LSB of DNL
    path = tmp_path / "dnl.txt"
    codes = pair_codes(127, 128, SETTLE, HOLD, DITHER)
    write_record(path, codes, offset_from=SETTLE + HOLD, offset=0.5 * LSB)
    result = pair_figures(path, 127, 128, SETTLE, HOLD, DITHER, LSB, ref_period=PERIOD)
    assert result["dnl_lsb"] == pytest.approx(0.5, abs=0.01)


def test_truncated_record_fails(tmp_path):
    full, pairs = records(tmp_path)
    write_record(pairs[127, 128], pair_codes(127, 128, SETTLE, HOLD, DITHER), rows=3000)
    with pytest.raises(WaveformError):
        figures(full, pairs)


def test_record_without_last_edge_fails(tmp_path):
    # the dither mean ends at the last register edge, so a record cut just before it must fail
    full, pairs = records(tmp_path)
    codes = pair_codes(127, 128, SETTLE, HOLD, DITHER)
    last_edge_row = round((FIRST + (len(codes) - 1) * PERIOD) / 0.05e-9)
    write_record(pairs[127, 128], codes, rows=last_edge_row - 10)
    with pytest.raises(WaveformError):
        figures(full, pairs)


def test_garbled_record_fails(tmp_path):
    full, pairs = records(tmp_path)
    lines = full.read_text().splitlines()
    lines[500] = lines[500].replace("e", "x", 1)
    full.write_text("\n".join(lines) + "\n")
    with pytest.raises(WaveformError):
        figures(full, pairs)


def test_missing_record_fails(tmp_path):
    full, pairs = records(tmp_path)
    pairs[511, 512].unlink()
    with pytest.raises(WaveformError):
        figures(full, pairs)


def test_no_pairs_fails(tmp_path):
    full, _ = records(tmp_path)
    with pytest.raises(WaveformError):
        figures(full, {})


def test_code_sequences():
    assert full_scale_codes(2) == [0, 0, 1023, 1023, 1023]
    assert pair_codes(1, 2, 1, 2, 4) == [1, 1, 1, 2, 2, 1, 2, 1, 2, 2]


def test_mean_between_interpolates_ends():
    t = np.array([0.0, 1.0, 2.0])
    y = np.array([0.0, 2.0, 2.0])
    assert mean_between(t, y, 0.5, 1.5) == pytest.approx(1.75)
    with pytest.raises(WaveformError):
        mean_between(t, y, 1.5, 2.5)

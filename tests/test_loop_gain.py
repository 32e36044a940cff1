import math

import numpy as np
import pytest

from tools.loop_gain import margins, read_injection, return_ratio, worst
from tools.waveform import WaveformError

FREQUENCY = np.logspace(3, 10, 561)
CX = 50e-15          # gate capacitance on the driven side
RY, CY = 20e3, 2e-12  # follower output on the return side


def two_pole(frequency, dc_gain, first, second):
    s = 2j * math.pi * frequency
    return dc_gain / ((1 + s / (2 * math.pi * first)) * (1 + s / (2 * math.pi * second)))


def triple_pole(frequency, dc_gain, pole):
    s = 2j * math.pi * frequency
    return dc_gain / (1 + s / (2 * math.pi * pole)) ** 3


def injection_runs(frequency, loop_gain):
    """Both injection runs of a loop whose gain is loop_gain with the driven side's admittance on the
    return side, made of a transconductance from x into y and the two sides' admittances."""
    s = 2j * math.pi * frequency
    into_x = s * CX
    into_y = 1 / RY + s * CY
    transconductance = loop_gain * (into_x + into_y)
    total = into_x + into_y + transconductance
    x = into_y / total
    voltage = {"frequency": frequency, "x": x, "y": x - 1, "i": -into_x * x}
    node = 1 / total
    current = {"frequency": frequency, "x": node, "y": node, "i": -into_x * node}
    return voltage, current


def write_run(path, run, rows=None):
    lines = ["frequency x_re x_im y_re y_im i_re i_im"]
    for k, f in enumerate(run["frequency"]):
        values = [f] + [part for name in ("x", "y", "i") for part in (run[name][k].real, run[name][k].imag)]
        lines.append(" ".join(f"{value:.12e}" for value in values))
    path.write_text("\n".join(lines[:rows] if rows else lines) + "\n")


def expected_phase_margin(first, second, dc_gain):
    low, high = 1.0, 1e11
    for _ in range(200):
        middle = math.sqrt(low * high)
        if abs(two_pole(np.array([middle]), dc_gain, first, second)[0]) > 1:
            low = middle
        else:
            high = middle
    phase = -math.degrees(math.atan(middle / first) + math.atan(middle / second))
    return 180 + phase, middle


# KNOWN ANSWERS

def test_double_injection_gives_the_loop_gain():
    gain = two_pole(FREQUENCY, 1000, 1e5, 40e6)
    frequency, found = return_ratio(*injection_runs(FREQUENCY, gain))
    assert np.allclose(found, gain, rtol=1e-9)
    assert np.allclose(frequency, FREQUENCY)


def test_phase_margin_of_two_poles():
    gain = two_pole(FREQUENCY, 1000, 1e5, 40e6)
    margin, unity, gain_margin = margins(*return_ratio(*injection_runs(FREQUENCY, gain)))
    expected, expected_unity = expected_phase_margin(1e5, 40e6, 1000)
    assert margin == pytest.approx(expected, abs=0.3)
    assert unity == pytest.approx(expected_unity, rel=0.01)
    assert gain_margin is None


def test_second_pole_twice_as_far_moves_the_margin():
    near = margins(FREQUENCY, two_pole(FREQUENCY, 1000, 1e5, 40e6))[0]
    far = margins(FREQUENCY, two_pole(FREQUENCY, 1000, 1e5, 80e6))[0]
    assert far - near > 10
    assert far == pytest.approx(expected_phase_margin(1e5, 80e6, 1000)[0], abs=0.3)


def test_gain_margin_of_three_poles():
    # |T| = 4 / (1 + w^2)^1.5 with w = f / 10 MHz: unity at w = 1.2328, -180 degrees at w = sqrt(3)
    margin, unity, gain_margin = margins(FREQUENCY, triple_pole(FREQUENCY, 4, 10e6))
    assert gain_margin == pytest.approx(20 * math.log10(2), abs=0.05)
    assert unity == pytest.approx(12.328e6, rel=0.01)
    assert margin == pytest.approx(180 - 3 * math.degrees(math.atan(1.2328)), abs=0.3)


def test_unstable_loop_has_negative_margins():
    margin, _, gain_margin = margins(FREQUENCY, triple_pole(FREQUENCY, 20, 10e6))
    assert margin < 0
    assert gain_margin == pytest.approx(20 * math.log10(8 / 20), abs=0.05)


def test_positive_feedback_fails():
    with pytest.raises(WaveformError, match="negative feedback"):
        margins(FREQUENCY, -two_pole(FREQUENCY, 1000, 1e5, 40e6))


def test_current_injected_the_other_way_is_not_the_loop_gain():
    gain = two_pole(FREQUENCY, 1000, 1e5, 40e6)
    voltage, current = injection_runs(FREQUENCY, gain)
    flipped = dict(current, i=-1 - current["i"])
    _, found = return_ratio(voltage, flipped)
    assert not np.allclose(found, gain, rtol=0.1)


# FILES

def test_runs_read_back_from_files(tmp_path):
    gain = two_pole(FREQUENCY, 1000, 1e5, 40e6)
    voltage, current = injection_runs(FREQUENCY, gain)
    write_run(tmp_path / "v.txt", voltage)
    write_run(tmp_path / "i.txt", current)
    _, found = return_ratio(read_injection(tmp_path / "v.txt"), read_injection(tmp_path / "i.txt"))
    assert np.allclose(found, gain, rtol=1e-6)


def test_missing_column_fails(tmp_path):
    path = tmp_path / "v.txt"
    path.write_text("frequency x_re x_im y_re y_im\n1e3 1 0 1 0\n2e3 1 0 1 0\n3e3 1 0 1 0\n")
    with pytest.raises(WaveformError, match="i_re"):
        read_injection(path)


def test_garbled_and_missing_files_fail(tmp_path):
    path = tmp_path / "v.txt"
    write_run(path, injection_runs(FREQUENCY, two_pole(FREQUENCY, 1000, 1e5, 40e6))[0])
    path.write_text(path.read_text().replace("e+", "x+", 1))
    with pytest.raises(WaveformError):
        read_injection(path)
    with pytest.raises(WaveformError):
        read_injection(tmp_path / "absent.txt")


def test_runs_on_different_grids_fail():
    gain = two_pole(FREQUENCY, 1000, 1e5, 40e6)
    voltage, current = injection_runs(FREQUENCY, gain)
    short = {key: value[:-1] for key, value in current.items()}
    with pytest.raises(WaveformError, match="grids"):
        return_ratio(voltage, short)


def test_sweep_short_of_unity_fails():
    low = FREQUENCY[FREQUENCY < 1e6]
    with pytest.raises(WaveformError, match="unity"):
        margins(low, two_pole(low, 1000, 1e5, 40e6))


# WORST POINT

def test_worst_in_both_orders():
    first = ("band 0", 12.0, 100e6, 8.0)
    second = ("band 4", 55.0, 40e6, 3.0)
    third = ("band 31", 70.0, 30e6, None)
    for order in ([first, second, third], [third, second, first]):
        least, gain_margin = worst(order)
        assert least == first
        assert gain_margin == 3.0


def test_worst_of_nothing_fails():
    with pytest.raises(WaveformError):
        worst([])

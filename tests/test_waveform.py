import numpy as np
import pytest

from tools.waveform import WaveformError, column, crossings, edges, read_wrdata

# READING


def test_read_columns(cases):
    data = read_wrdata(cases / "loop_good.txt")
    assert list(data) == ["time", "ref", "fb", "i_vdd"]
    assert all(len(values) == len(data["time"]) for values in data.values())
    assert data["time"][0] == 0.0
    assert data["time"][-1] == pytest.approx(505e-9)
    assert data["i_vdd"][0] == pytest.approx(5e-3)


def test_column_finds_voltage_name(cases):
    data = read_wrdata(cases / "duty_good.txt")
    assert column(data, "clk_out") is data["v(clk_out)"]
    with pytest.raises(WaveformError):
        column(data, "clk")


@pytest.mark.parametrize("name", [
    "empty.txt", "no_header.txt", "two_rows.txt", "garbled.txt", "ragged.txt",
    "time_reversed.txt", "time_repeated.txt", "no_singlescale.txt",
    "loop_truncated.txt", "iq_truncated.txt", "duty_truncated.txt",
])
def test_bad_file_raises(cases, name):
    with pytest.raises(WaveformError):
        read_wrdata(cases / name)


def test_missing_file_raises(tmp_path):
    with pytest.raises(WaveformError):
        read_wrdata(tmp_path / "absent.txt")


def test_first_column_must_be_time(tmp_path):
    path = tmp_path / "ac.txt"
    path.write_text("frequency v(out)\n1 0\n2 0\n3 0\n")
    with pytest.raises(WaveformError):
        read_wrdata(path)

# CROSSINGS


def test_crossings_interpolate():
    t = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    v = np.array([0.0, 1.0, 0.0, 2.0, 0.0])
    assert crossings(t, v, 0.25, "rise") == pytest.approx([0.25, 2.125])
    assert crossings(t, v, 0.25, "fall") == pytest.approx([1.75, 3.875])


def test_crossing_on_a_sample_counts_once():
    t = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    v = np.array([0.0, 0.5, 1.0, 0.5, 0.0])
    assert crossings(t, v, 0.5, "rise") == pytest.approx([1.0])
    assert crossings(t, v, 0.5, "fall") == pytest.approx([3.0])


def test_edges_ignore_chatter():
    t = np.arange(9.0)
    v = np.array([0.0, 0.45, 0.55, 0.45, 0.55, 0.45, 0.6, 1.0, 0.0])
    assert len(crossings(t, v, 0.5, "rise")) == 3
    assert edges(t, v, 0.5, "rise", 0.3) == pytest.approx([5 + 1 / 3])
    assert edges(t, v, 0.5, "fall", 0.3) == pytest.approx([7.5])


def test_edges_need_a_settled_start():
    t = np.arange(4.0)
    v = np.array([0.5, 1.0, 0.0, 1.0])
    assert edges(t, v, 0.5, "rise", 0.2) == pytest.approx([2.5])


def test_edges_without_hysteresis_match_crossings(cases):
    data = read_wrdata(cases / "iq_good.txt")
    for edge in ("rise", "fall"):
        assert np.array_equal(edges(data["time"], data["i"], 0.9, edge, 0.0),
                              crossings(data["time"], data["i"], 0.9, edge))


@pytest.mark.parametrize("t, v, edge", [
    ([0.0, 1.0, 2.0], [0.0, 1.0], "rise"),
    ([0.0, 1.0, 1.0], [0.0, 1.0, 0.0], "rise"),
    ([0.0, 2.0, 1.0], [0.0, 1.0, 0.0], "rise"),
    ([0.0, 1.0, 2.0], [0.0, np.nan, 0.0], "rise"),
    ([0.0], [0.0], "rise"),
    ([0.0, 1.0, 2.0], [0.0, 1.0, 0.0], "up"),
])
def test_bad_trace_raises(t, v, edge):
    with pytest.raises(WaveformError):
        crossings(t, v, 0.5, edge)
    with pytest.raises(WaveformError):
        edges(t, v, 0.5, edge, 0.1)


def test_negative_hysteresis_raises():
    with pytest.raises(WaveformError):
        edges([0.0, 1.0, 2.0], [0.0, 1.0, 0.0], 0.5, "rise", -0.1)

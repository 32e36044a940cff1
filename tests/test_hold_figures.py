import numpy as np
import pytest

from tools.hold_figures import powerup_figures, ref_stop_figures
from tools.waveform import WaveformError, read_wrdata

VDD = 1.8


def rewrite(path, source, change):
    data = read_wrdata(source)
    change(data)
    names = list(data)
    lines = [" ".join(names)] + [" ".join(f"{value:.9e}" for value in row) for row in zip(*data.values())]
    path.write_text("\n".join(lines) + "\n")
    return path

# REFERENCE STOP


def test_ref_stop_known_answer(cases):
    figures = ref_stop_figures(cases / "hold_ref_stop.txt", VDD, 10e-9, 220e-9)
    assert figures["ref_stop_mv"] == pytest.approx(4.0, abs=0.01)
    assert figures["ref_stop_droop_mv"] == pytest.approx(297.5, abs=0.5)
    assert figures["ref_stop_pump_mv"] == pytest.approx(0.0, abs=1e-6)


def test_ref_stop_settle_moves_the_start(cases):
    # 5 ns after hold the 2 ns decay from -300 mV is still 24.6 mV
    figures = ref_stop_figures(cases / "hold_ref_stop.txt", VDD, 5e-9)
    assert figures["ref_stop_mv"] == pytest.approx(300 * np.exp(-2.5), rel=0.01)


@pytest.mark.parametrize("first, second", [(6e-3, -9e-3), (-9e-3, 6e-3), (9e-3, -6e-3), (-6e-3, 9e-3)])
def test_ref_stop_takes_the_larger_magnitude(cases, tmp_path, first, second):
    def bumps(data):
        t = data["time"]
        data["deviation"] = data["deviation"] + first * (np.abs(t - 150e-9) < 0.3e-9) \
            + second * (np.abs(t - 180e-9) < 0.3e-9)
    path = rewrite(tmp_path / "bumps.txt", cases / "hold_ref_stop.txt", bumps)
    assert ref_stop_figures(path, VDD, 10e-9)["ref_stop_mv"] == pytest.approx(9.0, abs=0.01)


def test_ref_stop_pump_after_hold(cases, tmp_path):
    def late_dn(data):
        data["dn"] = np.where(np.abs(data["time"] - 200e-9) < 1e-9, 0.5, data["dn"])
    path = rewrite(tmp_path / "late.txt", cases / "hold_ref_stop.txt", late_dn)
    assert ref_stop_figures(path, VDD, 10e-9)["ref_stop_pump_mv"] == pytest.approx(500, abs=1)


def test_ref_stop_needs_dn_set(cases):
    with pytest.raises(WaveformError):
        ref_stop_figures(cases / "hold_ref_stop_no_dn.txt", VDD, 10e-9)


def test_ref_stop_needs_a_stopped_reference(cases, tmp_path):
    def late_edge(data):
        data["ref_clk"] = np.where(data["time"] > 150e-9, VDD, data["ref_clk"])
    path = rewrite(tmp_path / "running.txt", cases / "hold_ref_stop.txt", late_edge)
    with pytest.raises(WaveformError):
        ref_stop_figures(path, VDD, 10e-9)


def test_ref_stop_short_run_fails(cases):
    with pytest.raises(WaveformError):
        ref_stop_figures(cases / "hold_ref_stop.txt", VDD, 10e-9, 300e-9)


def test_ref_stop_missing_file_fails(tmp_path):
    with pytest.raises(WaveformError):
        ref_stop_figures(tmp_path / "absent.txt", VDD, 10e-9)

# POWER-UP


def test_powerup_known_answer(cases):
    figures = powerup_figures(cases / "hold_powerup.txt", VDD, 2e-6, 16e-6)
    assert figures["powerup_us"] == pytest.approx(1.8, abs=0.01)
    assert figures["powerup_tail_ua"] == pytest.approx(1000, rel=1e-3)


def test_powerup_counts_the_last_rise(cases, tmp_path):
    def dip(data):
        t = data["time"]
        data["tail"] = np.where((t > 3.5e-6) & (t < 3.7e-6), 0.5e-3, data["tail"])
    path = rewrite(tmp_path / "dip.txt", cases / "hold_powerup.txt", dip)
    assert powerup_figures(path, VDD, 2e-6)["powerup_us"] == pytest.approx(2.6, abs=0.03)


def test_powerup_negative_current_fails(cases, tmp_path):
    def negative(data):
        data["tail"] = -data["tail"]
    path = rewrite(tmp_path / "negative.txt", cases / "hold_powerup.txt", negative)
    with pytest.raises(WaveformError):
        powerup_figures(path, VDD, 2e-6)


@pytest.mark.parametrize("name", ["hold_powerup_unsettled.txt", "hold_powerup_truncated.txt"])
def test_powerup_bad_run_fails(cases, name):
    with pytest.raises(WaveformError):
        powerup_figures(cases / name, VDD, 2e-6, 16e-6)


def test_powerup_short_run_fails(cases):
    with pytest.raises(WaveformError):
        powerup_figures(cases / "hold_powerup.txt", VDD, 2e-6, 20e-6)

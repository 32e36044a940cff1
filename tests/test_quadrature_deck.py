import re
import subprocess

import pytest

from conftest import ROOT

DECK = ROOT / "benches" / "quadrature.sp"
TARGET = 600e6
START_IBAND = 49e-6


def control_block():
    text = DECK.read_text()
    found = re.search(r"(?ms)^\.control\n.*?^\.endc\n", text)
    assert found, "no control block in the quadrature deck"
    return found[0]


def stand_in(lags=(45, 90, 135), i_offset=0.0, q_offset=0.0, kf=0.9, scale=1.0, q_swing=0.225, ring_swing=0.225):
    """Ideal quadrature core: stage k output lags I by lags[k - 2] degrees, and the frequency is
    TARGET * scale * (Iband / START_IBAND) ** kf, read from the fast tail reference's current.

    An offset adds to a stage's differential output, which moves its rises and falls apart.
    """
    lag2, lag3, lag4 = lags
    mid = 1.8 - 0.225
    freq = f"{TARGET * scale}*pow(max(v(vbn)/{0.96 * START_IBAND * 1e4},0.01),{kf})"

    def pair(plus, minus, lag, swing=ring_swing, offset=0.0):
        wave = f"{swing}*sin(2*pi*({freq})*time-{lag}*pi/180)"
        return [f"B{plus} {plus} 0 V={mid + offset / 2}+{wave}", f"B{minus} {minus} 0 V={mid - offset / 2}-{wave}"]

    return "\n".join([
        "quadrature deck on an ideal core",
        ".param vdd=1.8",
        "Vdd vdd 0 {vdd}",
        "Ivbb 0 vbb 38.2u",
        "Rvbb vbb 0 10k",
        "Ivbn 0 vbn 47u",
        "Rvbn vbn 0 10k",
        "Xcore vbb vbn quad_core",
        ".subckt quad_core vbb vbn",
        *pair("ip", "in", 0, offset=i_offset),
        *pair("s2p", "s2n", lag2),
        *pair("qp", "qn", lag3, swing=q_swing, offset=q_offset),
        *pair("s4p", "s4n", lag4),
        ".ends",
        control_block(),
        ".end",
    ])


def run(tmp_path, **circuit):
    deck = tmp_path / "quadrature.sp"
    deck.write_text(stand_in(**circuit))
    result = subprocess.run(["ngspice", "-b", str(deck)], cwd=tmp_path, capture_output=True, text=True, timeout=120)
    assert result.returncode == 0, result.stdout + result.stderr
    figures = {}
    for name, value in re.findall(r"(?m)^(\w+) = (\S+)\s*$", result.stdout):
        figures[name] = value
    assert "error_deg" in figures, result.stdout
    return figures


def number(figures, name):
    return float(figures[name])


# KNOWN ANSWERS

def test_late_q(tmp_path):
    figures = run(tmp_path, lags=(45, 93, 135))
    assert number(figures, "error_deg") == pytest.approx(3.0, abs=0.02)
    assert number(figures, "q_lag_deg") == pytest.approx(93.0, abs=0.02)


def test_early_q(tmp_path):
    figures = run(tmp_path, lags=(45, 87, 135))
    assert number(figures, "error_deg") == pytest.approx(3.0, abs=0.02)
    assert number(figures, "q_lag_deg") == pytest.approx(87.0, abs=0.02)


def test_stage_phases(tmp_path):
    figures = run(tmp_path, lags=(40, 93, 131))
    assert number(figures, "stage_phase_12_deg") == pytest.approx(40.0, abs=0.02)
    assert number(figures, "stage_phase_23_deg") == pytest.approx(53.0, abs=0.02)
    assert number(figures, "stage_phase_34_deg") == pytest.approx(38.0, abs=0.02)
    assert number(figures, "stage_phase_41_deg") == pytest.approx(49.0, abs=0.02)


def test_duty_error_of_i_cancels(tmp_path):
    # 60 mV on a 450 mV swing moves the rises and falls of I by about 7.7 degrees each way
    figures = run(tmp_path, lags=(45, 93, 135), i_offset=0.06)
    assert number(figures, "error_deg") == pytest.approx(3.0, abs=0.02)


# FREQUENCY SEARCH

@pytest.mark.parametrize("scale, kf", [(0.6, 0.9), (1.4, 0.7), (1.0, 1.0)])
def test_search_reaches_target(tmp_path, scale, kf):
    figures = run(tmp_path, scale=scale, kf=kf)
    assert number(figures, "freq_mhz") == pytest.approx(600.0, rel=0.005)
    assert number(figures, "iband_ua") == pytest.approx(START_IBAND * 1e6 * scale ** (-1 / kf), rel=0.01)
    assert number(figures, "error_deg") == pytest.approx(0.0, abs=0.02)


# MISSING EDGES

def test_flat_q_fails(tmp_path):
    figures = run(tmp_path, q_swing=0.0, q_offset=0.1)
    assert figures["error_deg"] == "failed"


def test_stopped_ring_fails(tmp_path):
    figures = run(tmp_path, ring_swing=0.0, q_swing=0.0, i_offset=0.1, q_offset=0.1)
    assert figures["error_deg"] == "failed"


def test_ring_beyond_search_fails(tmp_path):
    figures = run(tmp_path, kf=0.0, scale=1.2)
    assert figures["error_deg"] == "failed"

import importlib.util
import re

import numpy as np
import pytest

from conftest import ROOT
from tools.duty import burst_codes, mean_code, search_step, step_code, threshold, track_burst, window, worst
from tools.waveform import WaveformError

VDD = 1.8


def clock(period, high, cycles, delay=0.1e-9, edge=20e-12, step=1e-12):
    """A trapezoid clock with rises at delay + k * period, high for high seconds at mid-level."""
    t = np.arange(0, delay + (cycles + 0.5) * period, step)
    phase = (t - delay + edge) % period - edge
    rising = np.clip((phase + edge / 2) / edge, 0, 1)
    falling = np.clip((high + edge / 2 - phase) / edge, 0, 1)
    v = VDD * np.minimum(rising, falling)
    v[t < delay - edge / 2] = 0.0
    return t, v


# SEARCH

def search(threshold_code):
    """duty_trim's search against a detector that reads high at or above threshold_code."""
    code, bit = 16, 16
    trials = []
    while bit:
        trials.append(code)
        code, bit = search_step(code, bit, code >= threshold_code)
    return code, trials


@pytest.mark.parametrize("threshold_code, found", [(0, 0), (1, 0), (11, 10), (16, 15), (17, 16), (31, 30),
                                                   (32, 31)])
def test_search_ends_below_the_first_high_code(threshold_code, found):
    assert search(threshold_code)[0] == found


def test_search_trials_as_the_rtl():
    assert search(11)[1] == [16, 8, 12, 10, 11]


def test_search_step_rejects_a_code_without_its_bit():
    with pytest.raises(ValueError):
        search_step(8, 16, True)
    with pytest.raises(ValueError):
        search_step(16, 3, True)


def test_mean_code_rounds_up_at_a_half():
    assert mean_code(10, 20) == 15
    assert mean_code(10, 21) == 16
    assert mean_code(21, 10) == 16
    assert mean_code(0, 31) == 16
    with pytest.raises(ValueError):
        mean_code(-1, 31)


# TRACKING

def test_step_code_moves_against_the_decision_and_holds_at_the_ends():
    assert step_code(12, True) == 11
    assert step_code(12, False) == 13
    assert step_code(0, True) == 0
    assert step_code(31, False) == 31
    with pytest.raises(ValueError):
        step_code(32, True)


def test_burst_applies_the_mean_in_both_chop_states():
    assert burst_codes(12, 19) == (16, 16)
    assert burst_codes(19, 12) == (16, 16)
    assert burst_codes(14, 14) == (14, 14)
    with pytest.raises(ValueError):
        burst_codes(12, 32)


@pytest.mark.parametrize("high0, high1, moved", [(True, True, (11, 18, 15)), (False, False, (13, 20, 17)),
                                                 (True, False, (12, 19, 16)), (False, True, (12, 19, 16))])
def test_burst_moves_both_chop_codes_only_when_the_decisions_agree(high0, high1, moved):
    assert track_burst(12, 19, high0, high1) == moved


def test_burst_holds_the_chop_codes_at_the_ends():
    assert track_burst(0, 31, True, True) == (0, 30, 15)
    assert track_burst(0, 31, False, False) == (1, 31, 16)
    assert track_burst(0, 31, True, False) == (0, 31, 16)


# WINDOW

def test_window_known_duty_and_mean():
    period = 0.8e-9
    t, v = clock(period, 0.3e-9, 8)
    figures = window(t, v, VDD / 2, 2e-9, 2)
    assert figures["duty"] == pytest.approx(37.5, abs=0.01)
    assert figures["mean"] == pytest.approx(0.375 * VDD, abs=1e-3)
    assert figures["end"] - figures["start"] == pytest.approx(2 * period, rel=1e-6)
    assert figures["start"] >= 2e-9


def test_window_counts_alternate_cycles_alike():
    # a doubler with skewed I: cycles alternate between 45% and 55%
    period, step = 1e-9, 1e-12
    t = np.arange(0, 10e-9, step)
    phase = t % (2 * period)
    high = (phase < 0.45e-9) | ((phase >= period) & (phase < period + 0.55e-9))
    v = np.where(high, VDD, 0.0)
    assert window(t, v, VDD / 2, 1.5e-9, 2)["duty"] == pytest.approx(50.0, abs=0.2)
    assert window(t, v, VDD / 2, 1.5e-9, 1)["duty"] == pytest.approx(45.0, abs=0.2)
    assert window(t, v, VDD / 2, 0.5e-9, 1)["duty"] == pytest.approx(55.0, abs=0.2)


def test_window_inverted_clock_reads_the_complement():
    t, v = clock(1e-9, 0.3e-9, 8)
    assert window(t, VDD - v, VDD / 2, 1.5e-9, 4)["duty"] == pytest.approx(70.0, abs=0.01)


def test_window_too_short_fails():
    t, v = clock(1e-9, 0.5e-9, 3)
    with pytest.raises(WaveformError):
        window(t, v, VDD / 2, 1.5e-9, 4)


def test_window_garbled_trace_fails():
    t, v = clock(1e-9, 0.5e-9, 6)
    v[100] = np.nan
    with pytest.raises(WaveformError):
        window(t, v, VDD / 2, 0.0, 2)
    with pytest.raises(WaveformError):
        window(t[::-1], v, VDD / 2, 0.0, 2)


def test_window_flat_trace_fails():
    t = np.linspace(0, 5e-9, 500)
    with pytest.raises(WaveformError):
        window(t, np.full_like(t, VDD), VDD / 2, 0.0, 1)


# WORST AND THRESHOLD

@pytest.mark.parametrize("values, picked", [([49.0, 50.5], 49.0), ([50.5, 49.0], 49.0), ([51.2, 49.5], 51.2),
                                            ([49.5, 51.2], 51.2), ([50.3, 49.7], 50.3)])
def test_worst_is_furthest_from_50(values, picked):
    assert worst(values) == picked


def test_worst_of_nothing_fails():
    with pytest.raises(WaveformError):
        worst([])
    with pytest.raises(WaveformError):
        worst([50.0, None])


def test_threshold_between_the_closest_decisions():
    decisions = [(50.4, True), (48.8, False), (49.6, False), (50.0, True), (49.8, False)]
    assert threshold(decisions) == pytest.approx(49.9)
    assert threshold(list(reversed(decisions))) == pytest.approx(49.9)


def test_threshold_needs_both_decisions():
    assert threshold([(50.4, True), (48.8, True)]) is None
    assert threshold([(50.4, False)]) is None


# FIGURES OF ONE SAMPLE

def duty_bench(monkeypatch, folder):
    for name, value in (("SIGNOFF_DIR", folder), ("SIGNOFF_HEADER", "header.spice"),
                        ("SIGNOFF_NETLIST", "cells.spice"), ("SIGNOFF_VDD", "1.8"), ("SIGNOFF_CORNER", "tt")):
        monkeypatch.setenv(name, str(value))
    spec = importlib.util.spec_from_file_location("duty_bench", ROOT / "benches" / "duty.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def results(bench, untrimmed, applied=((15, 50.1), (15, 49.6), (16, 50.4), (15, 49.8), (16, 50.6), (16, 50.3))):
    slots = [{"chop": chop, "duty": duty, "high": duty > 50.0} for chop in (False, True) for duty in (49.6, 50.4)]
    found = {target: {"iband": 68e-6, "frequency": target, "untrimmed": duty, "trimmed": 50.1, "code": 15,
                      "chop0": 15, "chop1": 16, "thresholds": [50.0, 50.0], "slots": slots}
             for target, duty in zip(bench.FREQUENCIES, untrimmed)}
    found[bench.TRACK_FREQUENCY]["track"] = {"chop0": 15, "chop1": 17, "code": 16, "final": applied[-1][1],
                                             "slots": [], "applied": list(applied)}
    return found


def test_figures_do_not_depend_on_other_samples(monkeypatch, tmp_path):
    first = tmp_path / "tt_1"
    second = tmp_path / "tt_2"
    for folder in (first, second):
        folder.mkdir()
    bench = duty_bench(monkeypatch, second)
    alone = bench.figures(results(bench, (50.2, 49.1, 51.3)))

    bench.figures(results(bench, (47.0, 53.0, 52.0)))
    (first / "run.log").write_text("untrimmed_1p2_pct = 47\n")
    after_others = bench.figures(results(bench, (50.2, 49.1, 51.3)))

    assert after_others == alone
    assert alone["untrimmed_1p2_pct"] == 50.2
    assert alone["untrimmed_pct"] == 51.3
    assert not any(name.startswith("untrimmed_s") for name in alone)
    assert sorted(path.name for path in tmp_path.iterdir()) == ["tt_1", "tt_2"]


def test_tracking_figure_is_the_worst_applied_duty(monkeypatch, tmp_path):
    bench = duty_bench(monkeypatch, tmp_path)
    report = bench.figures(results(bench, (50.2, 49.1, 51.3)))
    assert report["tracking_pct"] == 50.6
    assert report["track_code_1p2"] == 16
    assert report["track_final_1p2_pct"] == 50.3
    report = bench.figures(results(bench, (50.2, 49.1, 51.3), applied=((15, 50.1), (12, 48.2), (19, 51.0))))
    assert report["tracking_pct"] == 48.2


# TRACKING ON THE BENCH

class Detector:
    """The buffer and detector as the bench's steps see them, with a duty of DUTY_STEP a code and a
    threshold code in each chop state."""

    DUTY_STEP = 0.8

    def __init__(self, bench, monkeypatch, thresholds):
        self.thresholds = thresholds
        self.code, self.chop, self.time = None, None, 0.0
        self.decisions = []
        monkeypatch.setattr(bench, "set_code", lambda session, code: setattr(self, "code", code))
        monkeypatch.setattr(bench, "set_chop", lambda session, chop: setattr(self, "chop", chop))
        monkeypatch.setattr(bench, "evaluate", self.evaluate)
        monkeypatch.setattr(bench, "confirm", lambda session, now, decision: now + 1e-9)
        monkeypatch.setattr(bench, "window_after", self.window_after)

    def now(self):
        return self.time

    def duty(self):
        return 50 + self.DUTY_STEP * (self.code - 15.5)

    def window_after(self, session, name, first, periods, period):
        self.time = first + periods * period
        return {"duty": self.duty(), "start": first, "end": self.time, "mean": 0.9}

    def evaluate(self, session, code, chop, changed, period, name, offset, last_rise):
        assert (self.code, self.chop) == (code, chop), "the code or chop state on the buffer is not the one judged"
        assert offset == 0.0
        slot = self.window_after(session, name, last_rise + period, 2, period)
        slot.update(code=code, chop=chop, high=code >= self.thresholds[chop])
        self.decisions.append((code, chop))
        return slot, self.time


def bench_track(monkeypatch, tmp_path, thresholds):
    """The bench's bursts after a search that found 12 and 17, against the detector's thresholds."""
    bench = duty_bench(monkeypatch, tmp_path)
    detector = Detector(bench, monkeypatch, thresholds)
    found = {"chop0": 12, "chop1": 17, "code": 15}
    detector.code, detector.chop = 15, False
    trimmed = {"duty": detector.duty(), "end": 0.0}
    track = bench.track(detector, found, trimmed, 1 / bench.TRACK_FREQUENCY, "clk_out.txt", 2)
    return detector, track


def test_bench_tracks_a_drift_as_the_rtl(monkeypatch, tmp_path):
    # both thresholds have moved up since the search
    detector, track = bench_track(monkeypatch, tmp_path, {False: 17, True: 19})
    assert detector.decisions == [(15, False), (15, True), (16, False), (16, True)]
    assert [code for code, _ in track["applied"]] == [15, 15, 15, 16, 16, 17]
    assert (track["chop0"], track["chop1"], track["code"]) == (14, 19, 17)
    assert (detector.code, detector.chop) == (17, False)
    assert track["final"] == pytest.approx(50 + 0.8 * 1.5)


def test_bench_holds_the_mean_between_the_thresholds(monkeypatch, tmp_path):
    detector, track = bench_track(monkeypatch, tmp_path, {False: 13, True: 18})
    assert detector.decisions == [(15, False), (15, True), (15, False), (15, True)]
    assert [code for code, _ in track["applied"]] == [15] * 6
    assert (track["chop0"], track["chop1"], track["code"]) == (12, 17, 15)
    assert (detector.code, detector.chop) == (15, False)


def test_warming_tracks_on_from_the_codes_left(monkeypatch, tmp_path):
    bench = duty_bench(monkeypatch, tmp_path)
    detector = Detector(bench, monkeypatch, {False: 17, True: 19})
    sent = []
    detector.send = lambda *commands: sent.extend(commands)
    monkeypatch.setattr(bench, "find_bias",
                        lambda session, target, history, name: (70e-6, bench.TRACK_FREQUENCY, 0.0))
    detector.code, detector.chop = 3, False
    run = bench.warm(detector, 85.0, {"chop0": 12, "chop1": 17, "code": 15}, [], 2)
    assert sent == ["option temp=85"]
    assert run["temperature"] == 85.0
    assert [code for code, _ in run["applied"]] == [15, 15, 15, 16, 16, 17]
    assert run["applied"][0][1] == pytest.approx(50 - 0.8 * 0.5)


# DETECTOR TIMING

def test_comparator_clock_is_half_the_detector_decks_period(monkeypatch, tmp_path):
    bench = duty_bench(monkeypatch, tmp_path)
    deck = (ROOT / "benches" / "duty_detector.sp").read_text()
    period = re.search(r"^Vclk_src .*PULSE\((?:\S+\s+){6}([\d.]+)n\)", deck, re.M)
    assert period, "no clock source in the detector deck"
    assert bench.CLOCK_HIGH == pytest.approx(float(period.group(1)) * 1e-9 / 2)
    assert bench.READ < bench.CLOCK_HIGH


class ClockSession:
    """Detector nodes as a list of (time, out_p, out_m, decision) readings, the latest one before now."""

    def __init__(self, readings):
        self.readings = readings
        self.time = 0.0
        self.runs = []

    def run_to(self, stop):
        self.time = stop
        self.runs.append(stop)
        return stop

    def send(self, *commands):
        pass

    def values(self, *names):
        reading = [row for row in self.readings if row[0] <= self.time + 1e-15][-1]
        return reading[1:]


def test_clock_ends_when_the_decode_shows_the_result(monkeypatch, tmp_path):
    bench = duty_bench(monkeypatch, tmp_path)
    # comparator resolved at 1 ns, decode still at the old decision until 1.5 ns
    session = ClockSession([(0.0, 1.8, 1.8, 0.0), (1e-9, 1.63, 0.06, 0.0), (1.5e-9, 1.63, 0.06, 1.76)])
    now, decision = bench.clock_decision(session, 0.0, chop=False)
    assert decision is True
    assert now == pytest.approx(2 * bench.CLOCK_STEP)

    # chop state 1 inverts the latch
    session = ClockSession([(0.0, 0.06, 1.63, 1.76)])
    now, decision = bench.clock_decision(session, 0.0, chop=True)
    assert decision is True
    assert now == pytest.approx(bench.CLOCK_STEP)
    session = ClockSession([(0.0, 1.63, 0.06, 0.0)])
    assert bench.clock_decision(session, 0.0, chop=True) == (pytest.approx(bench.CLOCK_STEP), False)


def test_clock_fails_past_the_designs_clock_end(monkeypatch, tmp_path):
    bench = duty_bench(monkeypatch, tmp_path)
    with pytest.raises(bench.SimulationError, match="unresolved"):
        bench.clock_decision(ClockSession([(0.0, 1.8, 1.8, 0.0)]), 0.0, chop=False)
    session = ClockSession([(0.0, 1.63, 0.06, 0.0)])
    with pytest.raises(bench.SimulationError, match="decode not settled"):
        bench.clock_decision(session, 0.0, chop=False)
    assert session.runs[-1] == pytest.approx(bench.CLOCK_HIGH)

import subprocess
import sys

import pytest

from conftest import ROOT
import numpy as np

from tools.loop_figures import (check_figures, code_mismatch, compared_codes, compared_errors, logic_power,
                                loop_figures, model_output, step_mismatch, tracking_cycle)
from tools.waveform import WaveformError

EXPECTED = {
    "start_error_ps": 400.0,
    "lock_error_ps": 80.0,
    "static_phase_ps": 37.0,
    "power_mw": 1.89,
    "hunting_peak_ps": 43.0,
    "hunting_rms_ps": ((2 * 43.0 ** 2 + 2 * 15.0 ** 2) / 20) ** 0.5,
}
HUNT = 20  # the case holds 20 locked cycles


def run(*arguments):
    return subprocess.run([sys.executable, "-m", "tools.loop_figures", *map(str, arguments)],
                          cwd=ROOT, capture_output=True, text=True, timeout=30)


def test_figures(cases):
    figures = loop_figures(cases / "loop_good.txt", hunt=HUNT)
    assert list(figures) == list(EXPECTED)
    for name, value in EXPECTED.items():
        assert figures[name] == pytest.approx(value, abs=1e-3), name


def test_power_scales_with_vdd(cases):
    figures = loop_figures(cases / "loop_good.txt", vdd=1.71, hunt=HUNT)
    assert figures["power_mw"] == pytest.approx(1.71 * 1.05, abs=1e-6)
    assert figures["static_phase_ps"] == pytest.approx(37.0, abs=1e-3)


def test_shorter_window(cases):
    figures = loop_figures(cases / "loop_good.txt", last=5, hunt=5)
    assert figures["lock_error_ps"] == pytest.approx(37.0, abs=1e-3)


def test_record_ending_after_reference_edge(cases, tmp_path):
    lines = (cases / "loop_good.txt").read_text().splitlines()
    kept = [lines[0]] + [line for line in lines[1:] if float(line.split()[0]) < 492.06e-9]
    path = tmp_path / "loop_cut.txt"
    path.write_text("\n".join(kept) + "\n")
    figures = loop_figures(path, hunt=HUNT)
    assert figures["lock_error_ps"] == pytest.approx(90.0, abs=1e-3)
    assert figures["static_phase_ps"] == pytest.approx(37 + (90 - 37) / 20, abs=1e-3)
    assert figures["power_mw"] == pytest.approx(1.89, abs=1e-6)


@pytest.mark.parametrize("name", ["loop_short.txt", "loop_truncated.txt", "duty_good.txt"])
def test_bad_record_raises(cases, name):
    with pytest.raises(WaveformError):
        loop_figures(cases / name, hunt=HUNT)


def test_hunting_window_longer_than_record_raises(cases):
    with pytest.raises(WaveformError):
        loop_figures(cases / "loop_good.txt", hunt=40)


def test_wrong_reference_period_raises(cases):
    with pytest.raises(WaveformError):
        loop_figures(cases / "loop_good.txt", ref_period=25e-9, hunt=HUNT)


def test_cli_prints_figures(cases):
    result = run(cases / "loop_good.txt", "--vdd", "1.8", "--hunt", HUNT)
    assert result.returncode == 0, result.stderr
    lines = result.stdout.splitlines()
    assert len(lines) == len(EXPECTED)
    for line, (name, value) in zip(lines, EXPECTED.items()):
        printed_name, printed_value = line.split(" = ")
        assert printed_name == name
        assert float(printed_value) == pytest.approx(value, abs=1e-3)


@pytest.mark.parametrize("name", ["loop_truncated.txt", "loop_short.txt", "absent.txt"])
def test_cli_fails_on_bad_record(cases, name):
    result = run(cases / name, "--vdd", "1.8")
    assert result.returncode != 0
    assert result.stdout == ""
    assert "loop_figures:" in result.stderr


# GAIN SCHEDULE

# Changes of sign at edges 2 (held), 5, 6, 9 and 13
DECISIONS = [0, 0, 1, 1, 1, 0, 1, 1, 1, 0, 0, 0, 0, 1, 1]


def test_tracking_cycle_known():
    assert tracking_cycle(DECISIONS, 3, 1) == 5
    assert tracking_cycle(DECISIONS, 3, 3) == 9
    assert tracking_cycle(DECISIONS, 3, 4) == 13


def test_tracking_cycle_leaves_out_held_edges():
    assert tracking_cycle(DECISIONS, 0, 1) == 2
    assert tracking_cycle(DECISIONS, 1, 1) == 2
    # edge 2 changes sign against edge 1, which the path does not take at held = 2
    assert tracking_cycle(DECISIONS, 2, 1) == 5
    assert tracking_cycle(DECISIONS, 5, 1) == 6


def test_tracking_cycle_swapped_decisions():
    assert tracking_cycle([1 - value for value in DECISIONS], 3, 4) == 13


@pytest.mark.parametrize("decisions, held, halvings", [
    (DECISIONS, 3, 5), (DECISIONS, 14, 1), ([0] * 20, 0, 1), (DECISIONS[:-1] + [2], 3, 1),
    (DECISIONS[:-1] + [0.5], 3, 1), (DECISIONS, -1, 1), (DECISIONS, 3, 0), ([], 0, 1)])
def test_tracking_cycle_too_few_changes_or_bad_input_raises(decisions, held, halvings):
    with pytest.raises(WaveformError):
        tracking_cycle(decisions, held, halvings)


# CHECK RUN

CHECK_STATIC = -20e-12


def test_check_figures(cases):
    figures = check_figures(cases / "check_good.txt", 12, CHECK_STATIC)
    assert figures["check_count_errors"] == 0
    assert figures["check_count_min"] == figures["check_count_max"] == 12
    assert figures["check_start_ps"] == pytest.approx(100.0, abs=1e-3)
    assert figures["check_end_ps"] == pytest.approx(4.0, abs=1e-3)
    assert figures["check_correction_pct"] == pytest.approx(96.0, abs=1e-3)
    assert figures["check_first_early"] == 0
    assert figures["power_mw"] == pytest.approx(9.0, abs=1e-6)


def test_check_miscount(cases):
    figures = check_figures(cases / "check_miscount.txt", 12, CHECK_STATIC)
    assert figures["check_count_errors"] == 1
    assert figures["check_count_max"] == 13


def test_check_wrong_divide(cases):
    assert check_figures(cases / "check_good.txt", 10, CHECK_STATIC)["check_count_errors"] == 9


def test_check_not_late_raises(cases):
    with pytest.raises(WaveformError):
        check_figures(cases / "check_good.txt", 12, 200e-12)


@pytest.mark.parametrize("name", ["check_truncated.txt", "loop_short.txt"])
def test_check_bad_record_raises(cases, name):
    with pytest.raises(WaveformError):
        check_figures(cases / name, 12, CHECK_STATIC)


def test_check_start_drops_earlier_edges(cases):
    figures = check_figures(cases / "check_good.txt", 12, CHECK_STATIC, cycles=9, start=25e-9)
    assert figures["check_start_ps"] == pytest.approx(70.0, abs=1e-3)
    assert figures["check_count_errors"] == 0


# STEP COMPARISON

def test_compared_errors(cases):
    errors = compared_errors(cases / "check_good.txt", 10)
    expected = [80, 50, 30, 15, 5, -2, -8, -11, -14, -16]
    assert errors * 1e12 == pytest.approx(expected, abs=1e-3)


def test_compared_errors_drop_earlier_edges(cases):
    errors = compared_errors(cases / "check_good.txt", 9, start=25e-9)
    assert errors[0] * 1e12 == pytest.approx(50.0, abs=1e-3)


@pytest.mark.parametrize("name, count", [("check_good.txt", 11), ("check_truncated.txt", 10),
                                         ("absent.txt", 10)])
def test_compared_errors_bad_record_raises(cases, name, count):
    with pytest.raises(WaveformError):
        compared_errors(cases / name, count)


# Reference edges rise at 10, 30, 50 and 70 ns, and the code moves on the falling edges at 20, 40 and
# 60 ns, each move a 200 ps ramp.
CODE_RISES = [10e-9, 30e-9, 50e-9, 70e-9]
CODE_STEPS = [(20e-9, 501), (40e-9, 503), (60e-9, 506)]


def code_record(path, rises=CODE_RISES, steps=CODE_STEPS, end=75e-9):
    t = np.arange(0, end, 50e-12)
    ref_times, ref_levels = [0.0], [0.0]
    for at in rises:
        ref_times += [at, at + 100e-12, at + 10e-9, at + 10.1e-9]
        ref_levels += [0.0, 1.8, 1.8, 0.0]
    code_times, code_levels = [0.0], [500.0]
    for at, code in steps:
        code_times += [at, at + 200e-12]
        code_levels += [code_levels[-1], code]
    ref = np.interp(t, ref_times, ref_levels)
    code = np.interp(t, code_times, code_levels)
    rows = [f"{a:.6e} {b:.6e} {c:.6e}" for a, b, c in zip(t, ref, code)]
    path.write_text("time ref code\n" + "\n".join(rows) + "\n")
    return path


def test_compared_codes_known(tmp_path):
    codes = compared_codes(code_record(tmp_path / "codes.txt"), 4)
    assert list(codes) == [500, 501, 503, 506]


def test_compared_codes_drop_earlier_edges(tmp_path):
    codes = compared_codes(code_record(tmp_path / "codes.txt"), 2, start=25e-9)
    assert list(codes) == [501, 503]


def test_compared_codes_read_ahead_of_the_edge(tmp_path):
    path = code_record(tmp_path / "codes.txt")
    assert list(compared_codes(path, 3, start=25e-9, ahead=9.7e-9)) == [501, 503, 506]
    # 9.9 ns ahead falls on the ramp of each code move
    with pytest.raises(WaveformError):
        compared_codes(path, 3, start=25e-9, ahead=9.9e-9)


def test_compared_codes_read_on_a_register_edge_raises(tmp_path):
    # The second code move lands 1 ns ahead of the edge at 50 ns, so the read falls on its ramp
    path = code_record(tmp_path / "codes.txt", steps=[(20e-9, 501), (48.9e-9, 503)])
    with pytest.raises(WaveformError):
        compared_codes(path, 3)


@pytest.mark.parametrize("count, start", [(5, 0.0), (3, 40e-9), (0, 0.0)])
def test_compared_codes_too_few_edges_raises(tmp_path, count, start):
    with pytest.raises(WaveformError):
        compared_codes(code_record(tmp_path / "codes.txt"), count, start=start)


@pytest.mark.parametrize("name", ["check_good.txt", "check_truncated.txt", "absent.txt"])
def test_compared_codes_bad_record_raises(cases, name):
    with pytest.raises(WaveformError):
        compared_codes(cases / name, 4)


TRANSISTOR = [200, 150, 100, 60, 30, 10, 0, -5, -5, -2, 0]


def shifted(errors, changes):
    errors = list(errors)
    for k, change in changes.items():
        errors[k] += change
    return errors


CODES = [574, 574, 574, 575, 576, 577, 578, 579, 580, 581, 582]


def test_code_mismatch_known():
    assert code_mismatch(CODES, shifted(CODES, {5: 2})) == 2.0
    assert code_mismatch(CODES, shifted(CODES, {0: -1})) == 1.0
    assert code_mismatch(CODES, CODES) == 0.0


@pytest.mark.parametrize("changes", [{2: 1, 9: -3}, {2: -3, 9: 1}])
def test_code_mismatch_picks_the_worst_in_either_order(changes):
    model = shifted(CODES, changes)
    assert code_mismatch(CODES, model) == 3.0
    assert code_mismatch(model, CODES) == 3.0


def test_code_mismatch_shorter_window():
    assert code_mismatch(CODES, shifted(CODES, {8: 4}), cycles=5) == 0.0


@pytest.mark.parametrize("transistor, model, cycles", [
    (CODES[:10], CODES, 10), (CODES, CODES[:10], 10), (CODES, shifted(CODES, {4: float("nan")}), 10),
    (CODES, shifted(CODES, {4: 500}), 10), (shifted(CODES, {1: -600}), CODES, 10), (CODES, CODES, 0)])
def test_code_mismatch_short_or_bad_run_raises(transistor, model, cycles):
    with pytest.raises(WaveformError):
        code_mismatch(transistor, model, cycles)


def test_step_mismatch_known():
    model = shifted(TRANSISTOR, {3: 18})
    assert step_mismatch(TRANSISTOR, model, 180) == pytest.approx(10.0)
    assert step_mismatch(TRANSISTOR, model, -180) == pytest.approx(10.0)


@pytest.mark.parametrize("changes", [{2: 12, 9: -36}, {2: -36, 9: 12}])
def test_step_mismatch_picks_the_worst_in_either_order(changes):
    model = shifted(TRANSISTOR, changes)
    assert step_mismatch(TRANSISTOR, model, 180) == pytest.approx(20.0)
    assert step_mismatch(model, TRANSISTOR, 180) == pytest.approx(20.0)


def test_step_mismatch_leaves_out_the_first_edge():
    model = shifted(TRANSISTOR, {0: 500})
    assert step_mismatch(TRANSISTOR, model, 180) == 0.0


def test_step_mismatch_catches_half_response_and_swapped_sign():
    half = TRANSISTOR[:1] + [e / 2 for e in TRANSISTOR[1:]]
    assert step_mismatch(TRANSISTOR, half, 150) == pytest.approx(50.0)
    swapped = TRANSISTOR[:1] + [-e for e in TRANSISTOR[1:]]
    assert step_mismatch(TRANSISTOR, swapped, 150) == pytest.approx(200.0)


def test_step_mismatch_shorter_window():
    model = shifted(TRANSISTOR, {8: 90})
    assert step_mismatch(TRANSISTOR, model, 180, cycles=5) == 0.0


@pytest.mark.parametrize("step", [0.0, float("nan")])
def test_step_mismatch_bad_step_raises(step):
    with pytest.raises(WaveformError):
        step_mismatch(TRANSISTOR, TRANSISTOR, step)


@pytest.mark.parametrize("transistor, model", [(TRANSISTOR[:10], TRANSISTOR), (TRANSISTOR, TRANSISTOR[:10]),
                                               (TRANSISTOR, shifted(TRANSISTOR, {4: float("nan")}))])
def test_step_mismatch_short_or_bad_run_raises(transistor, model):
    with pytest.raises(WaveformError):
        step_mismatch(transistor, model, 180)


# LOGIC POWER

def test_logic_power(cases):
    assert logic_power(cases / "logic_power.txt") == pytest.approx(0.412, abs=1e-9)


def test_logic_power_blank_lines_and_spaces(cases, tmp_path):
    path = tmp_path / "logic_power.txt"
    path.write_text("\n" + (cases / "logic_power.txt").read_text().replace("logic", "  logic") + "\n")
    assert logic_power(path) == pytest.approx(0.412, abs=1e-9)


@pytest.mark.parametrize("name", ["absent.txt", "logic_power_commented.txt", "empty.txt"])
def test_logic_power_missing_raises(cases, name):
    with pytest.raises(WaveformError):
        logic_power(cases / name)


@pytest.mark.parametrize("old, new", [
    ("0.412", "0.4l2"),
    ("0.412", "nan"),
    ("0.412", "0"),
    ("0.412", "-0.412"),
    ("logic_power_mw = ", "logic_power_mw "),
    ("logic_power_mw", "logic_power_uw"),
    ("0.412\n", "0.412\nlogic_power_mw = 0.5\n"),
    ("0.412\n", "0.412 mW\n"),
])
def test_logic_power_garbled_raises(cases, tmp_path, old, new):
    path = tmp_path / "logic_power.txt"
    text = (cases / "logic_power.txt").read_text()
    assert old in text
    path.write_text(text.replace(old, new))
    with pytest.raises(WaveformError):
        logic_power(path)


COLDSTART = """lock_us = 14.52
band = 9
trim = 15
%Error: model/ring.sv:40: period = 1.9 ns outside its range
lock_drops = 0
code_mean = 517.25
static_phase_ps = -6.5
failures = 1
done
"""


def test_model_output():
    values, steps = model_output(COLDSTART)
    assert values == {"lock_us": 14.52, "band": 9, "trim": 15, "lock_drops": 0, "code_mean": 517.25,
                      "static_phase_ps": -6.5, "failures": 1}
    assert steps == []


def test_model_output_steps():
    values, steps = model_output("step 0 210.5 578\nstep 1 160 578\nstep 2 -3.25e1 579\nfailures = 0\ndone\n")
    assert steps == [(210.5, 578), (160.0, 578), (-32.5, 579)]
    assert values == {"failures": 0}


@pytest.mark.parametrize("text", [
    "",
    COLDSTART.replace("done\n", ""),
    COLDSTART.replace("code_mean = 517.25", "code_mean = 517.2x"),
    COLDSTART.replace("failures = 1\n", ""),
    COLDSTART.replace("band = 9", "band = 9\nband = 10"),
    COLDSTART.replace("static_phase_ps = -6.5", "static_phase_ps = nan"),
    "step 0 210.5 578\nstep 2 160 578\nfailures = 0\ndone\n",
    "step 1 210.5 578\nfailures = 0\ndone\n",
    "step 0 21O.5 578\nfailures = 0\ndone\n",
    "step 0 210.5\nfailures = 0\ndone\n",
    "step 0 210.5 578.5\nfailures = 0\ndone\n",
    "step 0 210.5 5x8\nfailures = 0\ndone\n",
    "step 0 210.5 578 1\nfailures = 0\ndone\n",
])
def test_model_output_garbled_raises(text):
    with pytest.raises(WaveformError):
        model_output(text)

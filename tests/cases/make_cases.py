#!/usr/bin/env python3
"""Generates the wrdata test cases in this folder. Rerun it after a change and commit its output."""
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
VDD = 1.8
EDGE = 100e-12

# LOOP CASE
REF_PERIOD = 20e-9
REF_FIRST = 12e-9
REF_COUNT = 25
LOOP_END = 505e-9
ACQUIRE_PS = [400, 250, 120, 90]
LOCK_PS = [37, 52, 37, 37, 80, 37, 37, 22, 37, 37, 37, -6, 37, 37, 37, 37, 37, 37, 37, 37]
IDLE_CURRENT = 1e-3
START_CURRENT = 5e-3  # until START_END, outside the lock window
START_END = 60e-9
SPIKE_CURRENT = 20e-3  # triangle on every reference fall, 1 pC each

# CHECK-RUN CASE
# Ten reference edges with the feedback late by CHECK_STATIC_PS plus CHECK_PS, and a ring of
# CHECK_DIVIDE cycles in each feedback period, one more in period CHECK_EXTRA of the miscount case.
CHECK_FIRST = 10e-9
CHECK_STATIC_PS = -20
CHECK_PS = [100, 70, 50, 35, 25, 18, 12, 9, 6, 4]
CHECK_DIVIDE = 12
CHECK_EXTRA = 4
CHECK_END = 215e-9
CHECK_CURRENT = 5e-3
RING_SWING = 0.2
RING_EDGE = 20e-12

# I/Q CASE
IQ_PERIOD = 2e-9
IQ_FIRST = 0.25e-9
IQ_LAG_DEGREES = 93
IQ_END = 16.4e-9

# DUTY CASE
DUTY_PERIOD = 1e-9
DUTY = 0.48
DUTY_FIRST_FALL = 0.08e-9
DUTY_FIRST_RISE = 0.6e-9
DUTY_END = 8.9e-9


def rise(times, values, at):
    times += [at - EDGE / 2, at + EDGE / 2]
    values += [0.0, VDD]


def fall(times, values, at):
    times += [at - EDGE / 2, at + EDGE / 2]
    values += [VDD, 0.0]


def square(rises, falls, end, start_high=False):
    times, values = [0.0], [VDD if start_high else 0.0]
    for at, kind in sorted([(at, rise) for at in rises] + [(at, fall) for at in falls]):
        kind(times, values, at)
    times.append(end)
    values.append(values[-1])
    return np.array(times), np.array(values)


def write(name, columns, end):
    grid = np.unique(np.concatenate([times for times, _ in columns.values()]))
    grid = grid[(grid >= 0) & (grid <= end)]
    names = ["time"] + list(columns)
    table = [grid] + [np.interp(grid, times, values) for times, values in columns.values()]
    lines = [" ".join(f"{name:>14}" for name in names)]
    lines += [" ".join(f"{value: .7e}" for value in row) for row in zip(*table)]
    text = "\n".join(lines) + "\n"
    (HERE / name).write_text(text)
    return text


def write_text(name, text):
    (HERE / name).write_text(text)


def cut_mid_row(text, fraction):
    at = text.index("\n", int(len(text) * fraction)) + 1
    return text[:at + 6]


def keep_before(text, end):
    lines = text.splitlines()
    kept = [line for line in lines[1:] if float(line.split()[0]) < end]
    return "\n".join([lines[0]] + kept) + "\n"


def loop_case():
    ref_rises = REF_FIRST + REF_PERIOD * np.arange(REF_COUNT)
    ref_falls = ref_rises + REF_PERIOD / 2
    errors = np.array(ACQUIRE_PS + LOCK_PS) * 1e-12
    fb_rises = ref_rises[1:] + errors
    fb_falls = fb_rises + REF_PERIOD / 2

    current_times = [0.0, START_END, START_END + EDGE]
    current_values = [START_CURRENT, START_CURRENT, IDLE_CURRENT]
    for at in ref_falls:
        current_times += [at - EDGE / 2, at, at + EDGE / 2]
        current_values += [IDLE_CURRENT, IDLE_CURRENT + SPIKE_CURRENT, IDLE_CURRENT]
    current_times.append(LOOP_END)
    current_values.append(IDLE_CURRENT)

    return write("loop_good.txt", {
        "ref": square(ref_rises, ref_falls, LOOP_END),
        "fb": square(fb_rises, fb_falls, LOOP_END),
        "i_vdd": (np.array(current_times), np.array(current_values)),
    }, LOOP_END)


def iq_case():
    i_rises = IQ_FIRST + IQ_PERIOD * np.arange(int(IQ_END / IQ_PERIOD) + 1)
    i_rises = i_rises[i_rises < IQ_END - EDGE]
    q_rises = i_rises + IQ_LAG_DEGREES / 360 * IQ_PERIOD
    q_rises = q_rises[q_rises < IQ_END - EDGE]
    return write("iq_good.txt", {
        "i": square(i_rises, i_rises + IQ_PERIOD / 2, IQ_END),
        "q": square(q_rises, q_rises + IQ_PERIOD / 2, IQ_END),
    }, IQ_END)


def duty_case():
    rises = np.arange(DUTY_FIRST_RISE, DUTY_END, DUTY_PERIOD)
    falls = np.concatenate(([DUTY_FIRST_FALL], rises + DUTY * DUTY_PERIOD))
    falls = falls[falls < DUTY_END - EDGE]
    return write("duty_good.txt", {
        "v(clk_out)": square(rises, falls, DUTY_END, start_high=True),
    }, DUTY_END)


def check_case(extra=None):
    ref_rises = CHECK_FIRST + REF_PERIOD * np.arange(len(CHECK_PS))
    fb_rises = ref_rises + (np.array(CHECK_PS) + CHECK_STATIC_PS) * 1e-12
    ring_rises = []
    for index, (start, stop) in enumerate(zip(fb_rises[:-1], fb_rises[1:])):
        count = CHECK_DIVIDE + (index == extra)
        ring_rises += list(start + (np.arange(count) + 0.3) * (stop - start) / count)
    ring_rises = np.array(ring_rises)
    period = REF_PERIOD / CHECK_DIVIDE
    ring_times, ring_values = [0.0], [-RING_SWING]
    for at in ring_rises:
        ring_times += [at - RING_EDGE / 2, at + RING_EDGE / 2, at + period / 2 - RING_EDGE / 2,
                       at + period / 2 + RING_EDGE / 2]
        ring_values += [-RING_SWING, RING_SWING, RING_SWING, -RING_SWING]
    ring_times.append(CHECK_END)
    ring_values.append(-RING_SWING)
    # early falls at the first falling reference edge and stays low: the feedback is late
    early = square([], [ref_rises[0] + REF_PERIOD / 2], CHECK_END, start_high=True)
    name = "check_good.txt" if extra is None else "check_miscount.txt"
    return write(name, {
        "ref": square(ref_rises, ref_rises + REF_PERIOD / 2, CHECK_END),
        "fb": square(fb_rises, fb_rises + REF_PERIOD / 2, CHECK_END),
        "i_vdd": (np.array([0.0, CHECK_END]), np.array([CHECK_CURRENT, CHECK_CURRENT])),
        "early": early,
        "ring": (np.array(ring_times), np.array(ring_values)),
    }, CHECK_END)


def fault_cases(text):
    lines = text.splitlines()
    header, rows = lines[0], lines[1:7]

    def join(body):
        return "\n".join(body) + "\n"

    write_text("empty.txt", "")
    write_text("no_header.txt", join(rows))
    write_text("two_rows.txt", join([header] + rows[:2]))
    write_text("garbled.txt", join([header] + rows[:3] + [rows[3].replace("e-", "e-O", 1)] + rows[4:]))
    write_text("ragged.txt", join([header] + rows[:3] + [rows[3].rsplit(" ", 1)[0]] + rows[4:]))
    write_text("time_reversed.txt", join([header] + rows[:2] + [rows[3], rows[2]] + rows[4:]))
    write_text("time_repeated.txt", join([header] + rows[:3] + [rows[2]] + rows[3:]))
    fields = header.split()
    write_text("no_singlescale.txt", join(
        [" ".join(fields + fields)] + [row + " " + row for row in rows]))


def main():
    loop = loop_case()
    write_text("loop_truncated.txt", cut_mid_row(loop, 0.6))
    write_text("loop_short.txt", keep_before(loop, 250e-9))

    check = check_case()
    check_case(CHECK_EXTRA)
    write_text("check_truncated.txt", cut_mid_row(check, 0.5))

    iq = iq_case()
    write_text("iq_truncated.txt", cut_mid_row(iq, 0.5))
    write_text("iq_short.txt", keep_before(iq, 2.4e-9))

    duty = duty_case()
    write_text("duty_truncated.txt", cut_mid_row(duty, 0.5))
    write_text("duty_short.txt", keep_before(duty, 1.5e-9))

    fault_cases(duty)


if __name__ == "__main__":
    main()

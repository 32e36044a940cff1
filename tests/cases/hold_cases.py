#!/usr/bin/env python3
"""Generates the hold bench's wrdata test cases in this folder. Rerun it after a change and commit its output."""
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
VDD = 1.8
EDGE = 100e-12

# REFERENCE STOP CASE
# The reference toggles until its last fall at 60 ns, fb sets dn at 70 ns, and hold_q crosses
# mid-supply at 100 ns. vprop droops to -300 mV while dn is set, decays with a 2 ns time constant
# after hold, and carries a 4 mV bump at 130 ns.
REF_EDGES = [10e-9, 20e-9, 30e-9, 40e-9, 50e-9, 60e-9]
DN_SET = 70e-9
HOLD_AT = 100e-9
STOP_END = 220e-9
DROOP = -0.3
DECAY = 2e-9
BUMP_AT = 130e-9
BUMP = 4e-3
BUMP_WIDTH = 2e-9

# POWER-UP CASE
# en_q crosses mid-supply at 1.1 us; the tail current ramps from 0 at 2.0 us to 1 mA at 3.0 us, so
# it reaches 90% at 2.9 us.
EN_AT = 1.1e-6
RAMP_START = 2.0e-6
RAMP_END = 3.0e-6
FINAL = 1e-3
POWERUP_END = 16e-6
DRIFT = 0.01 / 1e-6  # unsettled case: 1% a microsecond


def edge(at, low_to_high):
    times = [at - EDGE / 2, at + EDGE / 2]
    return times, ([0.0, VDD] if low_to_high else [VDD, 0.0])


def square(edges, end, start_high=False):
    times, values = [0.0], [VDD if start_high else 0.0]
    level = start_high
    for at in edges:
        more_times, more_values = edge(at, not level)
        times += more_times
        values += more_values
        level = not level
    times.append(end)
    values.append(values[-1])
    return np.array(times), np.array(values)


def write(name, grid, columns):
    names = ["time"] + list(columns)
    table = [grid] + list(columns.values())
    lines = [" ".join(f"{name:>14}" for name in names)]
    lines += [" ".join(f"{value: .7e}" for value in row) for row in zip(*table)]
    (HERE / name).write_text("\n".join(lines) + "\n")


def ref_stop(dn_edges):
    grid = np.unique(np.concatenate([np.arange(0, STOP_END, 0.25e-9), [STOP_END]]))
    hold = np.interp(grid, *square([HOLD_AT], STOP_END))
    ref = np.interp(grid, *square(REF_EDGES, STOP_END))
    dn = np.interp(grid, *square(dn_edges, STOP_END))
    up = np.zeros_like(grid)
    deviation = np.where(grid < DN_SET, 1e-3, DROOP * np.clip((grid - DN_SET) / (HOLD_AT - DN_SET), 0, 1))
    after = grid >= HOLD_AT
    deviation[after] = DROOP * np.exp(-(grid[after] - HOLD_AT) / DECAY)
    deviation += BUMP * np.clip(1 - np.abs(grid - BUMP_AT) / BUMP_WIDTH, 0, None)
    return grid, {"hold_q": hold, "ref_clk": ref, "up": up, "dn": dn, "deviation": deviation}


def powerup(drift=0.0):
    grid = np.unique(np.concatenate([np.arange(0, POWERUP_END, 20e-9), [POWERUP_END]]))
    en = np.interp(grid, *square([EN_AT], POWERUP_END))
    hold = np.full_like(grid, VDD)
    tail = FINAL * np.clip((grid - RAMP_START) / (RAMP_END - RAMP_START), 0, 1)
    tail *= 1 + drift * np.clip(grid - RAMP_END, 0, None)
    return grid, {"en_q": en, "hold_q": hold, "tail": tail}


def main():
    write("hold_ref_stop.txt", *ref_stop([DN_SET, HOLD_AT + 0.5e-9]))
    write("hold_ref_stop_no_dn.txt", *ref_stop([]))
    write("hold_powerup.txt", *powerup())
    write("hold_powerup_unsettled.txt", *powerup(DRIFT))
    text = (HERE / "hold_powerup.txt").read_text().splitlines()
    (HERE / "hold_powerup_truncated.txt").write_text("\n".join(text[:400]) + "\n" + text[400][:20] + "\n")


if __name__ == "__main__":
    main()

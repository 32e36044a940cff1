# One decision value at ss_hot with the tracking step at 1/64 LSB

The settling run now tracks at 1/64 LSB, the register's reset value, where it tracked at 1/32 LSB before. At ss_hot the `loop` bench (`signoff sim` of this tree alone, settling run with behavioural oscillator and divider, other blocks schematic) locked with 9.66 ps of largest error and 2.40 ps rms of hunting, but `early` read late over all of the last 20 cycles, so `early_values` was 1 and the project row `settle_decisions` (at least 2 values over the last 20 cycles) was missed.

The loop is locked and hunting, not holding its preset. Over the last 80 cycles `early` read late for 21 cycles, early for 29, then late for the last 30, while the integral code dithered between 522 and 523. At half the step the limit cycle's one-sided runs are about twice as long as the 22 cycles seen at 1/32 LSB (R31). The run at tt met the row only because its last 20 cycles caught a change of sign; its runs were 16, 22, 31 and 11 cycles long.

| Corner | Tracking step | One-sided runs over the last 80 cycles | `early_values`, last 20 |
|---|---|---|---|
| tt | 1/64 LSB | 16, 22, 31, 11 (the first and last cut by the window) | 2 |
| ss_hot | 1/64 LSB | 21, 29, 30 (the first and last cut by the window) | 1 |

A window of 20 cycles cannot tell a limit cycle with runs of 30 cycles from a held loop. `integral_path` raises the step after a one-sided run of 32 cycles, so the runs stay near that length. The row stays missed at ss_hot in this tree. Its window would have to cover at least two of these runs (for example the hunting window of 40 cycles, over which both values were seen at tt and at ss_hot), which is a change to a project row and is not made here.

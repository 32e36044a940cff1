# Settling run: a closer start does not shorten it

CI must make room for a fault rerun of the whole model bench at three corners (about 24 CPU minutes), and the loop bench was to come down from about 60 to 45 CPU minutes over its three corners. Its settling run is most of it, so we tried to start that run closer to lock and to cut its cycles. Neither the start code nor the start lag moves the tracking edge far enough, and the settling run keeps its 150 cycles and its 5 ns start lag.

## Where the time goes

`signoff sim` of the `loop` bench on this tree, one corner at a time with at most one other run on the machine (schematic blocks and extracted core, settling run with behavioural oscillator and divider):

| Part | tt, 5 ns lag | tt, 1.5 ns lag | ff_cold, 1.5 ns lag |
|---|---|---|---|
| Model's block fits | 1.92 | 1.53 | 1.66 |
| Fit runs, two of 22 ns | 0.51 | 0.33 | 0.63 |
| Settling run, 150 compared cycles | 11.4 | 11.4 | 12.3 |
| Align run | 1.20 | 1.08 | 2.65 |
| Check run | 4.18 | 3.85 | 8.96 |
| Model's locks and step | under 0.01 | under 0.01 | under 0.01 |
| Whole bench | 19.2 | 18.2 | 26.2 |

Figures in CPU minutes. At ff_cold the align and check runs take about twice the CPU of tt's for each time point (60 against 30 ms in the check run, 8964 against 7769 points), while the settling run takes 9.3 against 8.7 ms. So the transistor ring on the extracted core costs more Newton work at ff_cold, and that is why ff_cold's bench is the dearest. We did not trace it further.

## What we tried

- The settling run started from the model's lock code in the start band instead of the ring deck's start code. The model's ring takes `f_point` at the start code, so the model locks on that code to within 0.25 LSB (515.0 at tt against 515, 447.75 at ff_cold against 448). The start is then the same code, and this gains nothing.
- The start lag went from 5 ns to 1.5 ns, which gives 1164 ps at the first compared edge at tt and 1144 ps at ff_cold, over twice the 500 ps of `lock_start_error`.

The 1.5 ns runs gave at tt a tracking edge of 115 against 122, a lock error of 9.03 against 5.34 ps, a static phase of -6.04 against -4.63 ps and 1.91 against 1.27 ps rms of hunting, with the same settled code to 0.3 LSB (510.2 against 509.9). At ff_cold the tracking edge was 89.

## Why the run cannot be shorter

The integral step halves at each change of sign of `early`, and the runs between changes grow as the step falls:

| Run | Changes of sign after the 12 held edges (compared edge) | Tracking edge |
|---|---|---|
| tt, 5 ns lag | 16, 40, 55, 71, 91, 122 | 122 |
| tt, 1.5 ns lag | 21, 36, 52, 70, 92, 115 | 115 |
| ff_cold, 1.5 ns lag | 23, 34, 48, 58, 75, 89 | 89 |

At tt the last four halvings take 15 to 31 cycles each whatever the start, so the tracking step comes after edge 100. The hunting row reads the last 40 cycles, which must lie on the tracking step, so a run of fewer than about 160 cycles at tt would read the schedule's last halvings even more than the 150-cycle run does (pending row `loop-hunting-window`). A smaller lag only moved the tracking edge by 7 cycles and made no cycle of the run redundant, so the start lag went back to 5 ns.

## What is left

The final runs of this tree took 19.2, 18.2 and 29.7 CPU minutes at tt, ss_hot and ff_cold, 67.1 in all, with other runs sharing the machine (CI's run on b7827d9 read 60.6). That is well above the target of 45. Reaching it needs one of these, none of which is in the bench alone:

- A tracking schedule that reaches 1/64 LSB sooner, for example fewer halvings in the settling run's host or a halving that does not wait for a change of sign, which is a change to `sim/loop_host.sv` or `rtl/integral_path.sv`.
- A check run that places its first compared edge without the align run, which would save 1.2 to 2.7 CPU minutes a corner. The reference would have to come from the deck's own ring edges after the release.
- Less Newton work in the transistor decks at ff_cold.

## The model bench

The model bench took 8.04, 7.63 and 8.74 CPU minutes at tt, ss_hot and ff_cold (`signoff sim` of this tree, extracted core). At tt the block fits took 2.79 of them, the 24 model runs 1.37 and the two noise runs of the model 0.27. The rest, about 3.6, is the noise budget's source runs, most of it the impulse sensitivity run (30 kicks, about 2.3 minutes of wall time) and the ring's proportional step (about 0.7). That step is the block fits' own proportional step on the same circuit at the same lock point, run 200 ns past the step instead of 60 ns and at another time step, so one run shared within the bench would save about 0.7 CPU minutes a corner and move the budget's pole a little. Fewer kicks would save more but change the budget's figures. Both are in the noise budget's code, which this work did not change. The block fits and the model runs are what the rows read, and we found nothing there to cut.

# One decision value in the settling run's last 20 cycles at tt

After the replica's compensation moved across its load (note "Replica loop oscillating in the low bands"), the CI run of 64ca38e read `early_values` = 1 at tt, against the `settle_decisions` row's 2, while the loop was locked: 6.48 ps of largest error and -4.15 ps of static phase over the last 20 cycles, and 1.43 ps rms of hunting over the last 40. ss_hot and ff_cold read 2.

The sampler's decisions at the compared edges of the settling run at tt, as lengths of the runs of one value from edge 0 (12 held edges of 0 first, then the integral path halves its step at each change of sign):

| Run | Runs of 0 and 1, alternating | Sixth change of sign after the held edges |
|---|---|---|
| 9d9c410, rerun here (replica compensated on `vbp`) | 12, 16, 15, 18, 19, 27, 41, 2 | edge 148 |
| 64ca38e (CI run) | 12, 17, 14, 17, 24, 37, 29 | after edge 150 |
| 64ca38e, 190-cycle settling run (`LOOP_CYCLES=190`) | 12, 17, 14, 17, 24, 37, 42, 27 | edge 163 |

Each halving of the integral step lengthens the one-sided runs, from 14 to 18 cycles early in the schedule to 37 to 42 at 1/32 LSB, so near tracking a 20-cycle window holds a change of sign only when one happens to fall in it. The earlier design passed by two edges. The capacitor moved the fitted replica pole from 45.6 to 59.3 MHz and the start code from 554 to 555 at tt, which shifted the schedule by a few edges. A longer run does not cure it, as the 190-cycle run shows.

The row stands in `signoff/pending`. A mend belongs to the integral path's tracking schedule, whose late arrival at tt `loop-hunting-window` already lists, and it is not made here.

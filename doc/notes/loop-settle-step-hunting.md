# Settling run: a cheaper time step moves the hunting row

CI must find about 10 CPU minutes over its three corners for the flow bench. The loop bench is the largest command bench, and its settling run is most of it, so we measured where the bench's time goes at tt and tried to shorten what its figures allow. The settling run's time step can be made about half as costly with no loss of accuracy in its pull-in, but in lock the loop then hunts more, and the hunting row at tt reads 3.84 ps against 3. The step is not changed, and the settling run's length cannot be cut either.

## Where the time goes

`signoff sim` of the loop bench at tt, this tree, extracted core, one run at a time with other runs on the machine (load average 1.5 to 3):

| Part | CPU minutes |
|---|---|
| Model's block fits, bias start run included | 1.55 to 1.87 |
| Fit runs, two of 22 ns | 0.54 to 0.62 |
| Settling run, 150 compared cycles | 14.3 to 14.7 |
| Align run | 1.25 to 1.30 |
| Check run | 4.9 to 5.5 |
| Model's cold starts and step | under 0.01 |
| Whole bench | 22.8 to 23.7 (22.9 to 23.9 wall minutes) |

The settling run writes 78467 time points. The 40 ps cap sets almost every step (about 520 a reference cycle), although the behavioural oscillator leaves the deck quiet between the edges.

## Step control

We ran the first 0.4 µs of the bench's settling deck at tt (compared edges 0 to 17, the pull-in from 4662 ps while the integral path is held) by hand with the bench's start-up file, each setting against a run with a 20 ps cap:

| Step control | Time points | CPU seconds | Largest difference from the 20 ps run, edges 0 to 17 |
|---|---|---|---|
| trtol 7, 20 ps cap | 20719 | 257 | |
| trtol 7, 40 ps cap (the bench) | 10806 | 112 | 7.3 ps |
| trtol 1, 200 ps cap | 5146 | 104 | 2.7 ps |
| trtol 1, 500 ps cap | 4219 | 64 | 3.2 ps |

With the trtol of 1 that the XSPICE bridges set when `xtrtol` is not given, the error control shortens the step at the edges (21 ps at the median) and lets it grow to the cap between them. That takes about 150 points a reference cycle in lock, and the pull-in stays closer to the 20 ps run than the bench's own step does.

## Whole settling runs

| Run | CPU minutes | Tracking edge | Lock error | Static phase | Hunting rms (peak) | `early` values | Settled code |
|---|---|---|---|---|---|---|---|
| trtol 7, 40 ps (the bench) | 14.7 | 122 | 5.34 | -4.63 | 1.27 (3.09) | 1 | 509.9 |
| trtol 7, 40 ps, 190 cycles, start lag 5 or 4.9 ns | 16.7, 17.1 | 122 | 11.08 | -8.78 | 1.69 (3.61) | 1 | 510.33 |
| trtol 7, 20 ps | 27.1 | 111 | 5.24 | -3.37 | 1.48 (3.22) | 2 | 510.08 |
| trtol 1, 500 ps | 6.86 | 127 | 6.64 | +4.12 | 3.84 (8.09) | 1 | 509.95 |
| trtol 1, 500 ps, 190 cycles | 7.39 | 127 | 6.36 | -4.95 | 3.45 (6.35) | 1 | 510.28 |
| trtol 1, 500 ps, 190 cycles, start lag 4.9 ns | 8.07 | 130 | 7.56 | -6.08 | 4.16 (6.21) | 1 | 510.28 |
| trtol 7, 40 ps, start lag 1.5 ns (1164 ps at the first edge) | 14.7 | 115 | 9.03 | -6.04 | 1.91 (3.54) | 1 | 510.2 |

Figures in ps over the last 20 (lock) and 40 (hunting) cycles, settling run at tt, oscillator and divider fitted to the extracted core, other blocks schematic. The tracking edge is the compared reference edge of the sixth change of sign of `early` after the 12 held edges, from which the integral step is 1/64 LSB. The whole bench with the 500 ps step took 15.4 CPU minutes against 23.7, and its check run and step comparison changed only through the settled code. The check run started from code 504 in both, 0.3 ps later against its reference, and removed 63.7% of its lag against 68.5%, and the step comparison read 10.7% against 16.4%.

## Cause

The gain schedule reaches its tracking step at edges 111 to 130 in these runs, while the hunting window of a 150-cycle run opens at edge 110. So the window holds the last halvings and 20 to 39 cycles of the tracking step, which is less than one period of the tracking limit cycle, whose one-sided runs last about 30 cycles (doc/notes/loop-decisions-track64.md). The 150-cycle runs with the 40 ps and 20 ps steps end with 4.1 and 6.2 ps peak to peak after their tracking edges.

With the bench's step, the 190-cycle runs from start lags of 5 and 4.9 ns give the same lock to 0.01 ps. Their phase swings 10.1 ps peak to peak after the tracking edge, and every 40-cycle window there reads 1.69 to 2.60 ps rms. With the 500 ps step the two start lags give two trajectories, which swing 13.0 and 14.2 ps peak to peak after their tracking edges (edges 127 and 130), with windows of 2.71 to 3.99 and 2.71 to 4.40 ps. In the first of them the limit cycle holds the phase near +3.7 ps for 29 cycles and near -5 ps for the next 24.

So the 500 ps step follows the pull-in, but both of its trajectories hunt more in lock than the bench's step does. The cause of that was not traced. The row at tt also depends on where the window falls in the limit cycle. With the bench's step it holds at every window placement seen here, and its margin there is 0.4 ps at the worst.

## What was done

- The settling run keeps its 40 ps cap and trtol of 7, and its 150 cycles. A shorter run would put more of the gain schedule in the hunting window, and a start lag of 1.5 ns moves the tracking edge by only 7 cycles.
- The bench prints `tracking_edge`, so a run shows how much of its hunting window lies on the tracking step.
- The `int_dac_step` bench was not changed. With a 200 ps cap in place of 100 ps it took 117 CPU seconds against 181 at tt, but `kick_ps` moved from 3.141 to 3.383 and `dither_error_lsb` from -1.066 to -0.473. Its settle and hold cycles (one and two) are the least that its figures accept, and a shorter dither would average fewer cycles.

Another step control for the settling run must be judged on the limit cycle in lock over whole periods, not on the pull-in. Only tt was run. ss_hot and ff_cold were not run with either step.

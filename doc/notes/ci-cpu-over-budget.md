# CI's CPU minutes over 200

CI's run on a clean clone of 132638b printed 245.7 CPU minutes for `signoff run signoff/almquad.toml` and 4.9 for the drawn core, 250.6 in all, against the 200 that keep a 2-core machine within CI's 120 minutes. The CI run on d8fb63e printed 193.9 for a design whose benches did the same work apart from this change's additions.

## Cause

The additions are small: the flow bench took 5.6 CPU minutes, the ring bench's points at the lock window's edges about 0.6 over the three corners (helper runs of the ring bench), and the logic bench 0.04 more. The rest is the machine. Bench by bench, the same work took longer than in the run on d8fb63e:

| Bench | d8fb63e (tt, ss_hot, ff_cold) | 132638b | Ratio |
|---|---|---|---|
| `loop` | 24.3, 22.9, 32.5 | 31.0, 28.9, 41.1 | 1.27 |
| `model` | 7.7, 7.4, 8.2 | 9.9, 9.3, 9.8 | 1.24 |
| `noise` | 4.0, 3.8, 3.9 | 5.6, 5.9, 6.4 | 1.50 |
| `hold` | 1.3, 1.2, 1.4 | 1.6, 1.8, 2.1 | 1.43 |
| `duty` (30 runs) | 35.5 | 40.5 | 1.14 |
| `int_dac_step` | 3.9, 3.7, 4.5 | 3.9, 3.7, 4.6 | 1.00 |

Every figure of these benches came out the same, so the work was the same. The noise bench alone at tt on the idle machine took 4.65 CPU minutes (`signoff sim` of the CI clone), against 5.6 in the CI run with every core busy and 4.0 on d8fb63e's machine. So this machine is about 16% slower than that one for one run, and about 20% slower again when all eight cores are loaded. The `int_dac_step` runs, which ran while the machine was fully loaded too, show no slowdown, and why they differ was not traced.

## What would make room

One cut keeps every figure: the noise bench's sources were simulated twice at each corner, once by the noise bench and once by the model bench's noise run, which calls the same code at the same lock point. The model bench now prints the budget's lines (`model.budget_*`), the noise rows read them there, and the sign-off configuration no longer lists the noise bench, whose figures came out the same from both (`signoff sim` of each at tt on 4869c41, 9.577, 3.334, 6.123 and 6.404 ps, and the CI run on 4869c41 at every corner). That saves 17.9 CPU minutes of the run on 132638b.

The CI run on 4869c41 then printed 194.9 and 3.8 CPU minutes, 198.7 in all, with the loop bench at 23.9, 22.4 and 31.7 against 31.0, 28.9 and 41.1 on 132638b for the same work. The machine was less loaded in that run, so the figure stands just under 200 and can move by a fifth with the machine.

The other candidates, in order of size:

- The settling run's step: trtol 1 and a 500 ps cap halve its cost (7.8 CPU minutes a corner at tt), but the hunting row then reads 3.84 ps at tt against 3. The hunting window first needs to hold whole periods of the tracking limit cycle.
- The duty bench's 30 runs (40.5 CPU minutes) are set again with the buffer's new converter.

The CI run on b7827d9, the same work with the noise bench out of the configuration, printed 159.1 and 3.9 CPU minutes, 163.0 in all, with the loop bench at 17.9, 16.9 and 25.8.

## The run with the gain by ratios

CI's own run on 0e4459c (nothing else on the machine, 8 cores) printed 205.5 CPU minutes for `signoff/almquad.toml` and 4.1 for `signoff/quad_core.toml`, 209.6 in all. Against 163.0 on b7827d9:

| Part | b7827d9 | 0e4459c | Why |
|---|---|---|---|
| `loop`, three corners | 60.6 | 71.4 | the same settling and check runs; the figures of the `signoff sim` runs of the same commit were identical at 19.4, 18.2 and 28.5 |
| `model`, three corners | 22.7 | 23.8 | |
| Pump fault's rerun | a DC deck | about 24 | the fault now fails the `crossover` row, so the fault check reruns the model bench at every corner, two at a time |
| `duty`, 30 runs | 33.5 | 39.3 | the self-biased converter has more devices and each decision waits for its inputs to settle |
| `out_buffer_step`, three corners | about 2 | about 7 | the step deck waits 12 cycles for the coupling caps |

We did not shorten the settling run (its last halvings of the integral step take 15 to 31 cycles each at tt, doc/notes/loop-settle-closer-start.md) or the duty search (30 steps a period moved the duty by up to 0.15%). The next CI run, on 7aef642 with the same benches, printed 192.4 and 3.6, 196.0 in all, under the 200; the two runs differ by 14 minutes with nothing else on the machine, so the budget holds by less than that spread.

## CI run of 7380705

CI's own run of 7380705 (`.ci/run` on a clean clone, empty HOME, nothing else on the machine) printed 181.3 CPU minutes for the whole PLL and 1.9 for the drawn core, 183.2 in all. By bench (tt, ss_hot, ff_cold): loop 17.6, 15.9 and 24.0, model 7.3, 6.9 and 7.9, ring 4.6, 4.2 and 5.7, int_dac_step 2.5, 2.3 and 2.9, hold 0.9, 1.0 and 0.9, duty 38.1 for 30 samples, flow 4.3, logic 0.2. The drawn core's new fault reads the extraction again in place of rerunning the quadrature bench, and the duty bench's stepped comparator clock kept its cost, while the flow at 38% utilization routes in 4.3 CPU minutes. The faults took 889 s of the run's wall time.

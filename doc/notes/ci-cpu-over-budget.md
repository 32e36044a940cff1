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

## CI's run of 3a4b05c: over CI's 7200 s

CI's run of 3a4b05c did not finish within its 7200 s. It was in the fault check when it stopped, after three duty runs at ff_cold had already run past their 6-minute time-out.

### Cause

The machine. The same work took about 2.4 times the CPU time of CI's run of 7380705: the hold bench at tt alone read 2.17 CPU minutes (`signoff sim`, nothing else running) against 0.9 there, and in a CI run of 64ca38e on this machine, eight runs at once, `int_dac_step` took 6.8, 6.1 and 8.1, `hold` 2.5 to 2.6 and the flow 8.6, against 2.5, 2.3, 2.9, 0.9 to 1.0 and 4.3, for benches whose circuits did not change. The loop bench, at 55 to 78 wall minutes a corner, sets the run's length, and three things made it longer still:

- signoff starts the benches in the order of the rows of the locked limits, so the loop benches start only once the 30 duty runs have started: 19 minutes into the spec stage in a `.ci/run` of 3a4b05c on a clean clone here, which shared the machine with other runs at its start;
- the pump fault's check reran the whole model bench (14 to 20 wall minutes a corner on this machine) at every corner, two at a time, so the fault check took about two model runs end to end;
- the drawn core's and the replica loop's configurations ran after the PLL's.

### What was done

- The loop bench's block fits go three at a time (`tools/together.py`), and its oscillator's two fit runs go beside them: 2.3 wall minutes at tt in place of about 7 under load. Each run writes its own files, so no figure moves; a model bench at ff_cold gave the same figures in two runs, and a loop bench run of 44 cycles at tt went through every run. The model bench keeps one run at a time, so as not to take cores from the loop runs beside it.
- The crossover rows come from the `model_gain` bench: the model's lock point searches, tail runs and full-scale tail runs alone, with the same arithmetic (`proportional_gain`), 2.2 wall minutes a corner. Its crossovers at ff_cold equal the model bench's `fit_crossover` figures (2.184, 2.103, 2.07 MHz). The pump fault now reruns this bench, and still fails the crossover row, 93.66 to 117.8% off, in 2.4 to 2.7 wall minutes a corner.
- `tools/run_signoff.sh` runs the two small configurations beside the PLL's.
- Each bench's `minutes` is about three times its wall minutes in the CI run of 64ca38e on this machine, whose duty runs at ff_cold took up to 5.3 of their 6 minutes.

Nothing was cut from a bench, and no row, corner or sample was dropped. The settling run's step stays as it was (doc/notes/loop-settle-step-hunting.md).

The small configurations first ran beside the PLL's with every core (d56b29b); their quadrature and replica loop runs then shared the machine with the PLL's eight runs and ran past their time-outs, so they now run on one core each.

### CI's run of 1e126ea

`.ci/run` on a clean clone of 1e126ea, empty HOME, nothing else on the machine, took 90 wall minutes: about 2 to build and test, 83.5 for the PLL's spec stage and 4.4 for its fault check. The two small configurations ended inside that time, beside it. The loop benches started 21.5 minutes into the spec stage, and the loop at ff_cold took 62.5 wall minutes: 3 for the fits, 32.1 CPU minutes for the settling run, 4.8 for the align run and 19.6 for the check run. Every row's figure came out as in CI's run of 64ca38e, the crossover rows included.

It printed 489.5 CPU minutes for the PLL, 4.6 for the drawn core and 3.6 for the replica loop, 497.7 in all, against the 200 of the budget. By bench at tt, ss_hot and ff_cold: loop 46.3, 44.6 and 63.5; model 20.5, 19.4 and 22.2; model_gain 4.3, 3.8 and 5.8; ring 14.0, 13.0 and 17.5; int_dac_step 7.1, 8.0 and 10.7; hold 3.0, 3.0 and 3.2; duty 122.8 for its 30 runs; flow 8.5; logic 0.4. The same work was 183.2 CPU minutes in CI's run of 7380705. Runs side by side seem to cost more CPU time each on this machine (the model bench at tt took 24 CPU minutes with its runs three at a time in a `signoff sim` that shared the machine with two other runs, against 18 one at a time in the CI run of 64ca38e), which is one more reason the model bench keeps one run at a time. The budget of 200 CPU minutes is not met on this machine. Halving the CPU means halving the settling run's cost or the duty bench's 30 runs, and the settling run's cheaper step moves the hunting row (above). Neither was done.

### CI's run of fbb06ad

`.ci/run` on a clean clone of fbb06ad, empty HOME, nothing else on the machine, took 99 wall minutes, with 92.3 for the PLL's spec stage and 3.5 for its fault check, and printed 541.6, 4.3 and 3.3 CPU minutes, 549.2 in all. The duty bench's tracking windows took its 30 runs from 138.2 CPU minutes (CI's run of 89dcb19) to 148.0. The same 30 runs took 122.8 CPU minutes in CI's run of 1e126ea, and the benches that this change left alone took 1 to 22% more CPU than there with the same figures (loop 8%, model 14 to 16%), so the machine's own spread is larger than the change. The loop at ff_cold took 67.2 wall minutes and set the wall time.

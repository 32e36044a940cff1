# Band decision in half counts, and the tracking step of 1/64 LSB

The tracking Ki falls from 1/32 to 1/64 LSB a cycle, the value sized for an integral corner of 0.15 of the crossover. With only that change the logic bench failed three cases (model with the real RTL, run of this design).

## Band edge: a tie at two counts

At N = 8 with the target 1.7% below band 2, band 2 read 66 (65.14 true) and band 1 read 62 (61.12 true). Both were two counts off 64, so the tie kept the lower band and acquisition had 234 codes to slew. The extra halving step of the smaller Ki took lock past 20 µs. The cause is the count itself, which is short of the phase moved in its window by anything between -1 and 1 count, so two candidates can read the same distance from 64 when one is 1.1 and the other 2.9 counts away.

Fix:

- Each window also keeps the sampler's decision at its two ends. It tells which half of its period the feedback was in, so twice the count plus the start decision less the end decision is the phase moved in half counts, within half a count. The last two candidates are compared in these half counts.
- The successive approximation already counts the code above the final lower candidate (it is always the last trial that read fast), so that count is kept and the extra window at the next code up is dropped. The search is one window shorter, 1.4 µs.

The same case then locked at band 2 in 15.9 µs, and the worst lock over the cold start, band edge, mode change, reference and duty cases was 17.0 µs (run of this design before the start code below).

A feedback edge that falls within a few picoseconds of a window's end can be counted while the sampler still reads the feedback low, or the other way round, and that end is then off by up to three quarters of a count. With the bench's band tolerance tightened from two counts to one as a trial, four runs with different seeds passed and in a fifth one band-edge case of 27 chose the lower band for this reason (N = 10, below band 4, band 3 chosen 3.79% off where band 4 was 1.70%). The tolerance stays at two counts.

## Drift: one-sided runs of 64

The drift ramp of 6.41% over 20000 cycles is about 0.016% a microsecond, as fast as the tracking step of 1/64 LSB moves the ring on its own. The loop followed it with the run boost of `integral_path`, but its one-sided runs reached 44 to 64 cycles, and `lock_detect` dropped lock on the run of 64 in two of the four drift cases, and in none to two of them with four other seeds of the bench's random draws. At 1/64 LSB the model bench's noisy locked run also dropped lock on one-sided runs of 64, for 326 cycles.

Fix: the loss-of-lock run (LOCK_CFG[7:0]) defaults to 128, twice the runs that the tracking limit cycle reached at 1/64 LSB with the model's noise, as R31 asks of the rule. The frequency step of 4% then drops lock after 128 cycles instead of 66, Ki returns to its acquisition value at once and the loop relocks in 9.3 µs. All four drift cases held lock with six seeds of the bench's random draws. The model bench at tt (model fitted to schematic block runs, run of this design) then gives no lock drop in its noisy locked run of 131072 cycles with the integral path live, none in its drift runs, and a worst cold start of 15.18 µs.

## Acquisition after the search

The search's residual now also sets the start code of acquisition (see the note on the end bands), so the slew after the search is a fraction of what it was. In the last logic bench run of this design the worst cold start is 15.47 µs, the worst band edge 16.71 µs and the worst relock after a mode change 15.74 µs.

# Loss of lock: an offset the tracking step cannot take up, and slips

## Offset after a long one-sided run

The logic bench forces `early` in lock with alternating one-sided runs of up to 30 cycles. With the run lengths drawn independently, 535 early against 467 late decisions moved the integral code down by 2.1 LSB at the tracking step of 1/32 LSB a cycle, and the phase to -62 ps while the proportional path held the loop. After the force the loop read late for 64 cycles while it climbed back, and `lock_detect` dropped lock on the 64-cycle run. Any sudden offset above about 2 LSB (0.04% of frequency) did the same. With paired runs, as the limit cycle makes them, the case passed.

Fix: while tracking, a one-sided run of 32 cycles doubles Ki every 4 cycles, twice at most, and the next change of sign returns it to the tracking step. The run after a boosted one doubles once at most. Raising the step up to the acquisition Ki, or to four times the tracking step on every run, left the loop hunting in runs of 50 to 60 cycles, because the loop's delay of about 10 cycles makes the larger step overshoot. The limit cycle's runs stay at 23 cycles or less in lock, so the boost never acts there. With the boost, offsets of ±0.04% were held at every N and parameter set (18 of 18), and ±0.07% in 8 of 18.

## No slip detection

A 15% frequency step in lock, beyond the ±12% integral range, made the loop slip about one feedback edge every 20 reference cycles. The decisions stayed balanced and the code inside its window, so `lock` stayed high for the whole case with `clk_out` at 724.7 ps against 766.7 ps allowed.

Fix: `lock_detect` toggles a flip-flop on every feedback edge and samples it on the falling reference edge through two flip-flops. Two equal samples in a row are a slip, which drops lock. A slip also sends the sequencer to walk the band with the integral code at mid-code, as a rail does, because the code may never reach a rail while the loop slips. The step case then loses lock eight cycles after the step and relocks in 10.1 µs, and ramps of ±15% over 100 cycles lose lock on the slip with every period in lock within the limit. No slip was flagged in any other case.

## What is still missed

With the 15% as a single step, the first 112 `clk_out` periods after the step are already short while `lock` is still high, so the case fails the model's period assertion and stays listed. We traced it in a copy of the logic bench that runs the 15% step case alone (model with the real RTL, 112 failures as in the full bench). The step falls on a rising reference edge with the feedback edge on it.

| Event after the step | Time (ns) | Short periods ended by then |
|---|---|---|
| First `clk_out` period, 724.6 ps against 766.7 ps | 0.725 | 1 |
| First feedback edge | 17.39 | 24 |
| First rising reference edge | 20.00 | 27 |
| Fourth feedback edge, 0.48 ns after the falling reference edge at 70 ns | 70.48 | 96 |
| Last short period (766.1 ps) | 82.66 | 112 |
| Fifth feedback edge | 88.82 | 112 |
| Falling-edge sample that holds two feedback edges in one period | 90.00 | 112 |
| `lock` falls | 140.00 | 112 |

The proportional path stretches the feedback period from 17.39 to 18.34 ns over the first five edges, so after 82.66 ns the periods are long enough and the rest of the case passes.

## Why no detector on these clocks gets under 112

Until the first feedback edge after the step, nothing that the logic receives differs from lock. A detector clocked by the feedback clock therefore lets at least 24 short periods pass, and one clocked by the reference at least 27.

After that the logic has two kinds of evidence:

- The bang-bang decisions read early from the first reference edge on. In lock the tracking limit cycle makes one-sided runs of up to 23 cycles, and the early_runs case holds lock through forced runs of 30, so four early decisions in a row are no fault. A detector that dropped lock on them would drop it in lock as well.
- The order of the feedback edges against the falling reference edges, which lie half a period from them in lock. This is the slip, a phase error of 10 ns. It is first reached at 70.48 ns and can first be sampled at 88.82 ns in the feedback domain or 90 ns in the reference domain, both after the last short period. Even a detector with no latency after its sample leaves the count at 112.

Counting feedback edges in each half reference period does not help, because in lock the feedback edge sits on the rising reference edge, so a window that ends there reads 0 or 1 at random, and windows between falling edges are the slip detector itself. A count of a ring-rate clock would need a new clock into the logic, and against its own ±1 of alignment it would still need about two reference periods, some 55 short periods (estimate from the traced periods, not simulated).

So 0 failures cannot be reached with `lock_detect` clocked by the reference or by the feedback clock, and 112 is the best figure. It would take a detector that sees the 7% shortening of `clk_out` within its first period.

## Attempt: slip seen half a period sooner

The second synchroniser flop of the feedback toggle moved to the rising reference edge, which leaves it half a period to resolve, and the slip went to the sequencer without its register. The logic bench (`signoff sim` of this design with the change in place, model with the real RTL) gave 112 failures, all in the 15% step case, with every other case passing and 0 unknown bits in the reset test. `lock` fell at 120 ns instead of 140 (8 to 7 cycles), and the ±15% ramps lost lock at 68 and 59 cycles instead of 69 and 60. The count did not move, so the change was not kept.

## Attempt: early slip in the feedback domain

A toggle on each falling reference edge was resolved over half a feedback period (first flop on the rising feedback edge, second on the falling one). Two equal samples in a row, a feedback period with no falling reference edge, cleared a two-flop synchroniser in the reference domain whose output gated the `lock` pin. `lock` then fell at the sixth feedback edge, 107.5 ns after the step, and the step case still had 112 failures. The same flag fires when the reference stops, so in the six reference-loss cases `lock` fell two to three feedback cycles after the stop with `hold` still low, which the bench counts as a failure (118 in all, logic bench, `signoff sim` of this design with the change in place, model with the real RTL). The change was not kept.

## Slip flagged at the release

With slip detection in place, the loop bench's check run at tt (`signoff sim` of this design, logic built with the tracking step from the first cycle) walked the band 80 ns after the release and lost its feedback edges. The divider stops while `load` is high, and the feedback toggle waits two feedback edges after reset, so the samples taken across the release compared equal just as `lock_detect` was enabled.

Fix: a slip counts only after seven cycles of enable, well past the three samples that one comparison spans. A 250 ns run of the same check deck then released once and walked no band, and the loop bench at tt met every loop row.

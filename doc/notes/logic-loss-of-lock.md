# Loss of lock: an offset the tracking step cannot take up, and slips

## Offset after a long one-sided run

The logic bench forces `early` in lock with alternating one-sided runs of up to 30 cycles. With the run lengths drawn independently, 535 early against 467 late decisions moved the integral code down by 2.1 LSB at the tracking step of 1/32 LSB a cycle, and the phase to -62 ps while the proportional path held the loop. After the force the loop read late for 64 cycles while it climbed back, and `lock_detect` dropped lock on the 64-cycle run. Any sudden offset above about 2 LSB (0.04% of frequency) did the same. With paired runs, as the limit cycle makes them, the case passed.

Fix: while tracking, a one-sided run of 32 cycles doubles Ki every 4 cycles, twice at most, and the next change of sign returns it to the tracking step. The run after a boosted one doubles once at most. Raising the step up to the acquisition Ki, or to four times the tracking step on every run, left the loop hunting in runs of 50 to 60 cycles, because the loop's delay of about 10 cycles makes the larger step overshoot. The limit cycle's runs stay at 23 cycles or less in lock, so the boost never acts there. With the boost, offsets of ±0.04% were held at every N and parameter set (18 of 18), and ±0.07% in 8 of 18.

## No slip detection

A 15% frequency step in lock, beyond the ±12% integral range, made the loop slip about one feedback edge every 20 reference cycles. The decisions stayed balanced and the code inside its window, so `lock` stayed high for the whole case with `clk_out` at 724.7 ps against 766.7 ps allowed.

Fix: `lock_detect` toggles a flip-flop on every feedback edge and samples it on the falling reference edge through two flip-flops. Two equal samples in a row are a slip, which drops lock. A slip also sends the sequencer to walk the band with the integral code at mid-code, as a rail does, because the code may never reach a rail while the loop slips. The step case then loses lock eight cycles after the step and relocks in 10.1 µs, and ramps of ±15% over 100 cycles lose lock on the slip with every period in lock within the limit. No slip was flagged in any other case.

## What is still missed

With the 15% as a single step, the first 112 `clk_out` periods after the step, about four reference cycles, are already short while `lock` is still high. No detector clocked at 50 MHz can drop `lock` before the first of them, so the case fails the model's period assertion and stays listed.

## Slip flagged at the release

With slip detection in place, the loop bench's check run at tt (`signoff sim` of this design, logic built with the tracking step from the first cycle) walked the band 80 ns after the release and lost its feedback edges. The divider stops while `load` is high, and the feedback toggle waits two feedback edges after reset, so the samples taken across the release compared equal just as `lock_detect` was enabled.

Fix: a slip counts only after seven cycles of enable, well past the three samples that one comparison spans. A 250 ns run of the same check deck then released once and walked no band, and the loop bench at tt met every loop row.

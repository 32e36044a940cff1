# Duty tracking put each chop state's code on clk_out

After its chopped search, `duty_trim` tracked in bursts, once every 1024 reference cycles while `lock` was high. A burst applied the chop state 0 code for one decision in chop state 0 and stepped it, then the chop state 1 code in chop state 1, and then the mean of the pair. Each chop code sits where its own chop state's decision flips, one comparator offset from 50%, so for 320 ns in every 20.5 µs `clk_out` carried the detector's offset in full.

## Cause

The design review's fix for the chopped comparator (use the mean of the two codes, in tracking too) held for the search's result but not for the bursts. No bench read the duty at the codes the bursts apply. The duty bench and the `duty_trimmed` row read the mean code only, and the logic bench read 256 cycles after lock, before the first burst, with the model's design step of 0.26% a code. At that step the chop codes of a 25 mV offset stay inside the row (48.57 to 51.43%). The buffer's real step at 1.2 GHz is about three times larger, 0.78% a code at tt between codes 8 and 24 (duty bench search windows, pooled over 10 samples) and 1.2 to 1.7% at ss_hot (CI's run of 89dcb19).

Row `duty_tracking` reads the duty at every code that tracking applies (the search's mean and two bursts at 1.2 GHz, the detector's own mismatch offset). With the old bursts it read 48.70 to 52.17% at tt over 10 samples and missed in two, 52.17% and 51.62%, each at a chop state 0 code one above its search's code, while the same samples trimmed to 49.68 to 50.48% (`signoff sim` of the duty bench at tt, extracted core). The logic bench's cases with the buffer's step and ±25 mV of offset read 768 cycles outside the row in each case, at 51.88% worst.

## Fix

A burst now keeps the mean on the buffer and only flips the chop. When the decisions of the two chop states agree, both chop codes step by one the same way and the mean moves with them, and when they disagree nothing moves. The search is unchanged, so its mean still cancels the comparator's offset. The duty bench with the same 10 samples now reads 49.67 to 50.48% at tt, every burst window within 0.033% of the sample's trimmed duty, and in every burst the two decisions disagreed. At ss_hot and ff_cold it reads 49.72 to 51.20% and 49.67 to 50.77% (`signoff sim` of f8bb4c5), and four ss_hot samples and one ff_cold sample moved their code, so the stepping ran on transistors too. At ss_hot three of them stepped back on the next burst, because a code there moves the duty by 1.2 to 1.7%, more than the offset of those detector samples.

The cost is a dead band. A drift of the duty after the search is not corrected until it passes one comparator offset from 50%, plus the drift between two bursts. With a burst every 1024 cycles, a 2.5% drift over the ring drift case's 20000-cycle ramp with 25 mV of offset read 48.41% in the logic bench. The bursts now run every 256 cycles, which is free because a burst no longer moves the code, and the two drift cases read 51.41% and 48.58% at worst with the code following the drift. At the detector's 25 mV budget this leaves 0.09% to the row, so a detector over that budget can let a slow drift reach the row's edge before tracking moves.

The no-mean fault now replaces the mean at the search's end and after each burst, because the first burst would otherwise put the mean back within 256 cycles. A second fault puts the old bursts back and fails the logic bench's duty group with 4 checks.

# Calibration error at the end bands

`band_search` flagged a rail only when band 0 counted 72 or more, or band 31 counted 56 or fewer, in a 64-cycle window. The lock window of codes 64 to 959 moves the ring by only 0.898 to 1.102 of its mid-code frequency at the highest K_f (0.97), so a ring between about 9% and 12.5% off at an end band was neither locked nor flagged.

## What failed

We added logic-bench cases with the ring at band 0 fast (N = 8) and at band 31 slow (N = 12) by 10.5, 11 and 12% at mid-code, nominal parameters. With the old logic four of the six gave no `cal_error` within 20 µs (logic bench, model with the real RTL, run of this design). The trace showed why: acquisition started at mid-code, the loop slipped cycles because the proportional path cannot pull in 10%, the slips toggled `early` so Ki fell to the tracking step in about 2 µs, and the slip in tracking walked the band back to the same end band. Nothing ever reached a rail.

## Fix

- A rail, or the code settled past the lock window while tracking, in band 0 below the window or in band 31 above it, goes straight to the error state. No band is left to walk to on that side.
- A slip tells nothing of the ring's side, so it still walks the band. If a walk that followed a rail or a slip ends on the end band it began at, and the walk's own count at mid-code reads the ring beyond that band, the sequencer raises `cal_error`.
- The count thresholds come from the lock window's reach at K_f = 0.97. A count at band 0 of 73 or more (beyond 64 / 0.898 = 71.3 plus the count's own error of one) or at band 31 of 57 or fewer (below 64 / 1.102 = 58.1 less one) is flagged at once.

## Start code from the search's residual

With the fix, the case 9% fast at band 0 with K_f = 0.97 still locked, but only after 22.2 µs, because acquisition had to slew 364 codes from mid-code at one LSB a cycle. The mirror case, 9% slow at band 31 with K_f = 0.97, never acquired: the loop slipped as above, and the walk then ended on band 31 and raised `cal_error` for a ring that the lock window can reach (the lock code is 940).

The search now leaves its residual (the chosen band's count in half counts) to the sequencer, which starts acquisition 32 codes a half count away from mid-code, clamped to the lock window. A half count is 1/128 of frequency, 34 to 42 codes over K_f from 0.97 to 0.80, so the start falls a few codes past the lock code at most and short of it otherwise. Both 9% cases then lock, in 15.4 and 15.6 µs. The start code at 10.5 to 12% off lies at the window's edge, where the loop settles outside the window, which the first rule catches.

## Result

| Case | Result |
|---|---|
| Band 0 fast by 10.5, 11, 12% (N = 8) | `cal_error` at 14.71, 14.71, 13.65 µs, `lock` low |
| Band 31 slow by 10.5, 11, 12% (N = 12) | `cal_error` at 12.60, 10.50, 10.50 µs, `lock` low |
| Band 0 fast by 9%, K_f = 0.97 (N = 8) | lock in 15.41 µs at band 0, code 149 |
| Band 31 slow by 9%, K_f = 0.97 (N = 12) | lock in 15.61 µs at band 31, code 940 |

These come from the logic bench run of this design (model with the real RTL). The two earlier cases (ring at 0.45 and 1.6 times its range) still raise `cal_error` from the count, at 10.53 and 12.63 µs.

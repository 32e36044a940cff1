# Lock time-out from a reference that leaves out edges

The bring-up's lock time-out case needs a fault that keeps `lock` from being declared while neither `cal_error` nor `ref_dead` is raised. We found one in the model with a reference that leaves out one rising edge in a fixed number (the harness holds `ref_clk` low for that period), as a reference receiver with too little input swing would.

## Cause

`lock_detect` samples the feedback toggle on the falling reference edge, so a missing pulse puts two feedback edges in one sampled period, which it counts as a slip once tracking. The sequencer answers a slip by walking the band, and then goes through divider load, phase settle and acquisition again before tracking resumes. Lock needs 64 clean tracking cycles. The dead-reference watch needs 16 feedback cycles with no reference edge, and a gap of one missing pulse lasts about 60 ns, so `ref_dead` never rises. The walks stay in the middle bands, so `cal_error` never rises either.

## Runs

Both runs are at N = 10 with the nominal model, in a copy of the bring-up harness that prints each change of state, band and `lock`, with the `lock_timeout` case given a time-out of 400 µs (neither copy is committed).

- One edge in 100 left out: lock rises three times in the first 55 µs, and each time the next gap drops it (at 38.3, 46.3 and 54.3 µs). With a time-out of 400 µs the driver returned ok at 54.75 µs, and `lock` was low again when the case read it. The model counted 57 `clk_out` periods in lock as too short at those gaps, which is a false alarm of its own (below).
- One edge in 50 left out: with a time-out of 400 µs the driver returned the time-out code, with no lock and no error on the way. The trace repeats every 7 µs: a walk between bands 10 and 9 (3.4 µs), load, phase settle and acquisition (2.7 µs), then 37 to 39 cycles of tracking before the next gap is taken for a slip. The `lock_timeout` case uses this setting and returns the time-out code after 40.45 µs with `lock` low.

## Model assertion with a missing edge

The model's check of the shortest `clk_out` period in lock scales its limit by the last measured reference period, which a missing rising edge doubles. For one reference period after the gap every normal `clk_out` period (1.03 ns at N = 10) is flagged against a limit of 1.84 ns. The assertion is only wrong for a reference with missing edges, which no other bench applies, and the `lock_timeout` case never locks, so it counts no failure there. The model was not changed.

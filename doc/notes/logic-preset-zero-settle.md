# Preset start with no bias settle: the divider released in mode 2

The loop bench's host and the model bench's preset start write TIMING with a bias settle of 0, the search bypassed and the mode written during reset. At N = 8 and 10 the divider was released in mode 2 (N = 12), and the model bench's step case stopped with "the divider was released in mode 2, not in the mode written". CI runs N = 12 only, and the default settle of 140 cycles hid it in the logic bench's cold starts.

## Cause

The mode synchroniser (`mode_meta`, `mode_sync` and the stability compare against `mode_last`) was reset by `code_rst_n` to mode 2, as the `mode` register is. After reset it read as a stable mode 2 for its first three cycles, so SETTLE adopted mode 2, and with the settle at 0 it left to ALIGN on its first cycle. The written mode reached `mode_sync` two cycles later, and PHASE then saw it as a mode change after the divider had been released.

No extra SETTLE cycles are available in the loop bench, because its deck places the reference edges ahead of the release between the host's writes and the releasing edge, which leaves room for a release on the fourth reference edge at most.

## Fix

- `mode_meta` and `mode_sync` have no reset. They are clocked by the two reference edges that release `code_rst_n`, so the mode written during reset is in `mode_sync` on the first cycle out of reset.
- That first cycle (`first_cycle`, reset by `code_rst_n`) counts as stable, so SETTLE adopts the written mode on the edge on which it leaves. A mode written during reset is static like the other configuration fields, so the compare is not needed there. A write that lands on the release itself is taken up later as a mode change, as before.
- SETTLE leaves only once `code_rst_n` is high, because the reference-domain and code reset synchronisers can release a cycle apart.

The release edge is unchanged. `sim/preset_levels.sv` gives release edge 4 at N = 8, 10 and 12, now with the mode bits of each N at release.

## Result

A logic bench case starts the loop from a preset band with the settle at 0 at N = 8 and 10 and checks the mode when `load` falls (model with the real RTL, logic bench runs on this design).

| Case | Before | After |
|---|---|---|
| N = 8, settle 0 | released in mode 2, lock 7.03 µs | released in mode 0, lock 5.43 µs |
| N = 10, settle 0 | released in mode 2, lock 6.79 µs | released in mode 1, lock 4.69 µs |

The bench's failures stay at the 112 of the 15% frequency step, and every other case passes as before. The N = 8 cold starts give the same lines. From the second N = 10 cold start on, lock times move by up to 0.7 µs either way. The mode now reaches the free-running divider three reference cycles earlier in the 140-cycle settle, which at N = 8 is exactly two counts of 12 but at N = 10 leaves the divider half a count apart at the search. A changed count moves the lock time, and the sampler's single seeded sequence is then drawn at other edges in every later case. The model bench's step case now runs at N = 8 from band 5 and code 450 (model bench with the real RTL, nominal parameters).

The model bench's step case at N = 8 and 10 no longer stops at the release. The loop bench at tt (`signoff sim` run of this change, extracted core and the other blocks as schematics) gives the same rows as before: lock error 9.064 ps, static phase -6.2 ps, hunting 1.622 ps, model agreement 12.76%, check correction 80.36% and start error 4663 ps, because N = 12 releases on the same edge in the same mode.

`make flow` of this change maps the logic to 3259 cells (3273 before) with 0.243 ns of setup slack at the slow corner and 0.108 ns of hold slack at the fast one (0.323 and 0.118 ns before, on the same flow with the previous sequencer). The worst setup path is still `presetn` into `regs`, which the new placement moved. The logic's power in lock is 2.364 mW against 2.335 mW, and a second loop bench run at tt with it reads 15.21 mW on the power row (12.85 mW of it analog), every other row as above.

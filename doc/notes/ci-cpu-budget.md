# CI past its CPU budget with the flat proportional gain

## What failed

The first clean-clone CI run of the flat-gain design with the step comparison from the settling run's lock code (`.ci/run` on 98888d3, SIGNOFF OPEN) printed 202.4 CPU minutes for `signoff run`, against the 200 that CI must stay under. Its command benches took: loop 30.7, 29.7 and 36.7 at tt, ss_hot and ff_cold; model 10.7, 10.4 and 11.0; ring 6.8, 5.7 and 7.7; noise 5.6, 5.5 and 5.8; `int_dac_step` 3.8, 3.5 and 5.8; hold 1.8, 1.7 and 1.5; logic 0.2. The rest went to the block decks that hold a row and to the faults.

## Cause

- The loop bench's settling run grew from about 11 to 16 to 18 CPU minutes a corner alone when the per-mode pump and the corner-following `icp_ref` were merged (loop bench runs before and after the merge, same 150 cycles and the same number of written points), and the bench now makes two model cold starts. The bench took 24.3, 26.6 and 30.1 CPU minutes alone at tt, ss_hot and ff_cold, and about a fifth more in CI with every bench sharing the cores.
- The new project row `pump_gain` first read its figure from the `cp_filter` deck, whose transient of five PFD and pump paths takes about 2 CPU minutes a corner. The row made CI run that deck at each corner, and the pump fault, aimed at the row, ran it at each corner again: about 13 CPU minutes in all.

## Fix

The pump currents, their matching, the loop resistor and the pump's gain from `icp_ref` moved into a DC deck of their own, `benches/cp_pump.sp`, which takes about 2 CPU seconds a corner; `cp_filter.sp` keeps the phase gain and hold transient, which no row reads, so CI no longer runs it. The fault `cp_filter_pump_double` fails `pump_gain` on the new deck (4.99 against 2.5 to 3.06 at tt).

No corner, row or sample count was dropped. The settling run's slowdown was not looked into further; it is where the next cut should come from.

## Run with the fix

CI on a clean clone of 27c4698 (SIGNOFF OPEN, 8 cores, nothing else running) printed 164.9 CPU minutes for `signoff run` and took 32 wall minutes: loop 24.9, 25.0 and 30.5; model 10.1, 10.1 and 10.4; ring 6.3, 5.3 and 7.5; noise 5.0, 4.9 and 5.7; `int_dac_step` 3.1, 3.0 and 4.2; hold 1.1, 1.4 and 1.5; logic 0.26; the faults 34 s of wall time.

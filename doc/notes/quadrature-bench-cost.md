# Quadrature bench: CPU time on the extracted core

The first deck that ran on the extracted quadrature core took about 14 CPU seconds a run at tt, against about 6 s for one of the 120 runs that the two quadrature rows make in CI. It then read 0.150 deg where a run at 200 steps a cycle read 0.121 deg.

## Causes

- The extracted core has 453 devices and 669 capacitors. At tt one time point took about 4.3 Newton iterations and 5 ms, and at ff_cold about 6.5 iterations.
- The ring needs 69.8 uA of `Iband` for 600 MHz at tt on the extracted core against 48.8 uA on the schematic. The deck's first current came from the schematic, so the search needed a short run and two whole runs of 12 cycles at 50 steps a cycle.
- At exactly 1/50 or 1/40 of the target period, with the ring within 1% of the target, the step grid falls at almost the same place in every cycle. The error of the integration and of the interpolated crossings then does not average out over the measured cycles. On the worst ff_cold sample, averages of four cycles at 1/40 of the period read 2.235 to 2.343 deg against 2.326 deg at 1/200.

## Fix

- The first current comes from a fit through the nominal extracted core's at the three corners' supplies (69.8, 81.2 and 65.4 uA at 1.8, 1.71 and 1.89 V). About half to two thirds of the samples then land within 1% in one run.
- A run settles for three cycles and measures three. It pauses after the first cycle past the settle and goes on only if that cycle is within 1% of 600 MHz, so a search run that misses costs 5.5 cycles instead of 8.
- The step is 1/40.5 of the target period, so the grid moves by about half a step from cycle to cycle. On the same ff_cold sample, averages of three cycles then read 2.294 to 2.316 deg, and the deck read 2.305 deg. On the worst tt sample the deck read 1.699 deg against 1.697 deg from 16 cycles at 1/200 of the period.

With the fix, a sample took 3.4 to 5.6 CPU seconds (signoff sim, 20 samples at each corner, with the cores shared with other runs at a load average near 5). A quarter to a half of the samples at each corner needed a second search run. On the extracted core with its fingers merged (142 transistors in place of 427) a sample took 1.4 to 2.5 CPU seconds in the same runs.

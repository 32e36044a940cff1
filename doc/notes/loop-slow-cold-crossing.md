# Loop bench at the slow-cold crossing

At `ss_cold_low` (ss, -40 °C, 1.71 V, low R and C) the loop bench misses three rows: `hunting` (7.71 ps rms against 3), `settle_decisions` (one value of `early` over the last 20 cycles against 2) and `model_agreement` (32.15% against 20). The sign-off corners meet all three. We ran the bench once more at the crossing and read its settling run, check run and the model's step, and we ran the sampler alone with its decisions swept up and down through its decision point.

## Run

`signoff sim crossings/almquad.toml loop --corner ss_cold_low` on 629834c, extracted core, 19.6 CPU minutes (20.8 wall minutes) with other runs on the machine:

| Part | CPU minutes |
|---|---|
| Model's block fits, bias start included | 3.09 |
| Fit runs of the oscillator path (codes 440 and 504) | 0.52 |
| Settling run, 150 compared cycles | 11.1 |
| Align run | 1.49 |
| Check run | 3.52 |
| Model's preset locks and step | under 0.01 |

Every figure came out as in the crossing run of 0e4459c: `lock_error_ps` 25.67, `static_phase_ps` 16.84, `hunting_rms_ps` 7.711 (11.83 peak), `early_values` 1, `settled_code` 468.5, `model_fit_code` 470.0, `model_code` 468.6, `check_code` 463 in band 13, `step_ps` 191.4, `step_mismatch_pct` 32.15 and `check_correction_pct` 56.93. The bench printed "no tracking edge, 4 changes of sign after edge 12, 6 needed".

## Hunting and the decision count

The settling run never reaches the tracking step. The integral path takes its first decision at edge 12 and halves its step at each change of sign of `early`, and it needs six changes to get from 1 LSB to 1/64 LSB. In 150 cycles it makes four (settling run, behavioural oscillator and divider fitted to the extracted core, other blocks schematic):

| Compared edges at which `early` is read | `early` | Integral step | Phase error (ps) | Code |
|---|---|---|---|---|
| 12 to 18 | late | 1 LSB | -14.7 to 236.0 | 472 to 478 |
| 19 to 46 | early | 1/2 LSB | -60.7 to 25.2 | 479 to 466 |
| 47 to 72 | late | 1/4 LSB | 6.2 to 56.7 | 466 to 472 |
| 73 to 110 | early | 1/8 LSB | 4.6 to 24.3 | 472 to 467 |
| 111 to 149 (end of run) | late | 1/16 LSB | 11.8 to 34.8 | 467 to 470 |

Each decision is taken at the edge before the one at which `early` is read. So the whole hunting window (edges 110 to 149) and the last 20 cycles lie on one run of late decisions at 1/16 LSB, and the figures are the ring-down of the gain schedule, not the hunting at the tracking step. In the CI run on 7aef642 the same schedule reaches its tracking step at edges 148, 112 and 52 at tt, ss_hot and ff_cold (`tracking_edge`), so the sign-off corners make their six changes of sign within the run and the crossing makes four.

The one-sided runs are 26 to 38 cycles long where the proportional path would turn the phase in a few cycles. The reason is the sampler. Over edges 96 to 108 a phase error of 11.9 to 19.4 ps is decided early, and over edges 136 to 148 an error of 11.8 to 18.4 ps is decided late. The decision turns to late only at 25.2 and 24.3 ps (edges 46 and 110) and back to early only at 6.2 ps (edge 72). With one decision point the runs would turn at one phase error inside this band of 19 ps.

### Sampler alone

We ran `bb_sampler` and the PFD with the loads of the model's sampler fit at 50 MHz, the fit's deck with the skew stepped 4 ps a cycle up from 10 to 58 ps at the drivers, down to 6 ps and up again (schematic, corner header of the loop run, 10 ps time-step cap, by hand outside the bench). The skews below are `fb` after `ref` at the sampler's pins.

| Corner | Rising sweeps decide early up to | Falling sweep decides late down to | Skews decided both ways | Decision time 10 ps from the point (sampler fit) | CPU |
|---|---|---|---|---|---|
| `ss_cold_low` | 27.6 ps (both sweeps) | 23.8 ps, then early from 15.8 ps | 23.8 and 27.6 ps | 1745 ps | 4.6 min |
| tt | 8.1 ps | 12.0 ps, then early from 8.1 ps | none | 311.6 ps | 4.5 min |

Only decisions whose StrongARM had split 2 ns after the edge are counted. At tt the decision follows the input alone, with the decision point between 8.1 and 12.0 ps, where the latch did not split within the cycle on the rising sweeps. At `ss_cold_low` the sampler decides by its earlier decisions over at least 23.8 to 27.6 ps, and at 27.6 ps it gave early and then late in two successive cycles with the same input, while the StrongARM split within 277 to 291 ps in each.

A second run at `ss_cold_low` held each skew for three cycles, in 2 ps steps from 9.9 to 33.7 ps at the pins and back to 1.0 ps (same deck, 10.3 CPU minutes):

| Sweep | Early | Not split within the cycle (previous decision kept) | Late |
|---|---|---|---|
| Rising | up to 27.6 ps (first cycle there) | 21.8 ps | from the second cycle at 27.6 ps |
| Falling | from the second cycle at 19.0 ps | 19.0 ps (first cycle) | down to 21.0 ps |

The StrongARM's metastable point lies near 20 to 22 ps, and coming from early decisions the sampler keeps deciding early for 6 ps beyond it, while coming from late decisions it turns at the point itself. The latch's own nodes (`xp`, `xn`, `tail`, `out_m`, `out_p`) stood at the same voltages 50 ps before every edge of both sweeps (1.710, 1.710, 1.082, 1.710 and 1.710 V), and the early decisions at 23.8 to 27.6 ps split within 291 to 368 ps, so they were not metastable. So the history is held outside the StrongARM's precharged nodes, most likely in the SR latch that `out_m` and `out_p` drive, whose load on them depends on its state. That was not isolated further. In the loop, where the phase moves by a few ps a cycle, the band reached down to 6.2 ps. The model's sampler fit sweeps upwards only, so it finds the upper end of this band (`fit_bb_offset_ps` -30.08) and the model has no band, so it locks at a 29.6 ps static phase.

So the hunting and decision rows miss at this crossing because of the circuit. A longer settling run would not meet them. At the tracking step the static phase moves by about 0.14 ps a cycle (about 9 ps an LSB in this run), so it would take over 100 cycles to cross the band of 6 to 25 ps seen in the loop, and a triangle of 19 ps peak to peak is 5.5 ps rms. `bb_sampler` needs a decision that does not follow its history at `ss_cold_low`, with the band under a few ps, and then the bench must be run again at every corner. That is outside the loop bench and the model and is not tried here.

## Step comparison

The check run and the model's step start from band 13 and code 463, six LSB below the moved model's lock code, with the check run's feedback 191.4 ps beyond the model's static phase (edge 0, check run on transistors with the extracted core, model fitted at the crossing):

| Edge | Transistors (ps) | Model (ps) | Difference, % of `step_ps` | Code, both |
|---|---|---|---|---|
| 0 | 221.0 | 221.1 | 0.0 | 463 |
| 1 | 268.1 | 218.0 | 26.2 | 463 |
| 2 | 261.8 | 200.3 | 32.2 | 463 |
| 3 | 225.5 | 181.9 | 22.8 | 464 |
| 4 | 203.8 | 163.9 | 20.8 | 465 |
| 6 | 172.4 | 129.3 | 22.5 | 467 |
| 8 | 142.2 | 96.2 | 24.0 | 469 |
| 10 | 101.4 | 64.1 | 19.5 | 471 |

The miss is made over the first two compared cycles. From edge 3 to edge 10 both records fall by nearly the same slope (17.7 ps a cycle on transistors, 16.8 in the model), and the codes agree at every edge.

The check run holds the loop until edge 0, and until then its ring runs at 597.9 to 598.4 MHz (10 ns windows), as the oscillator fit puts code 463 (598.4 MHz). The moved model's ring at code 463 runs at about 599.4 MHz, so the transistor ring starts about 2000 ppm slower, which is 40 ps a cycle. Over the first cycle after edge 0 the transistor ring averages 598.6 MHz in its first half and 600.0 MHz in its second, and it runs at 600.4 to 600.8 MHz over each cycle from the second on.

The two rings differ at the start code because of the way the model is put onto the settling run's lock code. In lock the transistor filter holds a mean `vprop` offset of 2.20 mV over the settling run's last 40 cycles (1.23 mV at tt in the CI run on 7aef642), which the pump's static current does not explain (6e-14 A with both switches off in the model fit's tail deck), so it comes from the pulses. With the pump held the offset is gone. The model has no such offset, and the move puts its frequency into the model's ring instead, so the model's ring runs faster at every code from the first cycle while the transistor ring only gets there once the pulses have built up the offset.

We tried two model terms in model-only runs of the bench's step case, against this run's transistor record, each moved onto the settled code as the bench does it (model bench built with the term, parameters of this run, outside the project):

| Model term | Moved lock code | `step_mismatch_pct` | Largest at edge |
|---|---|---|---|
| None (the bench's model, which read 32.15% in the bench at 468.6) | 468.50 | 32.35 | 2 |
| Constant leak into the filter, 268 nA (2.20 mV over 8.2 kΩ) | 468.44 | 29.99 | 2 |
| Charge at each PFD reset equal to the same mean, 15.8 µA over the 339 ps reset | 468.47 | 25.15 | 2 |
| The same, 24 µA | 468.44 | 22.07 | 8 |

A constant leak acts from the release, as the model's faster ring did, and gains little, which is what the earlier trial at ff_cold found (note "Step comparison from one band and one code"). A charge carried by the PFD's events behaves like the transistor offset and takes 7.2 points off at the measured size, but even a charge 50% larger leaves the row missed. The rest also lies in the first two cycles (37.3 and 48.0 ps at edges 1 and 2 with the 15.8 µA charge) and was not traced. So the model's proportional path misses a pulse-driven charge of the pump, whose size would have to be fitted from a transistor run of the pump and filter with coincident edges, and the model then needs the loop bench at every corner. That is not done here, and the model is unchanged.

## What stays listed

- `model_agreement` at `ss_cold_low`, 32.15%, made over the first two compared cycles (pending row `crossing-model-agreement`).
- `hunting` and `settle_decisions` at `ss_cold_low`, 7.71 ps and one value, from the sampler's history-dependent decision (pending row `crossing-hunting`).

# Crossing runs

The sign-off corners pair slow process with heat and fast process with cold. The specification's ranges also allow the two crossings, and we run every bench at them once before the corners count as closed:

| Corner | Process | Supply | Temperature | R and C |
|---|---|---|---|---|
| `ss_cold_low` | ss | 1.71 V | -40 °C | low |
| `ff_hot_high` | ff | 1.71 V | 125 °C | high |

`crossings/almquad.toml` is a configuration of its own with these two as its corners, so `signoff` writes each corner's header. It includes `crossings/corners.limits.toml` in place of the locked limits. That file carries the locked rows that a bench here measures, under the locked row's name and with the locked limit: the ring, quadrature (`core_quadrature_error`, 20 mismatch samples at each crossing), loop, model, hold, divider release and `int_dac_step` rows. `lock_typical` and `power`, which the specification holds at tt alone, are left out, and so are the two duty rows. Its benches are those of `signoff/almquad.toml` but the logic and flow benches, which have no process corner, with the noise bench and every block deck added. The configuration lives outside `signoff/`, so CI never runs it. The model and loop benches at both crossings would take CI past its CPU budget.

`make crossings` builds the co-simulated logic, the preset program and the model bench, and then `tools/crossings.sh` runs `signoff sim` for every bench at both corners, as many at once as the machine has cores (`JOBS` sets another count), longest first. Each run lands in `build/crossings/BENCH_CORNER`, and the script prints every row's verdict and fails on a missed row or a bench that gave no figures. A `signoff run` would leave out the block decks, which hold no row. The whole set took 125 CPU minutes and 32 wall minutes with four runs at once, 54 of them in the two loop benches.

## Figures of this design

Every bench of the configuration has now run at both crossings on this design, except the loop, model and duty benches, whose last runs are on 0e4459c, and the `out_buffer` and `out_buffer_step` decks. The runs of 32b9942 were made with `signoff sim crossings/almquad.toml BENCH --corner CORNER`, two at a time, and took 40.0 CPU minutes and 22 wall minutes in all. The blocks of 32b9942 are those of 0e4459c.

| Bench | Commit | CPU minutes, `ss_cold_low` | CPU minutes, `ff_hot_high` | Rows |
|---|---|---|---|---|
| `ring` | 32b9942 | 5.97 | 4.12 | every row met |
| `noise` | 32b9942 | 4.13 | 3.75 | none |
| `int_dac_step` | 32b9942 | 2.52 | 2.43 | `int_dac_kick` missed at both |
| `hold` | 32b9942 | 1.02 | 0.96 | both met |
| `quadrature` (20 samples) | 32b9942 | 0.83 | 0.53 | met |
| Block decks but `out_buffer` and `out_buffer_step` | 32b9942 | 6.97 | 6.75 | `release_spread` met |
| `loop` | 0e4459c | 18.1 and 20.7, corners not recorded | | see below |
| `model` | 0e4459c | 7.5 and 9.5, corners not recorded | | see below |
| `duty` | 0e4459c | | | stopped at `ss_cold_low` |
| `out_buffer`, `out_buffer_step` | not run on this design | | | |

The loop, model and duty benches and the two output buffer decks are still to run on the design that this round merges. Until then their figures below are those of 0e4459c (extracted core, eight runs at once with the sign-off corners' runs of the same benches). The ring bench's figures of 32b9942 are the same as those of 0e4459c to the last digit.

| Row or figure | Limit | `ss_cold_low` | `ff_hot_high` | Run |
|---|---|---|---|---|
| `ring.fmin_mhz`, `ring.fmax_mhz` | at most 400, at least 600 | 293.22, 951.79 | 172.18, 681.05 | `ring` bench, 32b9942 |
| `ring.fmax_window_mhz` | at least 600 | 943.64 | 672.9 | `ring` bench, 32b9942 |
| `ring.overlap_pct` | at least 5 | 8.11 | 12.79 | `ring` bench, 32b9942 |
| Lock band and code for 600 MHz | | 13, 453 | 30, 480 | `ring` bench, 32b9942 |
| `ring.drift_margin_pct` (drift at the lock codes) | at least 1 | 1.753 (1.752) | 4.689 (2.029) | `ring` bench, 32b9942 |
| `ring.load_headroom_mv` | at least 0 | 167.7 | 31.1 | `ring` bench, 32b9942 |
| Proportional-step pole at band 16 | 10 MHz or more | 14.18 | **7.98** | `ring` bench, 32b9942 |
| K_f at N = 8, 10, 12 | | 0.646, 0.605, 0.586 | 0.785, 0.793, 0.794 | `model` bench, block fits, run on 0e4459c |
| Crossover at N = 8, 10, 12 | | 1.689, 1.600, 1.567 MHz | 2.169, 2.218, 2.251 MHz | `model` bench, run on 0e4459c |
| `model.crossover_deviation_pct` | at most 15 | **21.66** | 12.53 | `model` bench, run on 0e4459c |
| `model.bandwidth_mhz`, `model.peaking_db` | 1 to 4, at most 3 | 2.589, 1.311 | 3.915, 1.322 | `model` bench, run on 0e4459c |
| `model.rj_ps` | at most 12 | 9.604 | 9.52 | `model` bench (estimate), run on 0e4459c |
| `model.coldstart_us` | at most 20 | 16.47 | 15.18 | `model` bench, run on 0e4459c |
| `loop.lock_error_ps`, `loop.static_phase_ps` | at most 100, ±40 | 25.67, 16.84 | 4.99, 2.21 | `loop` bench, settling run, run on 0e4459c |
| `loop.hunting_rms_ps`, `loop.early_values` | at most 3, at least 2 | **7.71**, **1** | 1.57, 2 | `loop` bench, settling run, run on 0e4459c |
| `loop.step_mismatch_pct` | at most 20 | **32.15** | 14.11 | check run and the model's step, both from band 13 and code 463 and from band 30 and code 477, run on 0e4459c |
| `loop.check_correction_pct` | at least 50 | 56.93 | 97.66 | `loop` bench, check run, run on 0e4459c |
| Duty at 1.2 GHz, nominal sample, untrimmed and trimmed | | no `clk_out` edge in the probe | 49.47, 49.55% | `duty` bench, run on 0e4459c |

The first runs of the model and loop benches at `ss_cold_low` stopped in the ring fit because the divider tap stopped toggling there on the extracted core; its followers are now wider (doc/notes/tap-slow-cold-follower.md). The duty bench stopped at `ss_cold_low` because the self-biased converter gave no edge within its 9.2 ns probe, and the `out_buffer` deck there gives no edge at trim codes 0 and 31 (pending row `crossing-duty-buffer`). The crossover misses its 15% at `ss_cold_low`, where K_f is lowest (doc/notes/gain-by-ratios.md), and the step comparison and the hunting miss there too; these stand in `signoff/pending`. On 0e4459c the runs took 18.1 and 20.7 CPU minutes for the two loop benches, 7.5 and 9.5 for the model benches and 4.2 and 6.0 for the ring benches.

### Other benches of 32b9942

Every bench of these runs ran to its end and printed its figures at both crossings, so nothing was mended. The `int_dac_kick` row misses at both, by about as much as on the earlier design. Six attempts on `int_dac` are recorded in doc/notes/crossing-int-dac-kick.md, and none was kept, because the one that met the row at both crossings read 10.69 ps at ss_hot. The core's figures come from its extracted netlist, every other block's from its schematic.

| Row or figure | Limit | `ss_cold_low` | `ff_hot_high` | Run |
|---|---|---|---|---|
| `quadrature.error_deg`, worst of 20 samples (row `core_quadrature_error`) | at most 3 | 0.765 | 0.329 | `quadrature` bench, extracted core |
| Q lag over the samples | | 89.24 to 90.71° | 89.67 to 90.24° | `quadrature` bench |
| `int_dac_step.kick_ps` | at most 5 | **5.341** | **6.041** | `int_dac_step` bench |
| `int_dac_step.dither_error_lsb`, `boundary_dnl_lsb` | | -0.388, -0.683 | -0.819, 0.169 | `int_dac_step` bench |
| `hold.ref_stop_mv` | at most 5 | 3.299 | 0.355 | `hold` bench |
| `hold.powerup_us` | at most 5 | 2.898 | 1.953 | `hold` bench |
| `div.release_spread_ps` | at most 1667 | 1458.3 | 1458.3 | `div` deck |
| `noise.rj_ps` (ring, replica, bias chain lines) | | 9.895 (6.25, 6.37, 4.008) | 10.55 (6.918, 6.409, 4.35) | `noise` bench (estimate) |
| Crossover, K_f and pump current in the noise bench | | 1.591 MHz, 0.589, 37.56 uA | 2.277 MHz, 0.797, 49.29 uA | `noise` bench |

The block decks of 32b9942 at the crossings printed these figures.

| Block | `ss_cold_low` | `ff_hot_high` | CPU minutes |
|---|---|---|---|
| `bias_gen` | 26.7 uA at `iband_ref`, 24.0 uA at each other output, 2.48 us from `en` to 90% | 19.8 and 17.2 uA, 2.44 us | 0.02, 0.02 |
| `band_dac` | `Iband` 21.7 to 82.0 uA | 21.9 to 83.3 uA | 0.02, 0.01 |
| `int_dac` | full scale 2.7% low, pole 7.5 kHz | 0.6% low, 5.5 kHz | 0.03, 0.03 |
| `delay_cell` | 164 ps, 441 mV swing | 200 ps, 439 mV | 0.04, 0.04 |
| `doubler` | 1200 MHz, 50.0% duty, 280 mV swing, 1.03 mW | 1200 MHz, 50.0%, 481 mV, 1.27 mW | 0.04, 0.04 |
| `tap` | 49.9% duty, 232.7 ps at 600 MHz | 51.7%, 148.5 ps | 0.03, 0.03 |
| `div2`, `div456` | divide by 2, 4, 5 and 6 | divide by 2, 4, 5 and 6 | 2.40, 2.30 |
| `div` | release spread 1458.3 ps | 1458.3 ps | 0.52, 0.51 |
| `pfd` | 341 ps reset pulse, hold clears DN with no clock | 244 ps, the same | 0.32, 0.30 |
| `cp_filter` | `vprop` 4.6 mV lead, -5.9 mV lag, 5.9 mV on release from hold | 7.4, -4.6 and 2.7 mV | 1.10, 1.07 |
| `cp_pump` | gain 2.691, 46.0 uA up and 48.4 uA down, 8.20 kOhm | 2.750, 50.6 and 51.6 uA, 12.19 kOhm | 0.02, 0.02 |
| `bb_sampler` | decides at 25.3 ps of `fb` delay at its pins | 15.7 ps | 0.88, 0.86 |
| `duty_detector` | threshold 0.63% of duty off 50% | 0.12% | 1.55, 1.52 |

The pump gain lies inside the 2.5 to 3.06 of the project row `pump_gain`, which this configuration does not carry. The up and down currents differ by 5.0% at `ss_cold_low`.

At `ss_cold_low` the CTAT follower of `bias_gen` has only 38 mV between drain and source (`ctat_follower_vds_v`), against 0.55 V at `ff_hot_high` and 0.348, 0.471 and 0.292 V at tt, ss_hot and ff_cold (`signoff sim` of the `bias_gen` deck on 3d507fe). The follower is in triode there, so the CTAT share of the mix is not what it is at the corners. Low R raises the constant-gm current and the follower's Vgs/R current together, and `iband_ref` is 26.7 uA at -40 °C against 18.7 uA at ss_hot's -40 °C point. No row reads it, and the ring rows hold at both crossings.

## What broke and was mended in the first crossing runs

- The model and loop benches stopped at `ss_cold_low` in the sampler fit, whose fixed sweep ended about 7 ps past the decision point there. Every block fit now widens its sweep until it brackets what it measures, up to a physical bound (doc/notes/fit-sweep-bracket.md). At `ss_cold_low` only the sampler fit widened, and the block fits took 4.1 CPU minutes. At `ff_hot_high` every first sweep bracketed, in 2.7 CPU minutes.
- The hold bench's `ref_stop_mv` is a tenth of a millivolt at `ff_hot_high`, which `signoff` reads as a missing unit prefix, so the crossings' hold bench lists it as printed.

The start codes, the fit of the behavioural oscillator and the check run found their codes at both crossings, so the loop bench now runs there as it does at the sign-off corners.

## Figures of the first crossing runs

Every figure below comes from the schematic (no layout is drawn) in the `make crossings` run of this design, with the flat proportional gain, the end-band calibration error and the step comparison through the integral path in. It took 144.6 CPU minutes and 42 wall minutes while other runs shared the cores.

| Row or figure | Limit | `ss_cold_low` | `ff_hot_high` | Run |
|---|---|---|---|---|
| `loop.start_error_ps` | at least 500 | 4665 | 4644 | `loop` bench, settling run (behavioural oscillator and divider fitted at the crossing) |
| `loop.lock_error_ps` | at most 100 | 16.06 | 3.87 | `loop` bench, settling run |
| `loop.static_phase_ps` | ±40 | 12.73 | 2.85 | `loop` bench, settling run |
| `loop.hunting_rms_ps` | at most 3 | **8.90** | 1.14 | `loop` bench, settling run |
| `loop.early_values` | at least 2 | **1** | 2 | `loop` bench, settling run |
| `loop.check_count_errors` | at most 0 | 0 | 0 | `loop` bench, check run (transistors) |
| `loop.check_correction_pct` | at least 50 | 90.0 | 123.5 | `loop` bench, check run |
| `loop.check_first_early` | at most 0 | 0 | 0 | `loop` bench, check run |
| `loop.step_mismatch_pct` | at most 20 | **24.49** | **35.38** | check run and the model's step |
| Check run power | | 9.17 mW | 10.79 mW | `loop` bench, check run |
| `ring.fmin_mhz` | at most 400 | 362.1 | 207.2 | `ring` bench |
| `ring.fmax_mhz` | at least 600 | 1218.3 | 816.8 | `ring` bench |
| `ring.overlap_pct` | at least 5 | 7.52 | 11.98 | `ring` bench |
| `ring.drift_margin_pct` | at least 1 | 3.44 | 6.19 | `ring` bench |
| `ring.load_headroom_mv` | at least 0 | 131.2 | 1.7 | `ring` bench |
| `hold.ref_stop_mv` | at most 5 | 2.50 | 0.14 | `hold` bench |
| `hold.powerup_us` | at most 5 | 2.67 | 2.18 | `hold` bench |
| `div.release_spread_ps` | at most 1667 | 1458.3 | 1458.3 | `div` bench |
| `int_dac_step.kick_ps` | at most 5 | **5.32** | **6.12** | `int_dac_step` bench |
| `noise.rj_ps` (ring, replica, bias chain lines) | | 16.15 (12.25, 9.59, 4.09) | 11.59 (8.19, 6.91, 4.05) | `noise` bench (estimate) |
| `model.crossover_spread_pct` | at most 20 | 7.71 | 4.94 | `model` bench (model fitted at the crossing) |
| `model.bandwidth_mhz` (worst case) | 1 to 4 | 1.79 | 3.86 | `model` bench |
| `model.peaking_db` (worst case) | at most 3 | 1.56 | 1.14 | `model` bench |
| Linear loop at the worst cases, bandwidth and peaking | | 2.23, 1.52 | 4.44, 1.62 | `model` bench |
| `model.rj_ps` | at most 12 | **16.21** | 10.56 | `model` bench (estimate) |
| `model.coldstart_us` | at most 20 | 15.59 | 15.18 | `model` bench |
| Reference cycles with `lock` low in the noise run | | 0 | 0 | `model` bench |

The block decks of that run are replaced by those of 32b9942 above.

## What the first crossing runs left listed

These items come from the first crossing runs; the list of this design is `signoff/pending`.

- The step comparison at both crossings (24.49 and 35.38% against 20), as it was at ss_hot and ff_cold then. The integral codes of the two runs agree at every edge, so the difference is in the phase response. Since this run the model's ring is moved onto the settling run's lock code before the comparison, which took ss_hot from 32.32 to 12.92% (doc/notes/model-step-lock-code.md); the crossings have not been run with it.
- Hunting at `ss_cold_low` (8.90 ps rms against 3, one decision value over the last 20 cycles). The proportional gain is lowest there (bandwidth 1.79 MHz), and the tracking step of 1/64 LSB gives long one-sided runs. Not yet analysed.
- The model's random jitter at `ss_cold_low` (16.21 ps), with the ring and replica lines leading.
- The `int_dac` kick across a segment boundary (5.32 and 6.12 ps against 5), 5.341 and 6.041 ps on 32b9942 (doc/notes/crossing-int-dac-kick.md).
- The output buffer's trim range, which misses 50% at `ss_cold_low` and reaches it only at the end of the range at `ff_hot_high`. The buffer is reworked with the duty bench.
- The duty detector's offset at `ss_cold_low` (0.63% of duty against the 0.2% of the duty budget), until the duty bench shows the chopped search on transistors.
- `bias_gen` takes about 2.5 us to reach 90% of its current at both crossings, against the 1 us bias settle of the cold-start budget. The model's cold start, which waits for the fitted bias start, still locks within 20 us.

The hold bench's `ref_stop_mv` at `ss_cold_low` now meets its row (2.50 mV), and the replica load's headroom at `ff_hot_high` meets its row with little margin (1.7 mV).

## Ring bench on the drawn core, before the range was set again

Only the ring bench had been run at the crossings on the extracted core so far (`signoff sim crossings/almquad.toml ring`, one crossing at a time). Its first run at `ff_hot_high` stopped at the mid band, which the bench now retries at half its guess (doc/notes/ring-mid-band-guess.md).

| Figure | `ss_cold_low` | `ff_hot_high` |
|---|---|---|
| Band 0 at code 0, band 31 at code 1023 | 269.3, 892.4 MHz | 151.4, 613.0 MHz |
| Smallest band overlap | 6.92% | 12.36% |
| Lock band and code for 600 MHz | 16, 476 | 31, 911 |
| Drift at the lock codes, drift margin | 4.42%, **0.823%** | 3.01%, 5.14% |
| Load headroom at band 31, code 1023 | 131.3 mV | 1.7 mV |
| Proportional-step pole at band 16 | 14.85 MHz | **9.16 MHz** |

The drift margin at `ss_cold_low` misses the 1% of its row, and the replica pole at `ff_hot_high` is under 10 MHz, both listed. The fast-hot crossing also runs the top band within 2.2% of 600 MHz and locks N = 12 at code 911, so the extracted ring's top band has little room left there. The other benches have not been run at the crossings on the extracted core.

# Crossing runs

The sign-off corners pair slow process with heat and fast process with cold. The specification's ranges also allow the two crossings, and we run every bench at them once before the corners count as closed:

| Corner | Process | Supply | Temperature | R and C |
|---|---|---|---|---|
| `ss_cold_low` | ss | 1.71 V | -40 °C | low |
| `ff_hot_high` | ff | 1.71 V | 125 °C | high |

`crossings/almquad.toml` is a configuration of its own with these two as its corners, so `signoff` writes each corner's header. It includes `crossings/corners.limits.toml` in place of the locked limits. That file carries the locked rows that a bench here measures, under the locked row's name and with the locked limit: the ring, quadrature (`core_quadrature_error`, 20 mismatch samples at each crossing), loop, model, hold, divider release and `int_dac_step` rows. `lock_typical` and `power`, which the specification holds at tt alone, are left out, and so are the two duty rows. Its benches are those of `signoff/almquad.toml` but the logic and flow benches, which have no process corner, with the noise bench and every block deck added. The configuration lives outside `signoff/`, so CI never runs it. The model and loop benches at both crossings would take CI past its CPU budget.

`make crossings` builds the co-simulated logic, the preset program and the model bench, and then `tools/crossings.sh` runs `signoff sim` for every bench at both corners, as many at once as the machine has cores (`JOBS` sets another count), longest first. Each run lands in `build/crossings/BENCH_CORNER`, and the script prints every row's verdict and fails on a missed row or a bench that gave no figures. A `signoff run` would leave out the block decks, which hold no row. The whole set took 125 CPU minutes and 32 wall minutes with four runs at once, 54 of them in the two loop benches.

## Figures of this design

Every bench of the configuration has run at both crossings on this design. The loop, model and duty benches and the `out_buffer` and `out_buffer_step` decks ran on 663ec1f, with the lvt output buffer and the duty bench's stepped comparator clock, by `signoff sim crossings/almquad.toml BENCH --corner CORNER`. The other benches ran the same way on 32b9942, two at a time, in 40.0 CPU minutes and 22 wall minutes. The blocks that those benches simulate did not change after 32b9942, and the buffer is in none of them.

| Bench | Commit | CPU minutes, `ss_cold_low` | CPU minutes, `ff_hot_high` | Rows |
|---|---|---|---|---|
| `ring` | 32b9942 | 5.97 | 4.12 | every row met |
| `noise` | 32b9942 | 4.13 | 3.75 | none |
| `int_dac_step` | 32b9942 | 2.52 | 2.43 | `int_dac_kick` missed at both |
| `hold` | 32b9942 | 1.02 | 0.96 | both met |
| `quadrature` (20 samples) | 32b9942 | 0.83 | 0.53 | met |
| Block decks but `out_buffer` and `out_buffer_step` | 32b9942 | 6.97 | 6.75 | `release_spread` met |
| `loop` | 663ec1f | not recorded | not recorded | `model_agreement`, `hunting` and `settle_decisions` missed at `ss_cold_low` |
| `model` | 663ec1f | not recorded | not recorded | `crossover` missed at `ss_cold_low` |
| `duty`, nominal sample | 663ec1f | not recorded | not recorded | none (the duty rows are left out) |
| `out_buffer`, `out_buffer_step` | 663ec1f | not recorded | not recorded | none |

The core's figures come from its extracted netlist and every other block's from its schematic. The loop bench's settling run has the behavioural oscillator and divider fitted at the crossing, and its check run is every block on transistors.

| Row or figure | Limit | `ss_cold_low` | `ff_hot_high` | Run |
|---|---|---|---|---|
| `ring.fmin_mhz`, `ring.fmax_mhz` | at most 400, at least 600 | 293.22, 951.79 | 172.18, 681.05 | `ring` bench, 32b9942 |
| `ring.fmax_window_mhz` | at least 600 | 943.64 | 672.9 | `ring` bench, 32b9942 |
| `ring.overlap_pct` | at least 5 | 8.11 | 12.79 | `ring` bench, 32b9942 |
| Lock band and code for 600 MHz | | 13, 453 | 30, 480 | `ring` bench, 32b9942 |
| `ring.drift_margin_pct` (drift at the lock codes) | at least 1 | 1.753 (1.752) | 4.689 (2.029) | `ring` bench, 32b9942 |
| `ring.load_headroom_mv` | at least 0 | 167.7 | 31.1 | `ring` bench, 32b9942 |
| Proportional-step pole at band 16 | 10 MHz or more | 14.18 | **7.98** | `ring` bench, 32b9942 |
| K_f at N = 8, 10, 12 | | 0.646, 0.605, 0.586 | 0.785, 0.793, 0.794 | `model` bench, block fits, 0e4459c (N = 8 reads 0.6459 and 0.7848 on 663ec1f) |
| Crossover at N = 8, 10, 12 | | 1.689, 1.600, 1.567 MHz | 2.169, 2.218, 2.251 MHz | `model` bench, 0e4459c |
| `model.crossover_deviation_pct` | at most 15 | **21.66** | 12.53 | `model` bench, 663ec1f |
| `model.bandwidth_mhz`, `model.peaking_db` | 1 to 4, at most 3 | 2.589, 1.311 | 3.913, 1.322 | `model` bench, 663ec1f |
| `model.rj_ps` | at most 12 | 9.604 | 9.52 | `model` bench (estimate), 663ec1f |
| `model.coldstart_us` | at most 20 | 16.47 | 15.18 | `model` bench, 663ec1f |
| `loop.start_error_ps` | at least 500 | 4672 | 4634 | `loop` bench, settling run, 663ec1f |
| `loop.lock_error_ps`, `loop.static_phase_ps` | at most 100, ±40 | 27.61, 17.28 | 6.006, 3.10 | `loop` bench, settling run, 663ec1f |
| `loop.hunting_rms_ps`, `loop.early_values` | at most 3, at least 2 | **8.418**, **1** | 1.538, 2 | `loop` bench, settling run, 663ec1f |
| `loop.check_count_errors`, `loop.check_first_early` | at most 0 | 0, 0 | 0, 0 | `loop` bench, check run, 663ec1f |
| `loop.check_correction_pct` | at least 50 | 50.99 | 102.4 | `loop` bench, check run, 663ec1f |
| `loop.step_mismatch_pct` | at most 20 | **29.37** | 13.73 | check run and the model's step, from band 13 and code 460 and from band 30 and code 477, 663ec1f |
| Duty at 1.2 GHz, nominal sample, untrimmed (%) | | 46.66 | 52.46 | `duty` bench, 663ec1f |
| Duty after trim at 1.2, 1.0 and 0.8 GHz, nominal sample (%) | | 48.75, 50.02, 49.62 | 50.92, 50.46, 50.26 | `duty` bench, 663ec1f |
| `out_buffer` duty at codes 0, 15 and 31 (%) | | 43.64, 49.98, 56.25 | 32.78, 51.25, 72.65 | `out_buffer` deck, 663ec1f |
| `out_buffer.trim_room_pct`, power | | 6.25%, 1.69 mW | 17.22%, 2.68 mW | `out_buffer` deck, 663ec1f |
| Worst cycle outside the settled duties through trim steps (%) | | 0.25 | 0.21 | `out_buffer_step` deck, 663ec1f |

The three misses of the loop bench at `ss_cold_low` are analysed in the note "Loop bench at the slow-cold crossing". The step comparison is lost over the first two compared cycles, because the transistor loop's pulse-driven `vprop` offset in lock is gone after the hold and the model has none (pending row `crossing-model-agreement`). The hunting and decision count are the ring-down of the gain schedule on one run of late decisions, held there by `bb_sampler`'s history-dependent decision between about 6 and 25 ps of phase error (pending row `crossing-hunting`). With the lvt buffer the step comparison fell from 32.15 to 29.37% and the hunting rose from 7.71 to 8.42 ps (0e4459c against 663ec1f). The crossover misses its 15% at `ss_cold_low`, where K_f is lowest (pending row `crossing-crossover`, note "Proportional gain set by ratios").

The regular-Vt converter gave no `clk_out` edge at `ss_cold_low`. The lvt inverters mended that, and the `out_buffer` deck now has edges at every code there (note "Output buffer without edges at the slow-cold crossing"). The duty bench then stopped in the detector at 1.0 GHz, because its shortened comparator clock ended before the chop decode showed the decision. It now holds the clock in 1.2 ns steps up to the design's 10 ns half reference period (note "Duty detector decision at the slow-cold crossing"), and it trims the nominal sample at both crossings. At 1.2 GHz the trimmed 48.75% at `ss_cold_low` lies half a step of about 1.05% below the detector's 49.28% threshold, inside the 48.5 to 51.5% of the row that the crossings do not carry.

### Other benches of 32b9942

Every bench of these runs ran to its end and printed its figures at both crossings, so nothing was mended. The `int_dac_kick` row misses at both, by about as much as on the earlier design. Six attempts on `int_dac` are recorded in the note "int_dac code-step kick at the crossings", and none was kept, because the one that met the row at both crossings read 10.69 ps at ss_hot. The core's figures come from its extracted netlist, every other block's from its schematic.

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

Every figure below comes from the schematic (no layout was drawn then) in the first `make crossings` run, on the design with the flat proportional gain, the end-band calibration error and the step comparison through the integral path in. It took 144.6 CPU minutes and 42 wall minutes while other runs shared the cores.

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

The step comparison and the hunting at `ss_cold_low` and the `int_dac` kick at both crossings are still listed, with the figures of this design above. The step comparison at `ff_hot_high` meets its row since the model's ring is moved onto the settling run's lock code (note "Step comparison: the model's lock code against the transistor loop's"). The model's random jitter at `ss_cold_low` fell from 16.21 to 9.604 ps with the gain by ratios. The output buffer's trim range holds 50% at both crossings with the lvt converter, and the detector's 0.63% offset at `ss_cold_low` is taken out by the chopped search in the duty bench. `bias_gen` still takes about 2.5 us to reach 90% of its current at both crossings, against the 1 us bias settle of the cold-start budget, and the model's cold start, which waits for the fitted bias start, locks within 20 us at both.

The hold bench's `ref_stop_mv` at `ss_cold_low` met its row in that run (2.50 mV), and the replica load's headroom at `ff_hot_high` met its row with little margin (1.7 mV).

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

# Crossing runs

The sign-off corners pair slow process with heat and fast process with cold. The specification's ranges also allow the two crossings, and we run every bench at them once before the corners count as closed:

| Corner | Process | Supply | Temperature | R and C |
|---|---|---|---|---|
| `ss_cold_low` | ss | 1.71 V | -40 °C | low |
| `ff_hot_high` | ff | 1.71 V | 125 °C | high |

`crossings/almquad.toml` is a configuration of its own with these two as its corners, so `signoff` writes each corner's header. It includes `crossings/corners.limits.toml` in place of the locked limits. That file carries every locked row that a bench here measures, under the locked row's name and with the locked limit: the ring, loop, model, hold, divider release and `int_dac_step` rows. `lock_typical` and `power`, which the specification holds at tt alone, and the quadrature and duty rows, which have no bench yet, are left out. Its benches are those of `signoff/almquad.toml` but the logic bench, which has no corner. The configuration lives outside `signoff/`, so CI never runs it. The model and loop benches at both crossings would take CI past its CPU budget.

`make crossings` builds the co-simulated logic, the preset program and the model bench, and then `tools/crossings.sh` runs `signoff sim` for every bench at both corners, as many at once as the machine has cores (`JOBS` sets another count), longest first. Each run lands in `build/crossings/BENCH_CORNER`, and the script prints every row's verdict and fails on a missed row or a bench that gave no figures. A `signoff run` would leave out the block decks, which hold no row. The whole set took 125 CPU minutes and 32 wall minutes with four runs at once, 54 of them in the two loop benches.

## What broke and was mended

- The model and loop benches stopped at `ss_cold_low` in the sampler fit, whose fixed sweep ended about 7 ps past the decision point there. Every block fit now widens its sweep until it brackets what it measures, up to a physical bound (doc/notes/fit-sweep-bracket.md). At `ss_cold_low` only the sampler fit widened, and the block fits took 4.1 CPU minutes. At `ff_hot_high` every first sweep bracketed, in 2.7 CPU minutes.
- The hold bench's `ref_stop_mv` is a tenth of a millivolt at `ff_hot_high`, which `signoff` reads as a missing unit prefix, so the crossings' hold bench lists it as printed.

The start codes, the fit of the behavioural oscillator and the check run found their codes at both crossings, so the loop bench now runs there as it does at the sign-off corners.

## Figures

Every figure below comes from the schematic (no layout is drawn), on the design before the proportional path, logic and model changes that were made alongside the fits, so they are this design's figures and not the final ones. The ring, hold, model and block deck figures come from `signoff sim` of `crossings/almquad.toml`, one bench at a time, and the `make crossings` run of the same design repeated each of them exactly. The loop, noise and `int_dac_step` figures come from that `make crossings` run alone.

| Row or figure | Limit | `ss_cold_low` | `ff_hot_high` | Run |
|---|---|---|---|---|
| `loop.start_error_ps` | at least 500 | 4604 | 4567 | `loop` bench, settling run (behavioural oscillator and divider fitted at the crossing) |
| `loop.lock_error_ps` | at most 100 | 12.75 | 3.82 | `loop` bench, settling run |
| `loop.static_phase_ps` | ±40 | 9.67 | 1.08 | `loop` bench, settling run |
| `loop.hunting_rms_ps` | at most 3 | **3.10** | 1.96 | `loop` bench, settling run |
| `loop.early_values` | at least 2 | 2 | 2 | `loop` bench, settling run |
| `loop.check_count_errors` | at most 0 | 0 | 0 | `loop` bench, check run (transistors) |
| `loop.check_correction_pct` | at least 50 | 99.6 | 105.0 | `loop` bench, check run |
| `loop.check_first_early` | at most 0 | 0 | 0 | `loop` bench, check run |
| `loop.step_mismatch_pct` | at most 20 | 12.28 | 19.13 | check run and the model's step |
| Start codes, fit codes, settled code | | 7, 553; 521 and 585; 552.7 | 22, 472; 440 and 504; 469.3 | `loop` bench |
| Model lock code and static phase | | 551.8, 31.4 ps | 471.2, 10.6 ps | `loop` bench (model) |
| Check run power | | 9.16 mW | 10.70 mW | `loop` bench, check run |
| `ring.fmin_mhz` | at most 400 | 362.1 | 207.2 | `ring` bench |
| `ring.fmax_mhz` | at least 600 | 1218.3 | 816.8 | `ring` bench |
| `ring.overlap_pct` | at least 5 | 7.52 | 11.98 | `ring` bench |
| `ring.drift_margin_pct` | at least 1 | 3.44 | 6.19 | `ring` bench |
| `ring.load_headroom_mv` | at least 0 | 131.2 | 1.7 | `ring` bench |
| Lock codes for 600 MHz (band, code) | | 7, 515 | 22, 452 | `ring` bench |
| Proportional step pole at band 16, at band 31 and code 1023 (MHz) | | 15.2, 18.3 | 9.6, 11.5 | `ring` bench |
| `hold.ref_stop_mv` | at most 5 | **5.96** | 0.12 | `hold` bench |
| `hold.powerup_us` | at most 5 | 2.70 | 2.23 | `hold` bench |
| `div.release_spread_ps` | at most 1667 | 1458.3 | 1458.3 | `div` bench |
| `int_dac_step.kick_ps` | at most 5 | **5.32** | **6.12** | `int_dac_step` bench |
| `noise.rj_ps` (ring, replica, bias chain lines) | | 17.34 (13.37, 10.06, 4.33) | 14.16 (10.05, 8.45, 4.95) | `noise` bench (estimate) |
| `model.bandwidth_mhz` (worst case) | 1 to 4 | 2.83 | 2.98 | `model` bench (model fitted at the crossing) |
| `model.peaking_db` (worst case) | at most 3 | 2.70 | **4.49** | `model` bench |
| `model.rj_ps` | at most 12 | **15.85** | **13.73** | `model` bench (estimate) |
| `model.coldstart_us` | at most 20 | 18.41 | 15.62 | `model` bench |
| Linear loop at the worst cases, bandwidth and peaking | | 3.21, 2.66 | 3.59, 4.89 | `model` bench |
| Random jitter with the integral code held, linear sum | | 18.24, 17.34 | 14.68, 14.16 | `model` bench (estimate) |
| Reference cycles with `lock` low in the noise run | | **163** | 0 | `model` bench |

The model bench took 9.3 and 8.9 CPU minutes, the ring bench 5.5 and 4.0 alone, and the loop bench 29.5 and 24.2 in the shared run (settling run 17.0 and 16.7, check 6.9 and 4.5). Both settling runs lock, every check-run figure is in line, and the check run counts 12 ring cycles in every feedback period at both crossings. At `ss_cold_low` the model's static phase (31.4 ps) sits 22 ps from the settling run's, close to the 30 ps sampler offset that the fit puts there. The worst bandwidth is N = 8 with 5 ps of sampler jitter at both crossings. The worst peaking is N = 10 at `ss_cold_low` and N = 12 at `ff_hot_high`, both with 5 ps, where the bang-bang path's gain is highest. At `ff_hot_high` the fitted ripple pole is 5.9 MHz, under the 8 MHz that the architecture keeps it above, and K_f is 0.77. At `ss_cold_low` K_f falls to 0.57 to 0.62 and the N = 8 lock point sits in band 0 at code 718.

Block decks at the crossings:

| Block | `ss_cold_low` | `ff_hot_high` |
|---|---|---|
| `bias_gen` | 24.0 uA each output, 2.55 us from `en` to 90% | 17.2 uA each output, 2.53 us |
| `band_dac` | `Iband` 21.7 to 82.0 uA | 21.9 to 83.3 uA |
| `int_dac` | full scale -2.7% off, pole 7.5 kHz | -0.6%, 5.5 kHz |
| `delay_cell` | 166 ps, 434 mV swing | 203 ps, 435 mV |
| `doubler` | 1200 MHz, 50.0% duty, 1.03 mW | 1200 MHz, 50.0%, 1.27 mW |
| `tap` | 48.3% duty, 525 ps | 51.5%, 197 ps |
| `div2`, `div456` | divide by 2, 4, 5 and 6 | divide by 2, 4, 5 and 6 |
| `pfd` | 341 ps reset pulse, hold clears DN with no clock | 244 ps, the same |
| `cp_filter` | 33.1 uA up, 34.6 uA down, 8.2 kOhm | 36.6 and 37.2 uA, 12.2 kOhm |
| `bb_sampler` | decides at 25.3 ps of `fb` delay at its pins | 15.7 ps |
| `duty_detector` | threshold 0.63% of duty off 50% | 0.12% |
| `out_buffer` | trim range 39.6 to 48.0% at 1.2 GHz | 49.1 to 59.1% |

## What stays listed

- Hunting at `ss_cold_low` (3.10 ps rms against 3), as in the earlier loop run at this crossing (doc/notes/loop-start-codes.md).
- The `int_dac` kick across a segment boundary (5.32 and 6.12 ps against 5), which no earlier run measured at the crossings.
- `hold.ref_stop_mv` at `ss_cold_low` (5.96 mV against 5), where the hold switch in `cp_filter` has the least overdrive.
- The output buffer's trim range, which misses 50% at `ss_cold_low` and reaches it only at the end of the range at `ff_hot_high`. The buffer is reworked with the duty bench.
- The duty detector's offset at `ss_cold_low` (0.63% of duty against the 0.2% of the duty budget). The chopped trim search cancels such an offset in the logic bench, but no transistor run has shown it at the crossing.
- `bias_gen` takes about 2.5 us to reach 90% of its current at both crossings, against the 1 us bias settle of the cold-start budget. The model's cold start, which waits for the fitted bias start, still locks within 20 us.
- The model's peaking at `ff_hot_high` (4.49 dB) and its random jitter at both crossings, the same misses as at the sign-off corners, with the replica and ring lines leading.
- At `ss_cold_low` the locked model had `lock` low for 163 of the noise run's 131072 reference cycles. The cause was not looked into. The fitted sampler's decision time there (1.74 ns) is long, see doc/notes/fit-sweep-bracket.md.

The replica load's headroom at `ff_hot_high`, listed at -7.5 mV in an earlier run of these crossings, is now 1.7 mV and meets its row, with little margin.

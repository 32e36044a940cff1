# Proportional gain set by ratios

The linear loop crosses over at `2 pi fc = K_f * (Icp R) * G / I_tail * f_ref`, where G is the V-to-I's transconductance from `vprop - vprop_ref` to one ring tail and I_tail is that tail's current. We now make every factor but K_f a ratio of like devices:

- `vtoi` copies 0.22 Iband onto a new output `icp`, which feeds `cp_filter`'s `icp_ref` input. The pump mirrors it by 22.25 to 8, so Icp is 0.61 Iband, and I_tail is a fixed multiple of Iband apart from the integral code's share.
- The differential pair of `vtoi` is replaced by two super source followers, one on `vprop` and one on `vprop_ref`, whose sources are joined by a res_high_po resistor of the filter resistor's width (4.3 kOhm, l=9.8). Each follower runs at a fixed 0.12 Iband, so its Vgs is fixed and the resistor carries `(vprop - vprop_ref) / R_d`. The feedback pfet on the `vprop` side supplies 0.4 Iband plus that current, and its copy drives `vbn`. G is then `1 / R_d` to within the followers' loop gain, and the crossover reduces to `K_f * 0.61 * (R / R_d) / (I_tail / Iband) * f_ref / 2 pi`.
- The current clips at 0 and about 0.92 Iband, so `alpha` is 11% of the tail as before. The fitted full-scale input (`vprop_fs`), the resistor's drop at 0.4 Iband, is 0.06 to 0.18 V and grows with the band current as the pump does.

`cp_filter`'s per-mode pump units and their switches are gone. They stepped the pump by 1.08 and 1.13 at N = 10 and 12 because the old pair's full-scale input grew with the band current at each N's lock point. The resistor-defined full scale now grows with Iband exactly as the pump does, so the units have no reason left, and the `m0` and `m1` ports of `cp_filter` went with them. The pump's gain from `icp_ref` is 2.74 in every mode (`cp_pump` deck at tt, schematic), inside the `pump_gain` row.

`bias_gen`'s own pump reference (its constant-gm current less a CTAT share) is gone with its `icp_ref` output.

## Gain over corners

A DC sweep of `vprop` on the noise bench's bias chain with one ring tail at band 24 and code 502 gives `Icp * R * G / I_tail` within 1.5% at tt, ss_hot, ff_cold, both crossings and both temperature ends at tt (0.350 to 0.355, schematic, scratch deck outside CI). The resistor itself moves from 8.2 to 12.2 kOhm over the same points, and the old pair's gm spread had to be met by `bias_gen`'s CTAT pump reference.

## Crossover and K_f

These are the model bench's block fits (`signoff sim` of the model bench, model fitted to the extracted core, degeneration 4.3 kOhm and pump reference 0.22 Iband). At ss_cold_low the block fits stop before the ring's step (see below), so K_f and the crossover there come from the same fits' start codes and tail currents, computed by `crossover_hz` of `benches/model_fit.py` from the run's logs.

| Case | K_f at N = 8, 10, 12 | Crossover at N = 8, 10, 12, MHz | Worst bandwidth, MHz | Peaking, dB | `rj_ps` |
|---|---|---|---|---|---|
| tt | 0.722, 0.708, 0.694 | 1.967, 1.943, 1.919 | 3.10 | 1.06 | 8.90 |
| ss_hot | 0.699, 0.716, 0.730 | 1.927, 2.005, 2.092 | 3.42 | 1.34 | 9.17 |
| ff_cold | 0.800, 0.786, 0.777 | 2.174, 2.147, 2.130 | 3.35 | 0.98 | 9.17 |
| ss_cold_low | 0.602, 0.630, 0.624 | 1.576, 1.665, 1.667 | | | |
| ff_hot_high | 0.797, 0.793, 0.810 | 2.201, 2.216, 2.278 | 3.87 | 1.29 | 10.14 |
| tt at -40 C | 0.693, 0.698, 0.677 | 1.868, 1.893, 1.853 | 2.89 | 1.19 | 9.56 |
| tt at 125 C | 0.746, 0.752, 0.760 | 2.058, 2.091, 2.134 | 3.61 | 1.11 | 9.77 |

The tt figures at -40 and 125 C come from a scratch configuration under `build/` with those two corners, the crossings' benches and no rows.

Against the CI run of the previous design (1.62 to 1.89 MHz at the sign-off corners, 10.09% of spread over N at tt) the crossover is higher and flat over N within 2.5% at tt, 2.1% at ff_cold and 8.6% at ss_hot, where N = 12 locks in band 31 near the top of the integral range. What remains is K_f, which runs from 0.602 at ss_cold_low to 0.810 at ff_hot_high, a ratio of 1.35, and the crossover follows it from 1.576 to 2.278 MHz (1.45). No single design value puts both crossings within 15%.

## Design crossover

fc_design is 2.0 MHz. The gain is set at the top that keeps the worst bandwidth at or under 4 MHz in every case, which ff_hot_high, with the highest K_f, reaches first (3.87 MHz). Against 2.0 MHz the crossover deviates by at most:

| Case | Worst of N of `abs(fc_N / fc_design - 1)` |
|---|---|
| tt | 4.1% (N = 12) |
| ss_hot | 4.6% (N = 12) |
| ff_cold | 8.7% (N = 8) |
| ss_cold_low | **21.2%** (N = 8) |
| ff_hot_high | 13.9% (N = 12) |
| tt at -40 C | 7.4% (N = 12) |
| tt at 125 C | 6.7% (N = 12) |

A lower design value would take ff_hot_high past 15% before it brought ss_cold_low inside (1.96 MHz gives 16.2% and 19.6%), so 2.0 MHz leaves the slow-cold crossing as the one miss. Closing it needs K_f flatter in the ring, or a gain that tracks K_f, which a ratio of like devices cannot do.

The integral corner at 5 ps of sampler jitter, `gamma * Ki * sqrt(2/pi) / sigma` over the proportional gain, is 278 to 308 kHz, which is 0.122 to 0.159 of the crossover (fitted gamma and crossover of the same runs). It is over 0.15 at tt (0.153 to 0.158) and at ss_hot for N = 8 (0.159), as it was before this change (0.146 to 0.170), and the bandwidth at ff_hot_high leaves no room to raise the crossover.

## Poles

| Pole, MHz | tt | ss_hot | ff_cold | ff_hot_high |
|---|---|---|---|---|
| Ripple (`fit_ripple_pole_mhz`) | 11.8 | 8.9 | 15.8 | 8.7 |
| `vbn` at N = 8, 10, 12 (`fit_vbn_pole_mhz`) | 15.2, 19.1, 22.8 | 14.3, 17.8, 21.2 | 17.1, 21.1, 25.0 | 14.1, 17.5, 20.3 |
| Replica, the ring's step less the known poles (`fit_replica_pole_mhz`) | 46.7 | 27.7 | 65.6 | 26.3 |
| Ring's proportional step at band 16 (`ring.prop_step_pole_mhz`), `vbn` and replica in cascade | 10.52 | 7.98 | | |

The other cases fall between these: the `vbn` pole is lowest at tt at 125 C (13.1 MHz at N = 8) and the ripple pole at ff_hot_high. At ss_cold_low the fits measured the ripple pole at 16.1 MHz and the `vbn` pole at 16.2 to 24.6 MHz before they stopped.

## Closed loop at tt

The loop bench at tt (`signoff sim`, settling run with the behavioural oscillator fitted to the extracted core, check run with every block as transistors) locks with 7.39 ps of largest error and -5.58 ps of static phase error over the last 20 cycles and 1.57 ps rms of hunting over the last 40. The check run removes 77.2% of its start lag, and the model's step differs from it by 13.72% of the step at most, against 68.5% and 16.41% in the CI run of the previous design. The analog top draws 13.76 mW against 13.74 mW, so the power row reads 16.10 mW with the logic. `early` still takes one value over the last 20 cycles, as before.

## Costs

- The bias chain line (`budget_bias_chain_ps`) reads 3.85, 3.91 and 4.22 ps at tt, ss_hot and ff_cold, against 3.33, 3.15 and 3.57 in the CI run of the previous design. The shared noise of the chain into two tails is unchanged at 10 kHz but 8% higher at 100 kHz and 35% higher from 1 MHz up (`.noise` of the model bench's chain deck at the N = 12 lock point at tt with the old and the new `vtoi`, schematic). The noise of four devices reaches `vbn` in full (the vprop-side sink and source, the feedback pfet and its copy), where the old pair passed half its tail's and one pfet mirror's. Random jitter still falls (`rj_ps` 8.90, 9.17 and 9.17 ps against 9.29, 9.31 and 9.81), because the higher crossover lowers every oscillator-side line.
- The followers' loop adds a pole near 35 MHz, so the `vbn` pole is 13 to 27 MHz where the old pair's one-tail response reached 48 MHz. The ring bench's step at band 16 has its pole at 10.52 MHz at tt and 7.98 MHz at ss_hot, against 12.07 and 9.81 MHz in the CI run of the previous design, and at band 31 and code 1023 at 14.85 and 10.28 MHz against 15.55 and 11.01 MHz (`signoff sim` of the ring bench, extracted core). The pole at ss_hot and band 16 was already a listed miss of the 10 MHz rule, and it is now further under.
- At balance the copy puts 1.3 uA more into one fast tail than the old pair did at tt (65.8 against 64.5 uA in the DC sweep above), so the ring bench's lock code for 600 MHz moved from 502 to 486 at tt. The ring bench's drift margin reads 1.347% at tt and 0.118% at ss_hot, against 1.596 and 0.214% in the CI run of the previous design (`signoff sim` of the ring bench, extracted core). The share of the followers' own temperature behaviour in that change was not traced.
- Past the clip the current still rises by 1.4 to 1.7% of full scale from 0.4 to 0.5 V at ff_hot_high (block fits), close to the 2% that the model's fit allows.

## Pump fault

`tests/faults/cp_filter_pump_double.patch` draws both pump mirrors with four units where two set the pump. On a patched copy at tt the block fits read 51.8, 68.5 and 85.1 uA of pump current at N = 8, 10 and 12 and a crossover of 3.91, 3.86 and 3.80 MHz, 90 to 96% over the 2.0 MHz design value (`signoff sim` of the model bench on the patched copy, outside CI, model fitted to the extracted core). The same run misses the bandwidth row with 6.76 MHz and reads 1.17 dB of peaking and 6.63 ps of random jitter.

## Open points

- At ss_cold_low the block fit of the ring's proportional step finds no tap edges: `tap_out` stays low for the whole 113 ns run while the ring swings 0.34 V. The previous `vtoi` does the same in that deck, so the model bench gives no bandwidth or jitter there.
- The noise bench's proportional path still runs the pump from `bias_gen`'s `icp_ref`, with no `vtoi` in its deck, so the budget's proportional gain takes the old reference's current at each corner.

## With the ring's new range and the wider tap followers

The figures above come from the gain's own tree, before `iband_ref` took its core share and before the taps' followers were widened. The model bench on this design (`signoff sim` at each corner and at both crossings, commit 0e4459c, extracted core) gives:

| Case | K_f at N = 8, 10, 12 | Crossover at N = 8, 10, 12, MHz | `crossover_deviation_pct` | Worst bandwidth, MHz | `rj_ps` |
|---|---|---|---|---|---|
| tt | 0.713, 0.706, 0.704 | 1.945, 1.938, 1.947 | 3.11 | 3.11 | 8.90 |
| ss_hot | 0.710, 0.738, 0.742 | 1.959, 2.066, 2.138 | 6.89 | 3.69 | 9.05 |
| ff_cold | 0.805, 0.771, 0.755 | 2.188, 2.107, 2.073 | 9.38 | 3.34 | 9.26 |
| ss_cold_low | 0.646, 0.605, 0.586 | 1.689, 1.600, 1.567 | **21.66** | 2.59 | 9.60 |
| ff_hot_high | 0.785, 0.793, 0.794 | 2.169, 2.218, 2.251 | 12.53 | 3.92 | 9.52 |

The tt runs at -40 and 125 °C were not repeated on this design. The slow-cold crossing still misses the 15% and stands in `signoff/pending` (`crossing-crossover`).

# Proportional gain set by ratios

The linear loop crosses over at `2 pi fc = K_f * (Icp R) * G / I_tail * f_ref`, where G is the V-to-I's transconductance from `vprop - vprop_ref` to one ring tail and I_tail is that tail's current. We now make every factor but K_f a ratio of like devices:

- `vtoi` copies 0.22 Iband onto a new output `icp`, which feeds `cp_filter`'s `icp_ref` input. The pump mirrors it by 22.25 to 8, so Icp is 0.61 Iband, and I_tail is a fixed multiple of Iband apart from the integral code's share.
- The differential pair of `vtoi` is replaced by two super source followers, one on `vprop` and one on `vprop_ref`, whose sources are joined by a res_high_po resistor of the filter resistor's width (4.3 kOhm, l=9.8). Each follower runs at a fixed 0.12 Iband, so its Vgs is fixed and the resistor carries `(vprop - vprop_ref) / R_d`. The feedback pfet on the `vprop` side supplies 0.4 Iband plus that current, and its copy drives `vbn`. G is then `1 / R_d` to within the followers' loop gain, and the crossover reduces to `K_f * 0.61 * (R / R_d) / (I_tail / Iband) * f_ref / 2 pi`.
- The current clips at 0 and about 0.92 Iband, so `alpha` is 11% of the tail as before and the full-scale input is `alpha * R_d` times the tail over the followers' range (0.09 to 0.18 V).

`cp_filter`'s per-mode pump units and their switches are gone. They stepped the pump by 1.08 and 1.13 at N = 10 and 12 because the old pair's full-scale input grew with the band current at each N's lock point. The resistor-defined full scale now grows with Iband exactly as the pump does, so the units have no reason left, and the `m0` and `m1` ports of `cp_filter` went with them. The pump's gain from `icp_ref` is 2.74 in every mode (`cp_pump` deck at tt, schematic), inside the `pump_gain` row.

`bias_gen` still makes `icp_ref` from its constant-gm and CTAT currents, but no block uses it. Every deck ties it to a diode on `icp_unused`, so that removing the output from `bias_gen` takes one line out of each deck.

## Gain over corners

A DC sweep of `vprop` on the noise bench's bias chain with one ring tail at band 24 and code 502 gives `Icp * R * G / I_tail` within 1.5% at tt, ss_hot, ff_cold, both crossings and both temperature ends at tt (0.350 to 0.355, schematic, scratch deck outside CI). The resistor itself moves from 8.2 to 12.2 kOhm over the same points, and the old pair's gm spread had to be met by `bias_gen`'s CTAT pump reference.

## Crossover and K_f

These are the model bench's block fits (`signoff sim` of the model bench, model fitted to the extracted core, degeneration 4.3 kOhm and pump reference 0.22 Iband). At ss_cold_low the block fits stop before the ring's step (see below), so K_f and the crossover there come from the same fits' start codes and tail currents, computed by `crossover_hz` of `benches/model_fit.py` from the run's logs.

| Case | K_f at N = 8, 10, 12 | Crossover at N = 8, 10, 12, MHz | Worst bandwidth, MHz | Peaking, dB | `rj_ps` |
|---|---|---|---|---|---|
| tt | 0.722, 0.708, 0.694 | 1.967, 1.943, 1.919 | 3.10 | 1.06 | 8.90 |
| ss_hot | 0.699, 0.716, 0.730 | 1.927, 2.005, 2.092 | 3.42 | 1.34 | 9.17 |
| ff_cold | 0.800, 0.786, 0.777 | 2.174, 2.147, 2.130 | 3.35 | 0.98 | 9.17 |
| ss_cold_low | SSCL_KF | SSCL_FC | | | |
| ff_hot_high | 0.797, 0.793, 0.810 | 2.201, 2.216, 2.278 | 3.87 | 1.29 | 10.14 |
| tt at -40 C | TTM40_KF | TTM40_FC | TTM40_BW | TTM40_PK | TTM40_RJ |
| tt at 125 C | TT125_KF | TT125_FC | TT125_BW | TT125_PK | TT125_RJ |

The tt figures at -40 and 125 C come from a scratch configuration under `build/` with those two corners, the crossings' benches and no rows.

Against the CI run of the previous design (1.62 to 1.89 MHz at the sign-off corners, 10.09% of spread over N at tt) the crossover is higher and flat over N within 2.5% at tt, 1.8% at ff_cold and 8.6% at ss_hot, where N = 12 locks in band 31 near the top of the integral range. What remains is K_f, which runs from SSCL_KFMIN at ss_cold_low to 0.810 at ff_hot_high. That is FCSPREAD of crossover from the lowest case to the highest.

## Design crossover

fc_design is FCD MHz. The crossover is set at the top that keeps the worst bandwidth at or under 4 MHz in every case: 3.87 MHz at ff_hot_high, the fastest K_f. FCD_REASON

## Poles

| Pole, MHz | tt | ss_hot | ff_cold | ff_hot_high |
|---|---|---|---|---|
| Ripple (`fit_ripple_pole_mhz`) | 11.8 | 8.9 | 15.8 | 8.7 |
| `vbn` at N = 8, 10, 12 (`fit_vbn_pole_mhz`) | 15.2, 19.1, 22.8 | 14.3, 17.8, 21.2 | 17.1, 21.1, 25.0 | 14.1, 17.5, 20.3 |
| Replica, the ring's step less the known poles (`fit_replica_pole_mhz`) | 46.7 | 27.7 | 65.6 | 26.3 |
| Ring's proportional step at band 16 (`ring.prop_step_pole_mhz`) | RINGPOLE | | | |

The integral corner at 5 ps of sampler jitter moves down against the crossover as the crossover rises, so it stays under the 0.15 fc that the plan asks wherever it was before.

## Costs

- The bias chain line (`budget_bias_chain_ps`) reads 3.85, 3.91 and 4.22 ps at tt, ss_hot and ff_cold, against 3.33, 3.15 and 3.57 in the CI run of the previous design. The shared noise of the chain into two tails is unchanged at 10 kHz but 8% higher at 100 kHz and 35% higher from 1 MHz up (`.noise` of the model bench's chain deck at the N = 12 lock point at tt with the old and the new `vtoi`, schematic). The followers put four devices in series with the static 0.4 Iband (the vprop-side sink and source, the feedback pfet and its copy), against the old pair's tail and one pfet mirror. Random jitter still falls, because the higher crossover lowers every oscillator-side line.
- The followers' loop adds a pole near 35 MHz, so the `vbn` pole is 14 to 25 MHz where the old pair's one-tail response reached 48 MHz.
- Past the clip the current still rises by 1.4 to 1.7% of full scale from 0.4 to 0.5 V at ff_hot_high (block fits), close to the 2% that the model's fit allows.

## Pump fault

`tests/faults/cp_filter_pump_double.patch` draws both pump mirrors with four units where two set the pump. On a patched copy at tt FAULT_TEXT

## Open points

- At ss_cold_low the block fit of the ring's proportional step finds no tap edges: `tap_out` stays low for the whole 113 ns run while the ring swings 0.34 V. The previous `vtoi` does the same in that deck, so the model bench gives no bandwidth or jitter there.
- The noise bench's proportional path still runs the pump from `bias_gen`'s `icp_ref`, with no `vtoi` in its deck, so the budget's proportional gain takes the old reference's current at each corner.

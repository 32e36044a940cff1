# Model fit: mode sources taken out of the pump and pole decks

`cp_filter` no longer has mode inputs, so the `m0` and `m1` sources of the model fit's tail deck (pump and filter) and pole deck drove nothing, and the mode alters before each operating point and AC sweep set them to no effect. Both are gone. The divider deck keeps its mode sources, since `div456` takes `m0` and `m1`.

## Run at tt

`signoff sim signoff/almquad.toml model --corner tt` on this tree, extracted core, 7.49 CPU minutes (8.62 wall minutes with other runs on the machine), against the model bench's run at tt in the CI run on 7aef642 (7.38 CPU minutes):

| Figure | CI run | This tree |
|---|---|---|
| Printed figures of the block fits (100) | as printed | the same |
| `bandwidth_mhz`, `peaking_db`, `rj_ps`, `coldstart_us` | 3.112, 1.184, 8.902, 15.18 | the same |
| Noise budget lines (ring, replica, bias chain, whole) | 6.121, 5.69, 4.154, 9.478 ps | the same |
| `crossover_deviation_pct`, `crossover_spread_pct` | 3.112, 0.5007 | the same |
| `bandwidth_n8_j5_mhz` (one case of the worst-case set) | 3.085 | 3.075 |

Without the two sources the solver orders its matrix differently, and the fitted parameters that the model bench takes move in their tenth to twelfth significant digit (`k_f` at N = 8 0.7133760647034916 against 0.7133760647267672). The model bench is deterministic: with the CI run's parameters it writes the CI run's transfer record of N = 8 and 5 ps bit for bit. The bang-bang transfer run at N = 8 and 5 ps of sampler jitter moves by 0.3% with that change of its inputs, and no row takes that case as its worst.

The loop bench, which takes the same block fits, gave every one of its 85 printed figures as in the CI run at tt (`signoff sim signoff/almquad.toml loop --corner tt` on this tree, extracted core, 18.0 CPU minutes against 19.5), `step_mismatch_pct` 12.76 and `hunting_rms_ps` 1.622 among them. ss_hot and ff_cold were not run again.

# Ring range for the lock window

`iband_ref` is now its copy of the current mix plus a share of the constant-gm core's current, taken by a pfet of W = 6.8 and L = 4 µm on the core's gate. The other outputs of `bias_gen` keep the mix alone, and `band_dac` is unchanged. The share makes the band current rise faster with temperature, which flattens the ring at fixed codes, and it raises the band current by 11 to 15%, which moves the lock for 600 MHz out of band 31 at every corner and at both crossings.

| Corner | `iband_ref` before, after (µA) | Rise from -40 to 125 °C before, after |
|---|---|---|
| tt | 20.34, 22.95 | 13.9%, 17.3% |
| ss_hot | 18.99, 21.68 | 12.6%, 15.9% |
| ff_cold | 22.58, 25.27 | 15.3%, 18.8% |
| ss_cold_low | 24.00, 26.72 | 16.7%, 20.1% |
| ff_hot_high | 17.24, 19.83 | 11.6%, 15.0% |

These come from the `bias_gen` deck (`signoff sim ... bias_gen`, schematic) at each corner's own temperature and supply. The supply current of `bias_gen` rises by 2.6 µA at tt (274.9 to 277.6 µA), and `band_dac`'s reference diode takes 2.6 µA more, so the cost is about 10 µW. The band current at the lock point is set by the ring and does not change.

## Why the mix alone fell short

We replaced `iband_ref` by an ideal source in the ring bench's deck, with the other outputs of `bias_gen` left live, and ran the ring at each corner's old lock codes (extracted core). At a fixed band current the ring runs 10.8 to 12.6% slower at 125 °C than at -40 °C (1.71 V), and K_f at the lock point is 0.73 to 0.91. A flat ring therefore needs the band current to rise by 17.6% (ss_hot), 19.0% (tt), 14.3% (ff_cold), 18.9% (ss_cold_low) and 15.2% (ff_hot_high) over the range. The mix gave 11.6 to 16.7%, and it gave the ff corners more than the ss corners, the opposite of what the ring needs. Its CTAT share is the larger at ss, so no ratio of the two shares reverses that.

The core share is sized to balance the two sign-off corners that pull the other way: ss_hot, where the ring is still fast when cold, and ff_cold, where it is now fast when hot. An operating-point estimate (the ideal-source frequencies scaled by the band current to the power K_f) placed the balance near W = 6 to 7 µm, and the bench runs below set it at 6.8 µm.

## Figures

Ring bench (`signoff sim signoff/almquad.toml ring --corner CORNER`, and `crossings/almquad.toml` for the crossings), extracted quadrature core, the other blocks from their schematics, this design:

| Figure | tt | ss_hot | ff_cold | ss_cold_low | ff_hot_high |
|---|---|---|---|---|---|
| Lock band, integral code | 20, 504 | 27, 543 | 15, 568 | 13, 526 | 29, 545 |
| `drift_pct` | 1.821 | 3.820 | 3.602 | 2.664 | 1.541 |
| `residual_pct` | 2.843 | 2.523 | 3.339 | 3.145 | 2.575 |
| `drift_margin_pct` | **3.425** | **2.029** | **1.886** | **1.186** | **5.189** |
| `drift_margin_pct` before | 1.596 | 0.214 | 4.548 | -0.371 | -0.031 |
| `fmin_mhz` | 221.65 | 203.83 | 225.85 | 296.45 | 173.00 |
| `fmax_mhz` | 823.53 | 702.93 | 971.15 | 955.29 | 685.41 |
| `fmax_window_mhz` | 814.98 | 695.23 | 960.98 | 946.92 | 677.18 |
| `overlap_pct` | 10.51 | 10.22 | 13.00 | 7.15 | 12.80 |
| `load_headroom_mv` | 70.2 | 55.8 | 106.0 | 165.4 | 29.9 |
| `prop_step_pole_mhz` (band 16) | 12.35 | 10.04 | 15.20 | 15.20 | 9.59 |
| `top_step_pole_mhz` | 15.55 | 10.52 | 20.04 | 17.05 | 10.76 |
| `kf` | 0.810 | 0.756 | 0.911 | 0.739 | 0.838 |
| CPU minutes | 5.27 | 4.40 | 6.71 | 5.56 | 4.03 |

The old margins at ss_hot and the crossings come from runs of the previous design made here the same way. Those at tt and ff_cold are from the Figures section of the note Drift margin against the lock window.

At ss_hot the ring at the lock codes is fastest at -40 °C and 1.89 V and slowest at 125 °C and 1.71 V, as before, but the spread fell from 5.754 to 3.820%. At ff_cold it is now fastest at 125 °C and 1.71 V. The top band at ff_hot_high, the slowest corner, now reaches 677.18 MHz at code 959 (605.49 before), and 600 MHz locks in band 29 there. Its load headroom rose from 1.7 to 29.9 mV, because the headroom grows with the current at -40 °C.

## What is left

At ss_cold_low the margin is bound by the supply, not by temperature. The ring at the lock codes runs 2.66% faster at 1.89 V than at 1.71 V at -40 °C, and about three quarters of that is `iband_ref`, which rises 2.4 to 2.7% over the supply range at ss and -40 °C. The core itself gives 1.6% of this and the mix's nfet sink most of the rest. Mix nfets of L = 8 µm cut the output's rise only to 2.1% in an operating-point run, and at ff and tt the ring at a fixed current slows with the supply, so that rise helps there. The mix nfets were left as they were.

A smaller band unit would shrink the search's residual, but with the top set by ff_hot_high the unit can only shrink as band 0 rises. Band 0 at ss_cold_low is already at 296.45 MHz, and raising it to 400 MHz would take at most about 18% off the unit, or 0.3 points of residual there. N = 8 would then lock in the end band at that crossing, so the band DAC was not changed.

## Effects outside the ring bench

- The ring's top at ff_cold rises from 890.9 to 971.2 MHz. The flow's constraint on the feedback clock (8.9 ns) was taken from the old top divided by 8, and the new top divided by 8 gives 8.24 ns.
- The int_dac step bench and the hold bench run at band 16, where the band current at tt is now 12.8% higher.
- The loop, model and noise benches find their own lock codes, which move down by three to four bands. The duty bench takes its band current from an ideal source, which this change does not move.
- The noise bench was not run, so the cost in jitter is not known. The share is 11% of `iband_ref` at tt, from a device of 27 µm² against 128 µm² for the mix's copy, and its flicker adds to the bias chain line, which is already over its budget.

## Runs on the way

| Core share | Corners run | `drift_margin_pct` | Outcome |
|---|---|---|---|
| W = 6 µm | all five | 3.344 (tt), 1.546 (ss_hot), 2.711 (ff_cold), 1.219 (ss_cold_low), 4.660 (ff_hot_high) | every ring row met, ss_hot the least of the sign-off corners |
| W = 7 µm | ss_hot, ff_cold | 2.081, 1.824 | ff_cold now the least |
| W = 6.8 µm | all five | see the table above | kept |

No run failed a row. Before these runs, a share of one or two whole core devices (W = 16 µm, m = 1 and 2) was rejected by the estimate, since it put the drift at ff_cold past 8%.

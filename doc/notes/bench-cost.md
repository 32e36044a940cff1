# Ring and int_dac step benches: CPU time

The `ring` bench now makes four ngspice runs instead of 74, and the `int_dac_step` bench one instead of ten. Each run parses the kit models and the netlist once and then moves the deck from point to point in its control part:

| Run | Points | Moved by |
|---|---|---|
| `mid` | band 16, integral code 0, stage phase, swing | (one transient) |
| `bands` | 64 band and code points, then the proportional step at band 16 | `alter` of the code sources and of `Vstep` |
| `drift` | five temperature and supply points at the lock codes, then the step at band 31 and code 1023 | `alterparam vdd`, `reset` and `option temp`, then `alter` |
| `headroom` | operating points at -40 and 125 °C | `reset` and `option temp` |
| `steps` (step bench) | full scale and the nine code pairs | `alter` of the PWL sources of the register inputs and of `Vhold` |

Every point still starts from its own operating point with the ring's `.ic` kick, and the step bench's pairs each start settled at their first code, as before (doc/notes/int-dac-switch-charge.md). The module-level functions that the noise bench calls (`circuit`, `chain_includes`, `run_deck`, `period_control`, `step_fit`) keep their behaviour.

## Where the time went

We profiled one deck of each bench with `rusage` at tt (schematic, run by hand with the sign-off start-up file):

| Deck | CPU | Parsing | Operating point | Transient |
|---|---|---|---|---|
| Ring, one band point (660 time points, 259 equations) | 4.3 s | 1.3 s | 0.4 s | 2.8 s |
| Step bench, one code pair (2824 time points, 3766 equations) | 15.4 s | 1.9 s | 0.1 s | 13.8 s |

In the ring bench the parsing of 74 decks was a third of the whole. In the step bench the transient is 90% of each run, most of it device evaluation at the 100 ps cap (200 steps a reference cycle), so a single run saves only the parsing.

## Shorter windows

- Band and drift points ran four cycles past the last measured rise. They now stop two cycles past it. A transient's readings do not depend on its stop time (band 5 read 366.775 MHz both ways), and a point whose measure fails is run again over a longer window.
- The proportional steps ran 200 ns past the 20 cycles after the step. They now run 60 ns past them, which is still about 7 time constants of the slowest pole (11 MHz at ss_hot). The tt and ss_hot records cut at 40 to 100 ns gave the same poles and the same step within 0.002 percentage points.
- The measured rises stay at 5 to 9. Written-out waveforms at tt showed that band 0 is still speeding up over its first 12 cycles (below), so an earlier window would move `fmin_mhz` by about 1%.

## Time steps that were under 50 a cycle

The old bench set each time step from an estimate of the frequency, and several estimates were low:

| Run | Old steps a cycle at tt | Cause |
|---|---|---|
| Mid band | 43.7 | guess of 518 MHz against 593 MHz |
| Band 0, code 0 | 47.8 | tail ratio taken with K_f = 1, about 42 at ss_hot (K_f = 0.80) |
| Drift point at the corner | 49.9 | 600 MHz against 601.7 MHz |
| Proportional step | 47 after the step | start frequency only |

The mid run's step is now set for 1.4 times its guess, points below mid band take the tail ratio to the power 0.7, and the drift points and step runs take 1.1 times their frequency. The bench compares every measured frequency with the one its step was set for and runs a point again at a finer step when the ring ran faster. This moved the figures below mid band by up to +0.13% (band 0) and `f_mid_mhz` by +0.14%; the points above mid band moved by less than 0.01%.

## Band 0 is still settling at rises 5 to 9

Frequency over four cycles, against rises 5 to 9, from written-out waveforms at tt (ring bench deck, schematic):

| Point | Rises 1 to 5 | 3 to 7 | 5 to 9 | 7 to 11 | 8 to 12 |
|---|---|---|---|---|---|
| Band 0, code 0 | -1.25% | -1.06% | 0 | +0.65% | +1.06% |
| Band 0, code 1023 | -0.77% | -0.26% | 0 | +0.16% | +0.13% |
| Band 31, code 1023 | -0.04% | -0.02% | 0 | +0.01% | |
| Lock codes, -40 °C, 1.71 V | -0.35% | +0.03% | 0 | +0.01% | 0.00% |

At band 0 and code 0 the ring is still speeding up by about 0.3% a cycle, so `fmin_mhz` reads a little low, and so may the overlap where it falls at the low bands. The bench keeps the window it had, because moving it is a change of the measure, not of its cost. The settled lowest frequency is at least 1% higher, still far from the 400 MHz limit.

## Figures before and after

Ring bench, schematic. Before is the earlier bench at tt, after is this one at tt and ss_hot, and the ss_hot column of the last CI run is given for comparison. All were run on the same circuits.

| Figure | tt before | tt after | ss_hot, CI run | ss_hot after |
|---|---|---|---|---|
| `fmin_mhz` | 252.76 | 253.09 | 231.8 | 232.10 |
| `fmax_mhz` | 1045.02 | 1045.00 | 878.2 | 878.23 |
| `overlap_pct` | 20.15 | 20.11 | 18.0 | 17.98 |
| `drift_margin_pct` | 6.328 | 6.320 | 1.29 | 1.275 |
| `load_headroom_mv` | 47.0 | 47.0 | 36.6 | 36.6 |
| `drift_pct` | 1.669 | 1.667 | 6.41 | 6.427 |
| `lock_band`, `lock_code` | 13, 480 | 13, 480 | 18, 522 | 18, 522 |
| `kf` | 0.858 | 0.858 | 0.80 | 0.801 |
| `prop_step_pole_mhz` | 13.55 | 13.55 | 11.0 | 11.01 |
| `prop_step_pct` | 5.919 | 5.926 | | 4.919 |
| `top_step_pole_mhz` | 18.70 | 18.70 | 14.2 | 14.18 |
| `f_mid_mhz` | 592.78 | 593.63 | | 505.84 |
| `stage_phase_deg` | 44.91 | 44.88 | | 44.91 |
| `swing_mv` | 364.0 | 364.5 | | 347.5 |
| `vbp_v`, `vbn_v` | 0.686, 0.695 | 0.686, 0.695 | | 0.694, 0.669 |

The ss_hot run after was made before the last two cuts: 100 ns past the step's 20 cycles (4.920%), and low-band points stopped by the plain tail ratio. The pole and step above come from its records cut at 60 ns. No other figure depends on where a transient stops.

The step bench's ten records at tt are the same byte for byte before and after, so its figures are unchanged: `kick_ps` 3.141, `kick_fc` -0.7691, `dither_error_lsb` -1.066, `boundary_dnl_lsb` 0.2296, `lsb_na` 59.13, `full_scale_ua` 60.49. At ss_hot it read 3.078 ps and -0.358 LSB (CI run: 3.08 and -0.36).

## CPU minutes

| Bench | tt before | tt after | ss_hot after |
|---|---|---|---|
| `ring` | 6.48 | 4.07, 4.24 | 4.18 |
| `int_dac_step` | 2.66 | 2.17, 2.21, 2.83 | 2.08 |

Each bench ran alone among our runs, but the machine was shared, with a load average of about 1.5 to 2 during the runs before and 2.5 to 4.4 during those after. The same step bench work (byte-identical records) took 2.17 to 2.83 CPU minutes, so a single figure is good to about 30%. The counts are steadier: the ring bench now parses 4 decks instead of 74 (1.3 s each) and its transients take 48,738 time points instead of 65,760 at tt, which puts it near 60% of its old cost on an idle machine. The step bench saves nine parses of 1.9 s out of about 16 s a run, near 12%. The ss_hot ring run still had the 100 ns window after each step.

## Record check in the step figures

The step figures asked a record for one register edge fewer than the dither mean uses, so a record cut just before its last edge stopped the bench with an index error rather than a record error. The check now asks for one edge per code, and a test holds a record cut 0.5 ns before its last edge.

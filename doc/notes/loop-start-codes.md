# Loop start codes at the bench's own corner and N

The loop bench no longer reads its presets from a table of an earlier run. `find_start_codes(folder, ring_hz)` in `benches/start_codes.py` runs the ring bench's deck (bias chain and quadrature core, from `circuit()` in `benches/ring.py`) at the corner in `$SIGNOFF_*`:

- The band comes from five successive-approximation steps at integral code 512, keeping the largest band still slower than `ring_hz`, and then the next band up if it reads nearer, as the band search does.
- The integral code is interpolated between the run at code 512 and a second run in that band placed beyond the target, which must bracket it (the second run moves further out until it does, or the search fails at the rail).
- Each run times the ring between its 5th and 9th rising crossing. A ring too slow to reach the 9th crossing is run again for half the frequency, and a run that still gives none fails the search.

It returns the band, the code, the bracketing pair and every frequency it measured. Six runs took 0.39 to 0.51 CPU minutes in the runs below. The fit of the behavioural oscillator is then made at the start code less and plus 32 LSB. It is made again around the code at which its line gives N x 50 MHz if that code falls outside the two, and again around the settled code before the check run if the settling run ends outside them. None of the runs below needed a second fit.

## Runs outside CI

Two runs of the bench were asked for: the slow-cold crossing (ss, -40 °C, 1.71 V, res and cap low, N = 12) and N = 8 at ss_hot. The crossing ran outside `signoff sim`, with the header that `tools/crossings.sh` writes for that crossing, the leaf cells from a `signoff sim` run of the loop bench and the same start-up file (`ngbehavior=hsa`). N = 8 at ss_hot ran through `signoff sim` with `LOOP_N=8`. Every figure is from the schematic, settling-run figures with the behavioural oscillator path.

Both first ran on the working tree, in which `analog/replica_bias.sp` was being reworked (a replica of five delay cells). Both showed a transistor ring whose period alternated and grew in the check run, so both were run again with the committed `replica_bias` (commit 7c27f6b) placed ahead of the leaf cells, outside `signoff sim`, with everything else unchanged. The dividers were the working tree's, with `load`.

| Figure | Crossing, reworked replica | Crossing, committed replica | N = 8 ss_hot, reworked replica | N = 8 ss_hot, committed replica |
|---|---|---|---|---|
| Start band, code | 6, 487 | 6, 536 | 7, 525 | 7, 423 |
| Bracketing runs (code: MHz) | 474: 598.94, 512: 601.95 | 512: 597.43, 557: 602.22 | 512: 399.08, 544: 401.34 | 360: 394.35, 512: 408.01 |
| Fit codes, MHz | 455, 519: 596.8, 600.8 | 504, 568: 593.8, 601.1 | 493, 557: 398.5, 402.9 | 391, 455: 397.5, 403.3 |
| Settled code | 498.0 | 551.0 | 511.7 | 415.0 |
| Start error | 4718 ps | 4597 ps | 4642 ps | 4572 ps |
| Largest error, last 20 | 39.3 ps | 15.2 ps | 6.25 ps | 6.15 ps |
| Static phase, last 20 | 36.0 ps | 11.7 ps | 2.53 ps | 3.11 ps |
| Hunting, last 40 (rms, peak) | 9.11, 14.3 ps | 3.74, 10.0 ps | 2.87, 5.35 ps | 3.04, 5.91 ps |
| Values of `early`, last 20 | 1 | 2 | 2 | 2 |
| Check count (min, max, periods off N) | 11, 13, 6 | 12, 12, 0 | 8, 8, 0 | 8, 8, 0 |
| Check lag, start and end | 197.6, -2874 ps | 199.4, -498.5 ps | 196.6, -859.4 ps | 197.9, 25.1 ps |
| Check correction | 1554% | 350% | 537% | 87.3% |
| Check first decision | late | late | late | late |
| Check power | 8.52 mW | 7.34 mW | 8.26 mW | 6.86 mW |
| Ring cycles from `load_q` falling to the first feedback edge | 13 | 13 | 7 | 7 |
| CPU minutes (start, fit, settle, align, check, total) | 0.49, 0.39, 10.4, 1.44, 3.48, 16.2 | 0.51, 0.45, 9.84, 1.52, 4.37, 16.7 | 0.39, 0.28, 10.0, 0.46, 2.82, 14.0 | 0.41, 0.27, 9.69, 0.47, 2.34, 13.2 |

The two runs of each pair shared the cores with each other and with other engineers' runs.

## What the runs show

The search found its codes at every corner and N, and the fit bracketed the settled code each time. The settling run locked everywhere. The check run's lag after ten cycles shows where the transistor ring and the fitted line part.

- With the reworked replica, the ring's period alternates from one cycle to the next, and the swing grows. At N = 8 at ss_hot it went from 2503/2522 ps to 2466/2547 ps within 40 ns of a fit deck with the divider held (`vbp` ripple 14 mV, growing), against a steady 2458 ps and 1.3 mV with the committed replica. At the crossing, `vbp` swung 160 mV and the periods ran from 1297 to 2085 ps, so the check run counted 11 to 13 ring cycles a feedback period and lost the phase. The replica's loop looks unstable in that version. This is a finding for `replica_bias`, not a loop bench fault.
- With the committed replica at the crossing, `vbp` still swings 83 mV in the fit deck and the ring's period varies from 1548 to 1766 ps in the check run. The count is right, but the transistor loop settles about 500 ps early against the settling run's static phase. The fitted line is taken with the divider held and reads the mean tail current, so it does not carry this modulation's shift of the mean frequency (0.56% for 500 ps at the proportional path's 0.23 a cycle).
- At the crossing with the reworked replica the settling run had only four of the five halvings of the integral step by cycle 150 (changes of sign at cycles 36, 66, 90 and 126), so its hunting figure is of the 1/16 LSB step and `early` stayed one-sided over the last 20 cycles. Its static phase of 36 ps is near the 40 ps limit: `early` read 1 while the feedback was 7 to 24 ps late, so the sampler decided about 25 ps off the phase detector's zero there.
- At N = 8 at ss_hot the loop settled at 511.7 and 415.0. The first sits on the integral DAC's 511/512 unit carry, as at N = 12 at ss_hot (doc/notes/loop-hunting.md). Hunting was 2.87 and 3.04 ps against the 3 ps line, which is held at N = 12 only.

The check run's correction figure assumes that the transistor loop settles where the settling run does, so it exceeds 100% whenever the transistor ring runs faster than the fitted line at the settled code. The sign of the first decision was right in every run.

## With the replica's final compensation

The reworked replica of the runs above had 0.2 pF of compensation on `vbp` (10 x 10 um). The tree's version now has 1.8 pF (doc/notes/replica-ringing.md), and both runs were made once more with it and the same bench (crossing outside `signoff sim` with the leaf cells of the second tt run, N = 8 through `signoff sim`). A first attempt at this pair was stopped from outside the runs (ngspice exit -15) during its settling runs and gave no figures.

| Figure | Crossing | N = 8 ss_hot |
|---|---|---|
| Start band, code | 7, 553 | 7, 521 |
| Fit codes, MHz | 521, 585: 596.3, 602.5 | 489, 553: 398.1, 402.7 |
| Settled code | 552.7 | 511.5 |
| Start error | 4637 ps | 4637 ps |
| Largest error, last 20 | 12.8 ps | 9.40 ps |
| Static phase, last 20 | 9.67 ps | 5.69 ps |
| Hunting, last 40 (rms, peak) | 3.10, 10.0 ps | 2.70, 5.86 ps |
| Values of `early`, last 20 | 2 | 2 |
| Check count | 12 in every period | 8 in every period |
| Check lag, start and end | 197.5, 9.1 ps | 197.1, 47.7 ps |
| Check correction | 95.4% | 75.8% |
| Check first decision | late | late |
| Check power | 9.16 mW | 8.27 mW |
| CPU minutes (settle, align, check, total) | 19.9, 1.53, 4.26, 27.3 | 19.0, 0.66, 3.45, 24.3 |

Every check-run figure is now in line at both. The crossing's hunting (3.10 ps) is a little over the 3 ps line, which CI holds at its three corners only, and N = 8 at ss_hot again settles on the 511/512 carry. These two runs' settling runs took about twice the CPU of the earlier ones for the same number of time points while sharing the machine, so their CPU times are high.

# Step comparison from one band and one code

## Design

The loop bench now locks the model with the settling run's band held, as the settling run's host writes it: preset band and integral code, no band search, the band at its DAC from time zero (model bench case `preset`). The first lock, with the ring as fitted, starts from the start codes and gives `model_fit_code`. The model's ring is then moved by γ times its lock code less `settled_code`, and locked again from the settled code, until the two codes are within 0.5 LSB (`model_moves`, at most four). The check run and the model's step both start in `start_band` from the moved model's lock code less six LSB (`check_code`). A model that ends its lock in another band than the preset stops the bench, since its codes would not compare.

The cold start with its band search is no longer part of the loop bench. It was what put the model in band 18 at ff_cold while the settling run locked in band 19 (note "Check run far from lock at ff_cold on the extracted core"), and the band it chooses is the model bench's own concern (`coldstart_us`).

## Runs

`signoff sim` of the `loop` bench on this tree (schematic blocks and extracted core, settling run with behavioural oscillator and divider, check run on transistors, model fitted at the corner):

| Figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| `model_fit_code` (as fitted, settling run's band) | 515.0 | 677.3 | 447.8 |
| `settled_code` | 509.9 | 677.7 | 438.9 |
| `model_ring_trim_ppm` | 927 | 0 | 1821 |
| `model_moves` | 1 | 0 | 1 |
| `model_code` (moved) | 510.0 | 677.3 | 438.8 |
| `check_code` (both runs, band) | 504 (24) | 671 (31) | 433 (19) |
| `step_mismatch_pct` (at most 20) | 16.48 | 13.87 | **27.69** |
| The same in the CI run, ff_cold from two bands | 16.41 | 17.77 | 26.50 |
| `step_code_mismatch_lsb` | 0 | 0 | 0 |
| `check_correction_pct` (at least 50) | 68.17 | 86.64 | 55.09 |
| CPU minutes of the bench | 19.2 | 18.2 | 29.7 |

At tt and ss_hot the model already locked in the settling run's band, so the runs compare as before. At ss_hot the model as fitted now locks within 0.4 LSB of the settled code and is not moved, where the earlier move took it by -69 ppm. At ff_cold both runs now start in band 19 from the same code, and `model_agreement` is still missed.

## What is left at ff_cold

| Edge | Transistors (ps) | Model (ps) | Code, both |
|---|---|---|---|
| 0 | 197.8 | 197.8 | 433 |
| 1 | 227.3 | 195.5 | 433 |
| 2 | 218.9 | 179.4 | 433 |
| 3 | 200.9 | 162.7 | 434 |
| 4 | 198.2 | 145.4 | 435 |
| 5 | 166.2 | 127.7 | 436 |
| 6 | 140.7 | 109.9 | 437 |
| 7 | 127.0 | 92.0 | 438 |
| 8 | 114.0 | 74.1 | 439 |
| 9 | 92.7 | 56.1 | 440 |
| 10 | 77.0 | 38.1 | 441 |

The largest difference is 52.8 ps at the fourth edge, 27.69% of the 190.8 ps step.

Over the first compared cycle the transistor ring runs at 598.0 to 598.9 MHz (check run, 5 ns windows) and its lag grows by 29.5 ps, where the model's falls by 2.3 ps. From the second edge the two move in parallel, with the transistor top a nearly constant 30 to 50 ps later, and the integral codes agree at every edge. So the miss is made in the first one or two cycles after the release, and the rest is that offset carried along.

Two causes were looked at:

- The transistor filter holds a mean offset in lock that the model does not. Over the settling run's last 40 cycles at ff_cold the mean of `vprop` less `vprop_ref` is 1.73 mV, a mean pump current of 206 nA, while the model's mean pump current in lock is -0.9 nA. The model is moved onto the settling run's lock code with almost no offset, so with `vprop` at `vprop_ref` its ring runs faster than the transistor ring at the same code. We gave the model a constant leak into its filter and moved it with the ring until its mean pump current matched the settling run's, in model runs alone against the transistor record of the 1.5 ns start-lag run at ff_cold (note "Settling run: a closer start does not shorten it"): the mismatch went from 27.59 to 25.83%. This is not enough, and the leak was not kept.
- The check run's feedback edges scatter against the ring's own edges. The two tt runs of this tree whose check decks differ only in the reference's edges, by 0.1 ps, give ring frequencies that agree within 150 ppm over every 5 ns window, yet the feedback edge at the second compared edge lies 205.6 ps before the nearest ring edge in one and 187.5 ps before it in the other. The feedback's phase error there reads 219.5 and 238.4 ps. We ran the final tt check deck again by hand with a 20 ps cap in place of 40 ps (13267 time points against 7769, 6.2 CPU minutes against 4.2). The feedback then lies 204 to 209 ps before the nearest ring edge at each of the first five compared edges, but the whole record moves: the first error reads 147.2 ps against 216.0, because the align run that placed the reference ran at 40 ps, and the lag falls by 230 ps over the ten cycles against 163 ps, the equivalent of about 330 ppm of ring frequency.

So at the 40 ps cap, about 26 points a ring cycle, the transistor ring and dividers carry a few hundred ppm and several ps a cycle of the time step's own error, which is of the order of the row's margin. The fit runs that set the settled code take the same cap, so the model is moved onto a lock code that carries it too. A comparison that can resolve the first cycles needs the fit, align and check runs at 50 or more points a ring cycle (a 16 ps cap), about 2.5 times their CPU, which CI cannot hold now (note "Settling run: a closer start does not shorten it"). It was not run at ff_cold.

So the miss at ff_cold stands, now with both runs in band 19 from the same code.

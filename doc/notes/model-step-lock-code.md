# Step comparison: the model's lock code against the transistor loop's

## What failed

With the per-mode pump, `model_agreement` read 11.74, 32.32 and 27.33% at tt, ss_hot and ff_cold against 20 (CI run of the flat-gain design on a clean clone, loop bench). The integral codes of the check run and the model's step agreed at every edge, so the miss was in the phase.

## Cause

The check run and the model's step start from the same code, six LSB below the model's lock code. The model's lock code and the closed transistor loop's did not agree:

| | tt | ss_hot | ff_cold |
|---|---|---|---|
| Model's lock code (`model_code`, ring as fitted) | 583.6 | 522.8 | 528.9 |
| Settling run's lock code (`settled_code`) | 581.9 | 520.5 | 524.2 |
| Lock code that a fit of the check run's record gives | 582.8 | 518.9 | 526.7 |
| The same fit of the model's step record | 584.3 | 523.3 | 529.6 |
| Proportional gain a cycle from the same fits, transistors and model | 0.20, 0.22 | 0.20, 0.22 | 0.25, 0.25 |

The fits take `fb − ref` at each edge as the last one less a gain times the error one edge back, plus γ·T times the code's distance from a lock code (γ the fitted d ln f / d code, 184 to 206 ppm an LSB, so γ·T is 3.7 to 4.1 ps a cycle). They were made from the records of that CI run. The model fits to 0.1 to 1.3 ps rms, and the transistor records to 3 to 6 ps.

So the proportional gains agree within 10%, and the ring in the model runs 1.5 to 4.4 LSB slower at the start code than the closed transistor loop's. Each LSB moves the phase by about 4 ps every cycle, 40 ps over the ten compared cycles, a fifth of the 200 ps step. The model's ring takes its frequency at the lock point from the ring deck's start-code runs (`f_point`), which differ from the oscillator path's runs by 350 to 440 ppm (`fit_lock_error_ppm_n12`) with the time step, and the closed transistor loop settles a further few LSB from where its held fit runs put 600 MHz.

## Fix

The loop bench now runs the model's cold start twice. The first, with the ring as fitted, gives `model_fit_code`. The model's ring frequency is then moved by γ times `model_fit_code` less the settling run's `settled_code` (`model_ring_trim_ppm`), and the second cold start gives the lock code and static phase that the check run and the model's step start from. Both runs then start six LSB below their own lock code. The settling run is transistors except the oscillator and divider, which are fitted to transistor runs of the same deck, and its lock code is the closed loop's.

The model's step case was first rerun alone against the CI run's transistor records, from the same start codes, with the ring moved onto the settling run's lock code (model bench, parameters of that CI run): 13.6, 14.9 and 16.1% at tt, ss_hot and ff_cold, against 11.7, 32.3 and 27.3% unmoved. At tt, where the two lock codes were 1.7 LSB apart, the move shifts the model's late edges past the transistor record, which lags over the first two edges while the filter's offset builds up from `hold`.

## Runs

`signoff sim` of the `loop` bench at each corner with the fix, one at a time with nothing else running (schematic; settling run with behavioural oscillator and divider, check run on transistors, model fitted at the corner):

| Figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| `model_fit_code` (model's lock code as fitted) | 583.6 | 522.8 | 528.9 |
| `settled_code` | 581.9 | 520.5 | 524.2 |
| `model_ring_trim_ppm` | 316 | 438 | 962 |
| `model_code` (moved) | 581.9 | 520.5 | 524.2 |
| `check_code` | 576 | 515 | 518 |
| `step_mismatch_pct` (at most 20) | 10.58 | 12.92 | 14.66 |
| The same before the move (CI run) | 11.74 | 32.32 | 27.33 |
| `check_correction_pct` (at least 50) | 78.79 | 97.69 | 67.88 |
| CPU minutes of the bench | 24.3 | 26.6 | 30.1 |

The largest differences now sit at the first two edges, where the transistor top's lag grows by 10 to 21 ps while the model's falls, as the filter's mean offset builds up from `hold` (doc/notes/model-step-integral.md). Every other loop row held at each corner; the settling run is unchanged, so `early_values` is still 1 at tt (row `settle_decisions`, listed).

## Planted fault

`tests/planted/model_int_dac_double.patch` (doubles the model integral DAC's current for every code away from mid-code; a deliberate test bug applied to a copy) was run with the fix: `signoff sim` of the `loop` bench at tt on a patched copy, 25.3 CPU minutes. The patched model locks at 547.5 as fitted, 34 LSB from the settling run's 581.9, so the move is -6320 ppm. Since each of the patched model's LSB moves its ring twice as far as γ says, the moved model locks at 487.7, not at 581.9, and the check run starts the transistor ring at 482, about 100 LSB below its own lock code. `step_mismatch_pct` reads 608.9% (row `model_agreement` missed), with the codes 11 LSB apart by the tenth edge. The move takes γ from the block fits and is made once, so a model whose tuning does not follow its fit is not moved onto the transistors' lock code, and the comparison shows it.

## Assertion count

The first version of the fix did not add the assertion failures of the first cold start (the ring as fitted) to `model_failures`, so a failed assertion there would have gone unreported. `model_failures` now sums both cold starts and the step run.

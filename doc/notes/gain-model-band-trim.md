# Check run far from lock at ff_cold on the extracted core

## What failed

The loop bench at ff_cold on the extracted core (`signoff sim`, run folder `loop_ff_cold_x`) stopped after its check run: the feedback lagged the reference by 0.2, 0.96, 1.6 and 2.0 ns at the first four compared edges and by 3.2 ns at the tenth, so the loop was nowhere near lock. The settling run had locked in band 19 at code 441 (static phase about -17 ps).

## Cause

The model's cold start with its ring as fitted locked in band 18 at code 576.0, one band below the start codes' band 19. The bench moves the model's ring by γ times `model_fit_code` less `settled_code` (doc/notes/model-step-lock-code.md), which assumes that both codes are in the same band. Across a band the codes do not compare: the move came to about 2.5%, the moved model locked in band 17 at code 570.5, and the check run put the transistor top at band 17 and code 564, where the ring runs slow by about that much.

## Fix

When the model's cold start as fitted locks in another band than the settling run, the move also takes the fitted band ratio, ((base + model band) / (base + settling band)) to the power K_f, so that the moved model runs at the target on the settling run's band and code. With the ff_cold fit above (base 11, K_f near 0.93) the move is about -0.6% in place of 2.5%. The CI run on f1bea69 was the first loop bench run at ff_cold with the fix.

## Second failure

The CI run of the design with that fix (`.ci/run` on f1bea69) still failed at ff_cold: `check_correction_pct` -167.3% and `step_mismatch_pct` 247.9%. The moved model locked in band 18 again, at code 563.6, and the check run at band 18 and code 558 ended 516 ps late. One band down, the transistor ring needs about 24 LSB more than the model's band law gives, because the model has one K_f for bands and codes while between bands the transistors go as about 0.85 to 0.9 of the tail current (listed as `model-band-spacing`). So a check run in the model's band starts far from the transistors' lock code.

## Second fix

Where the model locks in another band than the settling run, the check run now starts from the settling run's band and settled code less six LSB, and the model's step from its own band and lock code less six LSB. In the same band nothing changes. The loop bench at ff_cold then gave (`signoff sim`, 27.5 CPU minutes): check run from band 19 and code 433, 53.96% of the start lag removed, 12 ring cycles in every feedback period, the first decision late, 14.95 mW, and a step mismatch of 27.68%. The transistor lag grows by 44 ps over the first reference cycle where the model's falls by 4 ps, and after that the two differ by a nearly constant 36 to 54 ps (the same shape at tt, where the offset is about 28 ps and the mismatch 15.82%). The cause of the first cycle's difference was not traced, and `model_agreement` at ff_cold stands in `signoff/pending`. The code mismatch, 125 LSB, only compares codes of two bands.

In the CI run on d8fb63e, with the output buffer's trim units steered, the check run at ff_cold removes 54.7% of its start lag and draws 15.03 mW, the first cycle's growth is 34 ps, and the step mismatch is 26.50%.

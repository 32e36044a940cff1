# Check run far from lock at ff_cold on the extracted core

## What failed

The loop bench at ff_cold on the extracted core (`signoff sim`, run folder `loop_ff_cold_x`) stopped after its check run: the feedback lagged the reference by 0.2, 0.96, 1.6 and 2.0 ns at the first four compared edges and by 3.2 ns at the tenth, so the loop was nowhere near lock. The settling run had locked in band 19 at code 441 (static phase about -17 ps).

## Cause

The model's cold start with its ring as fitted locked in band 18 at code 576.0, one band below the start codes' band 19. The bench moves the model's ring by γ times `model_fit_code` less `settled_code` (doc/notes/model-step-lock-code.md), which assumes that both codes are in the same band. Across a band the codes do not compare: the move came to about 2.5%, the moved model locked in band 17 at code 570.5, and the check run put the transistor top at band 17 and code 564, where the ring runs slow by about that much.

## Fix

When the model's cold start as fitted locks in another band than the settling run, the move also takes the fitted band ratio, ((base + model band) / (base + settling band)) to the power K_f, so that the moved model runs at the target on the settling run's band and code. With the ff_cold fit above (base 11, K_f near 0.93) the move is about -0.6% in place of 2.5%. The CI run of this design is the first loop bench run at ff_cold with the fix; its figures are in the README.

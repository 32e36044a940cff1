# Check run far from lock at ff_cold on the extracted core

## What failed

The loop bench at ff_cold on the extracted core (`signoff sim`, run folder `loop_ff_cold_x`) stopped after its check run: the feedback lagged the reference by 0.2, 0.96, 1.6 and 2.0 ns at the first four compared edges and by 3.2 ns at the tenth, so the loop was nowhere near lock. The settling run had locked in band 19 at code 441 (static phase about -17 ps).

## Cause

The model's cold start with its ring as fitted locked in band 18 at code 576.0, one band below the start codes' band 19. The bench moves the model's ring by γ times `model_fit_code` less `settled_code` (doc/notes/model-step-lock-code.md), which assumes that both codes are in the same band. Across a band the codes do not compare: the move came to about 2.5%, the moved model locked in band 17 at code 570.5, and the check run put the transistor top at band 17 and code 564, where the ring runs slow by about that much.

## Fix

Not made yet. The move must be taken only when the model's band is the settling run's, or be computed from the model's frequency at the settling run's band and code. Until then the ff_cold figures on the extracted core are missing.

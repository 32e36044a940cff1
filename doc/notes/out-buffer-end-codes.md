# Output buffer end codes with the doubler driving

The datasheet's `out_buffer` figures (duty at codes 0, 15 and 31, the step a code and the trim room) come from the `out_buffer` deck, which drives the buffer with ideal 400 mV pulses through 1 kOhm. No bench had read `clk_out` at the end codes with the extracted core's doubler as the driver, and the TRIM register lets a user apply any code while `duty_enable` is 0.

## Run

The `duty` bench's deck on 2fc478e: extracted core, schematic `bias_gen`, `out_buffer` and `duty_detector`, 200 fF MIM spine, nominal sample (`signoff sim signoff/almquad.toml duty --samples 0` at each corner). The bench was changed in a scratch copy, not committed, to stop after its bias search at 1.2 GHz and then hold each code for 4 ns and eight periods, counting the rises of `clk_out` and reading its duty over four periods.

| Code | tt | ss_hot | ff_cold |
|---|---|---|---|
| 0 | 36.99% | no edge, 0.00 to 0.00 V | 37.52% |
| 1 | 38.01% | no edge, -0.01 to 0.09 V | 38.43% |
| 2 | 38.99% | swings to 1.21 V only | 39.32% |
| 4 | 40.90% | 31.09% | 41.07% |
| 8 | 44.44% | 41.52% | 44.30% |
| 15 | 50.07% | 51.99% | 49.63% |
| 16 | 50.90% | 53.37% | 50.42% |
| 24 | 57.21% | 68.19% | 56.44% |
| 28 | 60.66% | no edge, 1.69 to 1.72 V | 59.55% |
| 30 | 62.46% | no edge, 1.71 V | 61.20% |
| 31 | 63.47% | no edge, 1.71 V | 62.06% |

Codes 3, 25 to 27 and 29, 1.0 and 0.8 GHz, mismatch samples and the crossings were not run.

## Cause

Not established. The run read `clk_out` alone, not the doubler's outputs or the converter's nodes. What it shows is that each trim unit moves the duty further at ss_hot, 1.47% a code between codes 8 and 20 against 0.80% at tt and 0.76% at ff_cold (codes 8 to 24), and that past code 4 down or code 24 up the converter stops. A smaller or slower doubler swing at ss_hot than the deck's ideal 400 mV drive would give both, and the doubler's outputs at ss_hot are the first thing to read.

## Fix

Not made. The search reaches those codes only when the duty at code 24 reads low or at code 8 reads high, an error of 18% or 8.5% at ss_hot, and a stopped `clk_out` still gives the detector a decision the right way. A user code through TRIM has no such guard. A clamp of TRIM, a narrower trim range or a smaller unit current at the slow corner would each mend it, and each moves the trim room and the tracking rows, so the item is listed as `trim-end-codes`.

# Step comparison through the integral path

The `model_agreement` row compares the fitted model with the whole transistor top on the loop bench's check run. Both runs now start from the same band and integral code, six LSB below the fitted model's lock code, with the feedback 200 ps late against the model's static phase. The logic holds the integral path for one cycle after the release and then acquires at one LSB a cycle, halving the step at each change of sign of `early`. The ring starts about 1100 ppm slow at tt (184 ppm an LSB), so the lag grows at first, and from the third edge the code rises by one LSB a cycle and reaches the lock code at the eighth. The feedback stays late over the ten edges, so the code ramps the same way in both runs, and the phase is shaped by the integral path as much as by the proportional path.

| Figure | Definition |
|---|---|
| `step_mismatch_pct` | Largest \|transistor − model\| of `fb` − `ref` over reference edges 1 to 10, in % of `step_ps` |
| `step_ps` | The check run's first phase error less the model's static phase |
| `step_code_mismatch_lsb` | Largest \|transistor − model\| of the integral DAC's code, read 1 ns ahead of reference edges 0 to 10 |
| `check_code` | The start code of both runs |

## What failed before

The check run and the model's step case started at the lock code and tracked at 1/32 LSB from the first cycle, so the integral code moved by about 0.3 LSB in ten cycles and the comparison saw the proportional path alone. Doubling or halving the model's integral DAC gain, 30 ps of sampler offset, or the integral DAC pole at a tenth moved the model's last edge by at most 0.13 ps.

## Run at tt

`signoff sim` of the `loop` bench at tt on this tree (check run on transistors, schematic; model fitted to schematic block runs at tt), 15.9 CPU minutes:

| Edge | Transistors (ps) | Model (ps) | Code, both |
|---|---|---|---|
| 0 | 211.1 | 211.2 | 578 |
| 1 | 233.9 | 218.1 | 578 |
| 2 | 229.7 | 209.5 | 578 |
| 3 | 228.1 | 194.7 | 579 |
| 4 | 201.6 | 176.1 | 580 |
| 5 | 172.4 | 155.6 | 581 |
| 6 | 160.4 | 134.4 | 582 |
| 7 | 136.9 | 113.2 | 583 |
| 8 | 120.8 | 92.2 | 584 |
| 9 | 105.7 | 71.5 | 585 |
| 10 | 73.9 | 51.2 | 586 |

`step_mismatch_pct` is 17.28% of a 197.5 ps step and `step_code_mismatch_lsb` is 0. The transistor top's lag grows by 23 ps more than the model's over the first edge, while the filter's mean offset builds up from `hold` (doc/notes/loop-two-runs.md), and stays 17 to 34 ps behind from there. The check run removes 53.4% of its start lag by the tenth edge, where the model removes 70.7% from the same start.

## What the comparison now sees

The model's step case was rerun alone against the transistor record above, with one parameter changed at a time (model bench, parameters of the tt run above):

| Change to the model | `step_mismatch_pct` | Last edge (ps) | Codes |
|---|---|---|---|
| None | 17.28 | 51.2 | 578 to 586 |
| Integral DAC gain doubled about the start code (band current set so that the start code keeps its tail current) | 48.68 | -22.3 | 578 to 586 |
| Integral DAC gain halved about the start code | 17.20 | 88.7 | 578 to 586 |
| Integral DAC pole at a tenth (34 MHz) | 16.81 | 54.6 | 578 to 586 |
| Sampler offset 30 ps more | 17.28 | 51.2 | 578 to 586 |

A doubled integral gain moves the last edge by 73 ps and fails the row. A halved gain moves it by 37 ps but toward the transistor record, which lies between the fitted model and the halved one over the last edges, so the largest difference stays where it was. The sampler offset changes nothing, because the feedback is late by much more than 30 ps at every decision.

## Planted fault

`tests/planted/model_int_dac_double.patch` doubles the current of every code away from mid-code in `model/int_dac.sv`. It is a deliberate test bug, applied to a copy of the tree, never a switch in the product.

`signoff sim` of the `loop` bench at tt on a copy of this tree with the patch applied (15.8 CPU minutes) gave:

| Figure | Unpatched | Patched |
|---|---|---|
| Model's lock code (`model_code`) | 583.5 | 547.5 |
| Start code of both runs (`check_code`) | 578 | 541 |
| `step_ps` | 197.5 | 199.0 |
| `step_mismatch_pct` (`model_agreement`, at most 20%) | 17.28 | **327.6** |
| `step_code_mismatch_lsb` | 0 | 0 |
| `check_correction_pct` (at least 50%) | 53.37 | **-284.3** |
| `check_first_early` | 0 | 0 |
| `check_count_errors` | 0 | 0 |

The patched model locks 36 LSB nearer mid-code, so the check run starts the transistor ring 43 LSB below its own lock code while the model starts 6.5 LSB below its own. The transistor lag grows to 778 ps by the ninth edge, and the model's peaks at 269 ps and falls to 109 ps by the tenth. The codes still match, because the feedback stays late in both runs and the code ramps from 541 to 549 in each. The settling run's figures are the same in both runs, since the settling run does not use the model. The model-only runs above show that a doubled gain fails the row even from a start that keeps the model's lock point.

## Other corners

`signoff sim` of the `loop` bench on this tree, unpatched (schematic; settling run with behavioural oscillator and divider):

| Figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| `check_code` (model's lock code) | 578 (583.5) | 517 (523.0) | 523 (528.9) |
| `step_mismatch_pct` | 17.28 | 13.63 | 18.61 |
| `step_code_mismatch_lsb` | 0 | 0 | 0 |
| `check_correction_pct` | 53.37 | 68.50 | 97.93 |
| `check_first_early` | 0 | 0 | 0 |
| `check_count_errors` | 0 | 0 | 0 |
| CPU minutes of the bench | 15.9 | 18.7 | 31.1 |

At ss_hot the transistor top lags the model by up to 18 ps over the first three edges and leads it by up to 27 ps from the fifth edge on, and at ff_cold by up to 38 ps from the fifth edge on, ending 21 ps earlier. The ff_cold run shared the cores with other runs (its settling run alone took 18.7 CPU minutes, against 21.1 for the whole bench in the last CI run).

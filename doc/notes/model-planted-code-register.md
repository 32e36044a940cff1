# Planted fault in the model's integral path timing

`tests/planted/model_code_register_early.patch` makes the model's integral DAC take each new code as soon as the logic sets it, where the code registers beside the transistor DAC pass it on at the falling reference edge, half a period later. It is a deliberate test bug, applied to a copy of the tree and never a switch in the product. It leaves the model's lock code where it was, so the step comparison can catch it only through the integral path's timing. It is not caught.

## Run

`signoff sim` of the `loop` bench at tt on a patched copy of this tree (schematic blocks, extracted core, 20.6 CPU minutes), against the unpatched run of the same tree:

| Figure | Unpatched | Patched |
|---|---|---|
| `model_fit_code` | 515.0 | 514.9 |
| `model_code` (moved) | 510.0 | 510.0 |
| `check_code` | 504 | 504 |
| `model_static_phase_ps` | 11.28 | 11.85 |
| Model's tenth edge (ps) | 51.7 | 45.0 |
| `step_mismatch_pct` (`model_agreement`, at most 20) | 16.48 | 16.13 |
| `step_code_mismatch_lsb` | 0 | 0 |

The patched model's ring takes each one-LSB step half a period sooner, so its phase gains a little under 1 ps at each of the eight steps, 6.7 ps by the tenth edge. The largest difference from the transistor record lies at the second edge unpatched and the third patched (33.7 and 33.0 ps), where the code has moved by one LSB at most and the patch moves the model by under 1 ps.

Model runs alone against the transistor record of an earlier run at tt (the same check deck but for a reference 0.1 ps earlier) show the same for the integral DAC pole:

| Change to the model | `step_mismatch_pct` |
|---|---|
| None | 9.56 |
| Code registers without the half period | 9.91 |
| Integral DAC pole at a tenth (36 MHz) | 9.48 |
| Integral DAC pole at a hundredth (3.6 MHz) | 15.89 |

## Why the comparison misses it

The check run's feedback edges scatter by more than the fault moves the model. The three check runs at tt on this tree differ only in where the reference's edges fall, by 0.1 to 0.6 ps, and their ring frequencies agree within 150 ppm over every 5 ns window, yet the transistor phase error reads 219.5, 238.4 and 221.0 ps at the second edge and 101.5, 95.8 and 112.1 ps at the eighth. The feedback edge moves by up to 18 ps against the nearest ring edge from one run to the next. With a 20 ps cap in place of 40 ps (the final tt check deck run by hand) it stays 204 to 209 ps before the ring edge, so most of that scatter is the time step's. A fault that moves the model by 1 ps a cycle cannot be told from it.

## What would catch it

- A check run whose feedback edges are reproducible to about 1 ps, so that a difference of a few ps at the late edges can be told from the deck's own scatter: fit, align and check runs at 50 points a ring cycle or more, about 2.5 times their CPU.
- A comparison in which the integral path's timing builds up instead of staying under 1 ps a step, for example a reference frequency step whose phase ramp the integral path must take out over 30 to 50 cycles, compared edge by edge from the release onwards.

Either is a change to the check run and to the `model_agreement` measure, and neither is made here.

## The integral DAC gain fault again

`tests/planted/model_int_dac_double.patch`, which doubles the model's integral DAC current away from mid-code, was run the same way on a patched copy of this tree (`signoff sim` of the `loop` bench at tt, 21.2 CPU minutes). It used to fail `model_agreement` only through the move onto the settling run's lock code, which left the patched model 94 LSB from it. Now the moves put the patched model's lock code at 510.1 against 509.9 after four moves (513.3 as fitted, 1208 ppm in all), and both runs start from 504. Six LSB below its lock code the patched ring is twice as far below its target as the fitted one would be, so its lag grows to 249.9 ps by the second edge where the transistors' falls to 228.4 ps, and `step_mismatch_pct` reads 31.82% against 16.48% unpatched, with the codes equal at every edge. So this fault is now caught through the integral DAC's gain, which sets how far from lock the shared start code puts each ring, and not through a static move.

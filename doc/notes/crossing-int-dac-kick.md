# int_dac code-step kick at the crossings

The `int_dac` units steer their current between `iout` and a dump node held by a diode replica of the `vtoi` tail diode, and each switch pair is driven by a cross-coupled NOR pair (doc/notes/int-dac-switch-charge.md). The `int_dac_step` bench meets its 5 ps row at tt, ss_hot and ff_cold, but misses it at both crossings.

| Figure | `ss_cold_low` | `ff_hot_high` |
|---|---|---|
| `int_dac_step.kick_ps` (limit at most 5) | **5.341** | **6.041** |
| Worst kick, pair and direction | -1.689 fC, 896 to 895 | -1.454 fC, 896 to 895 |
| Kick of the step back, 128 to 127 | -1.223 fC | +0.089 fC |
| Kick of the step up, 127 to 128 and 895 to 896 | +0.744, +0.536 fC | -0.336, -0.402 fC |
| `dither_error_lsb` | -0.388 | -0.819 |
| `boundary_dnl_lsb` | -0.683 | +0.169 |
| `lsb_na`, `full_scale_ua` | 74.15, 75.85 | 58.0, 59.33 |

The figures come from `signoff sim crossings/almquad.toml int_dac_step` at each crossing on commit 32b9942 (schematic), and the per-pair kicks from the same records through `tools/dac_step.py`. The earlier design read 5.32 and 6.12 ps there, so the gain by ratios did not move the kick.

## Cause

The step back across a unit boundary (a unit from `iout` to the dump, the seven binary cells the other way) gives the worst kick at both crossings, and at both it grows with the code.

- At `ff_hot_high` the step back moves from +0.09 fC at code 128 to -1.45 fC at 896, while the step up stays near -0.4 fC. This is the dump node's distance from `vbn`, which the diode replica matches only near mid-code, as found at ss_hot before.
- At `ss_cold_low` the step back is already -1.22 fC at code 128. An operating point of the step deck's netlist there, with every cell steered to `iout`, puts the unit cell drains at 1.460 V, so a unit cell has 250 mV across it against a saturation voltage of 220 mV. The steering switch needs 550 mV between the cell drain and `vbn` (0.911 V), because its threshold with body effect is 1.11 V at ss and -40 °C. With 30 mV to spare, the cell current follows its drain voltage, so a switch's transient moves charge into `iout`. The same loss of headroom gives the `int_dac` deck's full scale 2.7% low there (0.6% at `ff_hot_high`) and the -0.68 LSB step at each unit boundary. At `ff_hot_high` the same cell has 494 mV across it against 242 mV.

## Attempt

A smaller dump diode raises the dump node at every code, which should take the step back at high codes towards zero. With the diode at W = 7.6 um in place of 11.4 um (`signoff sim` of the step bench at both crossings on a working copy of c57fa1c):

| Pair, direction | `ss_cold_low` | `ff_hot_high` |
|---|---|---|
| 128 to 127 | -0.777 fC | +1.561 fC |
| 896 to 895 | -1.647 fC | -1.423 fC |
| 64 to 63 | -0.218 fC | +1.762 fC |
| `kick_ps` | 5.21 | 9.16 |

The step back at high codes hardly moved, because there the dump diode carries little current and sits near its threshold whatever its width, while the low codes moved by up to 1.5 fC. The diode was put back at 11.4 um.

## Fix

The block was not mended. New switches or an amplifier would change the integral path of every bench that holds `int_dac`, so the sign-off corners' runs of the ring, noise, loop and model benches would have to be made again. Two changes would address the two parts:

- more room for the cells at ss and -40 °C, for example switches of pfet_01v8_lvt or a lower `vbn`;
- an amplifier that holds the dump node at `vbn` at every code in place of the diode replica, since a passive diode cannot follow `vbn` at both ends of the code range.

The miss stays listed as `crossing-int-dac-kick`.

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

## Attempts

Each attempt was a working copy of c57fa1c, run with `signoff sim` of the step bench (schematic). The kicks of the design are 5.34 and 6.04 ps at the crossings and 2.93, 3.45 and 3.50 ps at tt, ss_hot and ff_cold (CI run on 0e4459c).

| Attempt | Change | `ss_cold_low` | `ff_hot_high` | tt | ss_hot | ff_cold |
|---|---|---|---|---|---|---|
| 1 | dump diode W = 7.6 um in place of 11.4 um | 5.21 | 9.16 | | | |
| 2 | an amplifier holds the dump node at `iout` (nfet_01v8_lvt pair at Iband/25, pfet mirror, 200 fF at its output driving a pfet source of W = 12 um, and the diode at 34 um) | 6.00 | 3.64 | | | |
| 3 | and every steering switch pfet_01v8_lvt at the same size | 2.11 | 5.02 | | | |
| 4 | the amplifier, and low-Vt switches on the units alone | 4.16 | 3.26 | | | |
| 5 | the amplifier, and low-Vt switches on the cells of 8 LSB and more | 2.04 | 3.32 | 2.49 | **10.69** | 2.24 |
| 6 | as 5, but the amplifier drives an nfet sink (W = 6 um, L = 1 um), with a standing 128 LSB unit into the dump node, a 1.4 um diode and 450 fF at the amplifier's output | **6.46** | | | **90.88** | |

What each showed:

- A smaller diode raises the dump node at low codes (the step back at 128 moved by up to 1.5 fC) but hardly at high codes, where the diode carries little current and sits near its threshold whatever its width.
- The amplifier takes the code out of the kick at `ff_hot_high` (the step back reads -0.79 to -0.88 fC from code 128 to 896) and leaves `ss_cold_low` flat at about -1.5 fC.
- Low-Vt switches give the cells room at `ss_cold_low` and remove that offset. On every switch they bring back a kick that grows with the code at `ff_hot_high`. On the units alone they leave the binary cells short of room, and the unit boundary step is 2.6 LSB there (`boundary_dnl_lsb` 1.59).
- Attempt 5 meets the row at both crossings, tt and ff_cold, but at ss_hot its step back grows from +0.32 fC at code 128 to -2.81 fC at 896. An operating point of that deck, with the code registers at their power-up state, put the dump node 59 mV above `vbn` (0.745 against 0.686 V) with the pfet source off, so the diode took less than the dump current at the output's voltage there. Why the diode falls short at ss_hot was not traced. The amplifier also adds about 130 uA from the supply at code 1023 (`int_dac` deck at `ff_hot_high`, 244 against 111 uA).
- Attempt 6 was meant to hold the dump node at both ends of the code range at ss_hot. It read 6.46 ps with a unit boundary step of 2.7 LSB at `ss_cold_low` and 90.88 ps with a boundary error of 15.75 LSB at ss_hot, so the sink did not hold the dump node. Its loop was not examined, and its other corners were stopped.

## Fix

The block was not mended, and `int_dac` stays as it was before these attempts. Two changes would address the two parts:

- more room for the cells at ss and -40 °C, which low-Vt switches on the cells of 8 LSB and more give;
- an amplifier that holds the dump node at `vbn` at every code, with its diode and source sized so that it holds at ss_hot too.

Attempt 5 is the starting point. Its diode and source must be sized again and checked at all five corners, and the ring, noise, loop and model benches run again, because the integral path of each of them holds `int_dac`.

The miss stays listed as `crossing-int-dac-kick`.

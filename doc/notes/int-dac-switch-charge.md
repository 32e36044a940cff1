# int_dac: code-step kick from switch channel charge

The steering DAC moves no charge at the cell drains, but its first step bench at tt still showed a kick of 1.3 fC at each unit boundary (127 to 128 and the six like it), about 6 ps of feedback phase with K_f taken as 1. Every boundary kick had the same size and sign, whatever the boundary.

Cause: at an upward boundary the seven binary out switches turn off and one thermometer out switch turns on. The channel charge of a turning-off pfet goes partly into `iout`, and the binary switches for 32 and 64 LSB were as wide as the unit switches (2 um), so the off-going side carried three times the channel charge of the on-going side.

Fix: the binary switches are sized to their current (0.42 um up to 16 LSB, 0.5 um for 32 LSB, 1 um for 64 LSB, 2 um for a unit). The worst kick at tt fell to 0.64 fC, 2.9 ps with K_f taken as 1.

The measure itself was changed on the way. The first version integrated the current outside the band between the two static values, which counts both lobes of a bipolar spike. The ring integrates the signed charge, so the bench now reports the signed charge beyond an ideal step at the register edge.

## Kicks of 11.7 to 65.8 ps in the CI run: the bench, not the DAC

The CI run of the finished design read kicks of 28.7, 65.8 and 11.7 ps at tt, ss_hot and ff_cold, and a boundary step that still differed from one LSB by 2.9 to 9.6 LSB in the second cycle after it, where the static DNL is 0.2 LSB.

Cause, found by writing out the tail current, `vbn`, the cell drains, the dump node and the filtered unit gate through the 127 to 128 step at tt: the current through the ideal sources that hold the four tail drains swung by +-2.5 uA from one time point to the next for the rest of the cycle after each register edge, while every node voltage stepped cleanly. That is the trapezoidal method ringing in the current of an ideal voltage source across a capacitance; `.option method=gear` on the same deck gave a clean one-LSB step with no overshoot. The ringing does not average out over the sample points that the figure integrates, so it read as charge. The bench also ran every pair in one transient after a step from code 0 to code 1023, whose disturbance of the 5.2 MOhm unit gate filter decays over about 30 us, so the later pairs sat on a drifting gate.

Fix (bench only, the DAC is unchanged): gear integration, and one run per pair from an operating point at its first code, so only that pair's steps are on the filtered gate, as in the loop, where the code moves an LSB at a time. The LSB comes from its own run of code 0 and code 1023 with `hold` high, which bypasses the filters. The step bench then read a worst kick of 0.37 fC, 1.77 ps with K_f taken as 1, a dither error of -0.064 LSB and a boundary DNL of 0.28 LSB at tt (int_dac_step bench, schematic, run outside CI).

## Kick at ss_hot after the bench was mended

The mended bench read 1.77, 6.5 and 1.31 ps at tt, ss_hot and ff_cold (step bench, schematic, outside CI). At ss_hot the kick of the step back from B to A fell with the code, from +1.22 fC at 128 to 127 to +0.13 fC at 896 to 895, and the dither error from +0.70 to +0.21 LSB. Written-out nodes at ss_hot showed the dump node 184 mV above `vbn` at code 127 and 210 mV below it at code 895: the dump diode holds the dump node at `vbn` only near mid-code, and the cell drains of the small binary cells, whose switches run in weak inversion with a few tens of mV across them, sit at a voltage that depends on which side they steer to.

Attempts, worst kick at ss_hot (step bench):

| Attempt | Change | tt | ss_hot | ff_cold |
|---|---|---|---|---|
| 1 | switches at half width (units 1 um, 64 LSB 0.5 um, the rest at the minimum) | | 5.21 ps | |
| 2 | and each switch pair driven by a cross-coupled NOR pair instead of one inverter | 3.14 ps | 3.08 ps | 3.72 ps |

With one gate driven by the register and the other through an inverter, a cell going from dump to out had both switches off for an inverter delay and the two sides of a step moved at different times. The NOR pair makes the falling gate lead the rising one, so both switches conduct for a moment and no cell stops. Attempt 2 was kept: it meets the 5 ps line at all three corners, though it raised tt and ff_cold from under 2 ps, and its dither error is -1.07, -0.36 and -0.50 LSB. What is left is the dump node's distance from `vbn` away from mid-code (the kick of the step back runs from +0.57 fC at code 127 to -0.71 fC at 895 at ss_hot) and the different delays of turning a switch on and off. A dump node held at `vbn` by an amplifier would remove the first; it is not built.

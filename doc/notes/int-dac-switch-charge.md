# int_dac: code-step kick from switch channel charge

The steering DAC moves no charge at the cell drains, but its first step bench at tt still showed a kick of 1.3 fC at each unit boundary (127 to 128 and the six like it), about 6 ps of feedback phase with K_f taken as 1. Every boundary kick had the same size and sign, whatever the boundary.

Cause: at an upward boundary the seven binary out switches turn off and one thermometer out switch turns on. The channel charge of a turning-off pfet goes partly into `iout`, and the binary switches for 32 and 64 LSB were as wide as the unit switches (2 um), so the off-going side carried three times the channel charge of the on-going side.

Fix: the binary switches are sized to their current (0.42 um up to 16 LSB, 0.5 um for 32 LSB, 1 um for 64 LSB, 2 um for a unit). The worst kick at tt fell to 0.64 fC, 2.9 ps with K_f taken as 1.

The measure itself was changed on the way. The first version integrated the current outside the band between the two static values, which counts both lobes of a bipolar spike. The ring integrates the signed charge, so the bench now reports the signed charge beyond an ideal step at the register edge.

## Open: slow settling after the later changes

The CI run of the finished design reads kicks of 28.7, 65.8 and 11.7 ps at tt, ss_hot and ff_cold, and a boundary step that still differs from one LSB by 2.9 to 9.6 LSB in the second cycle after it, where the static bench gives 0.2 LSB of DNL. The same bench read 2.9 ps at tt before three changes: the full scale from 0.96 to 1.12 `Iband` (drift after lock), the unit gate filter from 2.6 to 5.2 MOhm (bias chain flicker), and the fast tails from L = 2 to L = 3, which lifts `vbn` and the switches' outputs by about 50 mV. A kick that is still there 40 ns later points at the filtered unit gate, which recovers through the filter resistor in tens of microseconds once the cells' drains couple charge onto it. Which change opened that path has not been isolated.

# Replica loop ringing after the low-noise resize

The resized replica (doc/notes/replica-noise.md) has a wider OTA pair and followers with about six times the gm, and its compensation was first left at 0.2 pF on `vbp`. The noise bench then read a ring line of 20.7 ps at tt and 235 ps at ff_cold, with a large DC part in the impulse sensitivity. The ring's period in the kick run swung by about 30 ps peak to peak at tt over a few tens of cycles, so the replica loop was ringing and the kick runs measured the ringing, not the kicks.

Free-running ring runs of 90 cycles at the lock codes (schematic) showed the cause and the fix:

| Compensation on `vbp` | tt, lock codes | ff_cold, lock codes | ff_cold, band 0, code 0 | Step pole at ss_hot, band 31, code 1023 |
|---|---|---|---|---|
| 0.2 pF | 68 ps period swing, 13 mV on `vbp` | 422 ps, 75 mV | | 15.6 MHz |
| 0.8 pF | 0.07 ps | 0.40 ps | 15.5 ps, 1.5 mV | 13.9 MHz |
| 1.8 pF, kept | 0.04 ps | 0.40 ps | 0.76 ps, 0.05 mV | 11.5 MHz |

We kept 1.8 pF (a 30 x 30 um cap_mim_m3_1). The ring bench at ss_hot then read 11.5 MHz for the replica's step pole and 10.3 MHz at band 16, both over the 10 MHz that the replica's pole needs, but with little to spare. More gm in the OTA will need the compensation checked again at ff_cold in band 0, where the ringing lasted longest.

The shunt on `vbp` still rang at slow process and -40 °C in the lowest bands, and the capacitor now sits across the replica load (doc/notes/replica-loop-margin.md).

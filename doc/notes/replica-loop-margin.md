# Replica loop oscillating in the low bands at slow process and -40 °C

At ss, -40 °C, low R and C, the replica bias loop oscillated in the lowest bands near 110 to 140 MHz. `vbp` then modulated all eight ring loads, and the ring's periods varied by up to a third of a period. The N = 8 lock point at 1.89 V (band 3) was among the bands that grew.

## Cause

The load's small-signal gain from `vbp` to `rep` is its gate transconductance over its channel conductance, and it rises several times as the band current falls, because the load then sits near the edge of triode. With the 1.8 pF compensation from `vbp` to `vdd`, the loop's unity-gain frequency therefore rose from about 30 MHz in the top band to 80 to 140 MHz in band 0, past the OTA's mirror pole (about 65 MHz) and the pole of `rep` (about 110 MHz at band 0). The ringing note had checked the compensation at tt and ff_cold only. The ring bench reads frequencies over a few tens of ns from the operating point, before the oscillation has grown, so no bench saw it.

The `replica_loop` bench breaks the loop at the OTA's replica-side gate, where every path around it passes, and takes the loop gain by Middlebrook's double injection over bands 0 to 4 at code 0, band 16 and band 31. On the previous design it read (extracted core, `signoff run signoff/replica_loop.toml` on 0bd0ab8):

| Corner | Least phase margin, band 0 code 0 | Unity gain | Gain margin |
|---|---|---|---|
| tt | 9.18° | 98.7 MHz | 3.6 dB |
| ss_hot | 6.06° | 79.2 MHz | 2.5 dB |
| ff_cold | 18.67° | 116.8 MHz | 7.2 dB |
| ss, -40 °C, 1.71 V, low R and C | -6.25° | 120.9 MHz | -2.2 dB |
| ss, -40 °C, 1.89 V, low R and C | -8.52° | 140.0 MHz | -3.3 dB |

A free-running ring on that design (transient of 400 ns from the operating point with the ring bench's deck, extracted core, at ss, -40 °C, low R and C) confirmed it. At 1.89 V, `vbp` grew to 57.4, 41.6, 33.2 and 7.7 mV peak to peak over the last 40 ns in bands 0 to 3, with period spreads of 32.3, 23.7, 18.9 and 4.1%, and band 4 was still growing (1.0 mV, 0.53%). At 1.71 V bands 0 and 1 grew to 42.4 and 20.7 mV (27.4 and 13.0%), band 2 sat at 1.3 mV, and bands 3 and 4 decayed.

## Fix

The compensation capacitor now sits across the replica load, from `vbp` to `rep` (Miller compensation of the load as the loop's second stage), and the shunt to `vdd` is gone. The unity-gain frequency is then the OTA's transconductance over this capacitor, whatever the load's gain, and the `rep` pole is split away from it. Several sizes were run in AC on the extracted netlist with the capacitor edited in, each as a Miller capacitor alone or beside a shunt to `vdd` (worst phase margin over the five corners of the bench, with the fast-hot crossing too for the 24 and 26 µm sizes, and the pole of the ring bench's proportional step at ss_hot, band 16):

| Compensation | Worst phase margin | Unity gain over corners and bands | Step pole, ss_hot, band 16 |
|---|---|---|---|
| 30 x 30 µm from `vbp` to `vdd` (before) | -7.9° | 30 to 144 MHz | 8.75 MHz |
| 30 x 30 µm across the load | 58.5° | 14 to 42 MHz | 8.95 MHz |
| 24 x 24 µm across the load | 50.8° | 20 to 60 MHz | 9.16 MHz |
| 26 x 26 µm across the load, kept | 53.6° | 18 to 53 MHz | 9.16 MHz |
| 20 x 20 µm across the load, 22 x 22 µm shunt | 40.2° | 20 to 70 MHz | 8.95 MHz |

The step pole rose a little with every Miller size, because a step of tail current moves `rep`, and the capacitor carries part of that straight to `vbp` in the direction that the loop then completes. The layout script draws the 26 x 26 µm capacitor with its top plate on `vbp` and its bottom plate on `rep`, in the place of the old one.

On the drawn core (CI's run of 64ca38e), the least phase margin is now 59.70°, 61.89° and 57.82° at tt, ss_hot and ff_cold and 56.62° and 54.57° at ss, -40 °C, 1.71 and 1.89 V, all in band 0 at code 0, with 18.5 to 21.1 dB of gain margin and unity gain at 17 to 51 MHz over the bench's seven points. Six mismatch samples at each slow-cold supply read 56.26 to 56.76° (four of six at 1.71 V, where two samples ran out of time on a loaded machine) and 54.02 to 55.00° (`signoff sim --samples 6`). The same 400 ns transient on the new core leaves 0.07 to 0.16 mV of `vbp` ripple over the last 40 ns in bands 0 to 4 at both supplies, with period spreads of 0.01% or less.

The rest of CI's run of 64ca38e held every row where it held before but one: the settling run's decision values at tt (note "One decision value in the settling run's last 20 cycles at tt"). The ring bench's step pole at band 16 rose from 8.75 to 9.16 MHz at ss_hot, the quadrature error's worst sample moved from 0.67 to 0.71°, and the noise lines moved by under 0.25 ps.

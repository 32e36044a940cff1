# Shared bias chain flicker over its line

The noise bench splits the tail noise of two stages into the part they share and each tail's own, and integrates the shared part through the loop as the bias chain's line (3 ps in the budget). Runs at tt (schematic, sampler jitter 10 ps, the worse of the two ends):

| Attempt | Change | Bias chain line |
|---|---|---|
| 1 | split tails, band tails on a filtered gate (8 kHz), int_dac unit gates filtered | 6.2 ps (6.0 at ss_hot, 6.8 at ff_cold) |
| 2 | proportional pair's tail gate filtered, band and unit filters at 4 and 7 kHz, fast tails L = 3 | 5.1 ps |
| 3 | fast tails and vbn diode at 0.6 V overdrive and L = 4.2, proportional tail L = 4 | 4.7 ps |

Cause: in the first version the proportional pair's tail came straight from the band mirror, so half of it carried the flicker of `bias_gen` and `band_dac` onto `vbn` at balance. The device totals of ngspice's noise summary (100 kHz to 2 MHz) then put `bias_gen` first. After that fix the `vbn` diode leads, followed by the proportional tail, its pfet mirror and the pair.

Attempt 3 was not kept whole. The proportional mirror pfets and the pair at L = 4 um pulled the proportional path's pole down to 5.9 MHz, against 10 MHz or more (R4). The fast tails at 0.6 V of overdrive lifted `vbn` to about 1.2 V, which put the pfet switches of `int_dac` deep in triode: in the first CI run of this design the step bench read boundary DNL of 6 to 21 LSB and kicks of 28 to 94 ps. Both were put back, and only the proportional tail at L = 4 um stayed. The figure kept is the CI run's.

What is left: the `vbn` diode's flicker falls as 1/(I L²) for a fixed pole, so the next step is a 2:1 diode-to-tail ratio, which doubles the integral DAC and proportional currents (about 0.2 mW). That is not tried yet.

With the resized replica (doc/notes/replica-noise.md) the noise bench reads 4.60, 4.66 and 4.59 ps on this line at tt, ss_hot and ff_cold (schematic, estimate). The drop from 5.0 ps follows K_f, which fell from 0.83 to 0.71 at tt with the replica's shorter fast tail. The chain itself did not change, and the line is still over its 3 ps.

The 2:1 diode was tried on the design after the gain by ratios, see "Bias chain line after the gain by ratios".

# Shared bias chain flicker over its line

The noise bench splits the tail noise of two stages into the part they share and each tail's own, and integrates the shared part through the loop as the bias chain's line (3 ps in the budget). Runs at tt (schematic, sampler jitter 10 ps, the worse of the two ends):

| Attempt | Change | Bias chain line |
|---|---|---|
| 1 | split tails, band tails on a filtered gate (8 kHz), int_dac unit gates filtered | 6.2 ps (6.0 at ss_hot, 6.8 at ff_cold) |
| 2 | proportional pair's tail gate filtered, band and unit filters at 4 and 7 kHz, fast tails L = 3 | 5.1 ps |
| 3 | fast tails and vbn diode at 0.6 V overdrive and L = 4.2, proportional tail L = 4 | 4.7 ps |

Cause: in the first version the proportional pair's tail came straight from the band mirror, so half of it carried the flicker of `bias_gen` and `band_dac` onto `vbn` at balance. The device totals of ngspice's noise summary (100 kHz to 2 MHz) then put `bias_gen` first. After that fix the `vbn` diode leads, followed by the proportional tail, its pfet mirror and the pair.

A third change also made the proportional mirror pfets L = 4 um and the pair L = 4 um. The mirror's gate capacitance pulled the proportional path's pole down to 5.9 MHz, against 10 MHz or more (R4), so those two were put back.

What is left: the `vbn` diode's flicker falls as 1/(I L²) for a fixed pole, so the next step is a 2:1 diode-to-tail ratio, which doubles the integral DAC and proportional currents (about 0.2 mW). That is not tried yet.

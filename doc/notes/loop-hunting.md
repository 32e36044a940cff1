# Hunting row: 64 transistor cycles were too few

The project row `hunting` holds `loop.hunting_rms_ps`, the rms of the phase error about its mean over the last 40 reference cycles of the loop bench, to the budget's 3 ps line at every corner.

## Attempts

| Attempt | Integral path | Cycles | tt | ss_hot | ff_cold | Run |
|---|---|---|---|---|---|---|
| 1 | acquisition 2 LSB a cycle, halved at each change of sign of `early` down to 1/16 LSB | 80 | 18.1 ps | 28.5 ps | | loop bench outside CI |
| 2 | held 12 cycles, acquisition 1/2 LSB, tracking 1/32 LSB | 64 | 37.3 ps | 22.8 ps | 9.4 ps | CI run |
| 3 | held 12 cycles, acquisition 1 LSB, tracking 1/32 LSB, NOR switch drivers in `int_dac` | 64 | 28.6 ps (earlier drivers) | 25.4 ps | 12.5 ps | loop bench outside CI |
| 4 | as attempt 3 | 150 | 2.69 ps (5.18 ps peak) | | | `make loop-long`, outside CI, 94.5 CPU minutes |
| 5 | as attempt 3 | 150 | 2.59 ps (5.56 ps peak) | 3.02 ps (4.74 ps peak) | 2.05 ps (4.65 ps peak) | settling run of the loop bench, CI run |

Attempts 1 to 4 are schematic runs of the whole transistor loop. Attempt 5 is the loop bench's settling run (doc/notes/loop-two-runs.md): the quadrature core, output path and dividers are a behavioural oscillator and divider fitted at the corner, every other block is transistors.

## Analysis

In every 64-cycle run the last 40 cycles still hold the end of acquisition: `early` comes in one-sided runs of 8 to 17 cycles while the step halves, so the figure is the slow ring-down of the gain schedule and not the hunting at the tracking step.

Per reference cycle the loop is close to

    e[k+1] = (1 - g) e[k] - T (d + G c[k])
    c[k+1] = c[k] + Ki[k] sign(e[k - D])

with e the phase error at the PFD, g the proportional path's correction a cycle (0.23 at tt from the noise bench; 0.27 was used, which fits the pull-in of the transistor run), T = 20 ns, d the fractional frequency error of the preset, G the fractional step of one code LSB (about 184 ppm at tt, so T G = 3.7 ps a cycle), and D about two cycles of retiming and register delay. Ki halves at each change of sign of the decision, down to 1/32 LSB. Evaluated with a short script outside the project, these equations give 35 to 38 ps rms over cycles 24 to 64 for attempt 2 at tt (37.3 ps in CI) and a largest error of 210 ps over the last 20 cycles of the N = 8 run at half an LSB a cycle (236 ps on transistors, doc/notes/loop-other-n.md), so they carry the loop's behaviour here.

After the first change of sign, the code overshoots by about Ki (1/g + D) LSB, which the proportional path turns into a static phase of that many times T G / g. Each halving therefore waits for the phase to cross back, and each wait is longer than the last. The equations reach the tracking step and fall under 1 ps rms after about 100 to 150 cycles, for a preset 12 LSB off at tt, with any acquisition step from 1/2 to 2 LSB; no acquisition step settles inside 24 cycles. At the tracking step itself each correction moves the frequency by T G / 32, about 0.12 ps a cycle, and the hunting that follows is under the 3 ps line in the equations.

Attempt 4 bears this out on transistors at tt: after 150 cycles the last 40 hunt by 2.69 ps rms, under the line, with a lock error of 19.9 ps and a static phase error of -15.4 ps.

So the row needs a run of 150 cycles or more per corner, about 2.3 times the CPU of the 64-cycle transistor run, which was already over the specification's 30 minutes a corner. The loop bench now makes the specification's two runs instead, and the settling run's 150 cycles carry the row (attempt 5): met at tt and ff_cold, and missed at ss_hot by 0.02 ps.

At ss_hot the settled code is 511.9, on the integral DAC's unit carry (code 511 is three units and 127 binary LSBs, 512 is four units and none). Over the last 40 cycles the sigma-delta dithers the code across 511, 512 and 513, and at several of the crossings of the carry the phase steps by 3 to 5 ps (read off the settling run's record in the CI run); the step bench puts the carry's kick at 3.08 ps at ss_hot, under its own 5 ps row. The phase error over those cycles holds no trend (0.03 ps a cycle in a straight-line fit). The row stays listed at ss_hot with 3.02 ps. A smaller carry error in `int_dac` would move it; that is not tried yet, and the loop keeps running where the band search puts it.

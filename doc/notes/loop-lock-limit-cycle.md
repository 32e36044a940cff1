# Closed loop misses the 100 ps lock window

Runs of the loop bench at tt, each 45 reference cycles, the figures over the last 20:

| Run | Change | Lock error | Static phase |
|---|---|---|---|
| 1 | first deck | 7649 ps | 2464 ps |
| 2 | code registers preset through their master latches | 573 ps | 1.4 ps |
| 3 | PFD flip-flops start reset, gains scheduled | no figure, `early` stayed 0 | |
| 4 | tracking gain reaching the logic | 627 ps | -69 ps |
| 5 (CI) | band preset clear of the integral DAC unit boundary | 125.6 ps | 24.2 ps |

Causes found on the way:
- Run 1 started with every code register at 1, because a node set on Q does not survive the operating point. `hold` was high and the band code at 31 for the first cycle.
- Run 2 started with `vprop` 400 mV low, because the PFD's down flip-flop came out of the operating point set and pumped for the first 10 ns.
- Runs 3 and 4 lost the tracking gain in the Verilator shim, which garbles ports wider than 32 bits (doc/notes/cosim-icarus-vector-hang.md).
- Run 4 crossed the integral DAC's 511 to 512 boundary, whose glitch moves the phase by 400 ps (doc/notes/int-dac-major-carry.md).

Run 5 locks within 10 cycles and then holds a bang-bang limit cycle of about ±125 ps with a period near 20 cycles. The tracking step of one DAC LSB (0.018% of the ring frequency) against a proportional gain of about 0.13 a cycle sets that amplitude. A smaller tracking step, a longer run, or more proportional gain would shrink it. The row stays unmet in `signoff/pending` until one of them is tried.

## After the rework of the integral path

With the steering `int_dac`, the split tails and the gain schedule (acquisition at 2 LSB a cycle, halved at each change of sign of `early` down to 1/16 LSB), 80-cycle runs of the loop bench (schematic) gave:

| Run | Corner | Lock error | Static phase | Hunting, last 40 cycles | CPU |
|---|---|---|---|---|---|
| 6 | tt | 38.8 ps | -25.3 ps | 42.1 ps peak, 18.1 ps rms | 44.1 min |
| 7 | ss_hot | 42.8 ps | -15.4 ps | 69.1 ps peak, 28.5 ps rms | 39.4 min |

Both lock rows were met. The hunting figures are not hunting at the tracking step: the decisions still came in one-sided runs of 10 to 18 cycles at Ki of 1/4 and 1/8 LSB, because each step of the code moves the static phase by about 20 ps (204 ppm a code against a proportional correction of 0.2 a cycle) and the proportional path takes about five cycles to show it. The schedule had only reached 1/8 LSB at the end of the run. These runs shared the cores with other runs, so their CPU times are high.

The CI configuration then held the integral path for 12 cycles, acquired at 1/2 LSB, tracked at 1/32 LSB, and ran 64 cycles to stay near 30 CPU minutes. Acquisition is now one LSB a cycle (doc/notes/loop-other-n.md). The hunting runs and their analysis continue in doc/notes/loop-hunting.md.

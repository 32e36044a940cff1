# Closed-loop deck ran seven times slower than planned

The first closed-loop deck with every block as transistors took 83 s of transient time for 25 ns, which is about 55 minutes for a 1 us run.

Causes:
- ngspice lowers `trtol` from 7 to 1 for the whole circuit when the deck holds any XSPICE device, so the bridges to the co-simulated logic made every step several times shorter.
- The 55 code registers (kit dfxtp_1) are 1300 of the deck's 2200 MOSFETs and cost as much per step as the analog blocks, even though they hold still.

Fix: `set xtrtol=7` before `tran` keeps the usual step control, KLU is selected, and the step is capped at 40 ps (more than 20 points on the 833 ps output period). The same 25 ns then took 38 s. The run length is set as a count of reference cycles.

The finished deck (45 reference cycles, about 2200 MOSFETs) still takes 35 to 37 CPU minutes a corner, over the plan's 20 minutes.

## Device bypass tried and dropped

The CI deck at tt was rerun with `.option bypass=1`, which lets ngspice skip a device's evaluation while its terminal voltages stand still (loop bench deck, 64 cycles, outside CI). It took 24.4 CPU minutes against 38.7 for the same deck without it, but the loop no longer locked: the phase error ran away to +1084 ps at the last reference edge while the integral code wandered within 462 to 468, where the run without bypass held -34 to +22 ps over its last 30 cycles. Skipped evaluations move the ring's frequency by more than the loop can correct, so the option stays off. A run with the step capped at 60 ps instead of 40 ps was also made over 6 cycles. Its feedback edges differed from the 40 ps run's by up to 180 ps, as the bypass run's did, and the ring's start from its initial condition is sensitive enough that this did not tell whether the cap was the cause. No longer run was made with it.

## Two runs in place of one

The loop bench now makes a settling run with a fitted behavioural oscillator and divider and ten reference cycles of the whole top on transistors (doc/notes/loop-two-runs.md). The settling run keeps the 40 ps cap, which holds it near 75,000 time steps for 150 cycles.

# Closed-loop deck ran seven times slower than planned

The first closed-loop deck with every block as transistors took 83 s of transient time for 25 ns, which is about 55 minutes for a 1 us run.

Causes:
- ngspice lowers `trtol` from 7 to 1 for the whole circuit when the deck holds any XSPICE device, so the bridges to the co-simulated logic made every step several times shorter.
- The 55 code registers (kit dfxtp_1) are 1300 of the deck's 2200 MOSFETs and cost as much per step as the analog blocks, even though they hold still.

Fix: `set xtrtol=7` before `tran` keeps the usual step control, KLU is selected, and the step is capped at 40 ps (more than 20 points on the 833 ps output period). The same 25 ns then took 38 s. The run length is set as a count of reference cycles.

The finished deck (45 reference cycles, about 2200 MOSFETs) still takes 35 to 37 CPU minutes a corner, over the plan's 20 minutes.

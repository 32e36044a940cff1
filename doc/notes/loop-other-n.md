# Closed loop at N = 8 and N = 10

The transistor loop had only been closed at N = 12. `make loop-n` closes it at tt at N = 8 (800 MHz, ring at 400 MHz) and N = 10 (1 GHz, ring at 500 MHz), with the presets that the band search rule gives on the ring bench's tuning table at tt: band 4, code 570 and band 8, code 580. The bench now finds its start codes at its own corner and N (doc/notes/loop-start-codes.md); the runs below used these table values. Everything else is the CI deck: 64 reference cycles, the integral path held for 12, lock figures over the last 20 and hunting over the last 40 (loop bench, schematic, outside CI).

| Run | Design | N | Lock error | Static phase | Power | Hunting rms | CPU |
|---|---|---|---|---|---|---|---|
| 1 | acquisition at 1/2 LSB a cycle | 8 | no lock: `early` stayed 1 over the last 20 cycles, phase -89 to -320 ps | | | | 35 min |
| 2 | acquisition at 1/2 LSB a cycle | 10 | 34.8 ps | -17.8 ps | 8.48 mW | 33.1 ps | 35.5 min |
| 3 | acquisition at 1 LSB a cycle, NOR switch drivers in `int_dac` | 8 | 57.3 ps | -11.1 ps | 7.84 mW | 98.1 ps | 40.0 min |
| 4 | acquisition at 1 LSB a cycle, NOR switch drivers in `int_dac` | 10 | 22.5 ps | -11.7 ps | 8.48 mW | 20.3 ps | 40.5 min |

What broke: at N = 8 the loop settles at code 539 to 542, 30 LSB under the preset of 570. At half an LSB a cycle the integral path was still ramping at the end of the run (570 down to 545 over 50 cycles), and the proportional path held the phase 100 to 400 ps off. The search's residual can be that large: the band spacing is about 4.6% and one LSB moves the ring about 0.02%, so half a band is over 100 LSB.

Fix: the acquisition step is one LSB a cycle (`sim/loop_logic.sv`), which also matches the cold-start budget's 3 us of acquisition for a residual of half a band. Run 3 then reached the lock code in 30 cycles and locked with 57 ps of largest error over the last 20 cycles; the step had not halved down to the tracking step by the end, so its hunting figure is still acquisition. The runs shared the cores with three to five other runs, so their CPU times are high.

At N = 12 the faster acquisition gave, at tt, a lock error of 53.3 ps against 33.7 ps and a hunting rms of 28.6 ps against 37.3 ps (64 cycles, with the earlier `int_dac` drivers), so the lock rows keep their margin at N = 12 while N = 8 now locks.

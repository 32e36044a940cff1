# Closed loop as a settling run and a transistor check

The whole transistor loop took 40.4, 36.0 and 52.3 CPU minutes at tt, ss_hot and ff_cold for 64 reference cycles, and the hunting row needs about 150 cycles (doc/notes/loop-hunting.md). The specification puts two runs in place of one when a corner would take over 30 minutes: a settling run with behavioural oscillator and dividers fitted at that corner, and ten reference cycles on transistors alone, started in lock. The loop bench now makes those runs by default (`LOOP_RUN=two`); `LOOP_RUN=transistor` keeps the whole-transistor run for `make loop-n` and `make loop-long`.

## The runs

- Fit: two runs of the whole analog top on transistors, 24 ns each, with the loop held, the reference low and every code static, at the preset integral code less and plus 32 LSB. Each gives the ring's frequency from 8 ns on and the current of a copy of the ring's eight tails (`tail_sense` in `benches/models/osc_model.sp`) on the same `vbb` and `vbn`, drains held at the ring's mean tail voltage (0.99 V at tt in the fit runs). The fit is a line of frequency against that current.
- Settling run: the analog top without the quadrature core, the output buffer, the duty detector and the two dividers. `osc_model` stands in for them: the replica bias and the tail copies as transistors load the bias lines, the sensed current sets the frequency through the fitted line, a 1 F capacitor integrates the frequency offset into ring cycles, and a tanh of the divided phase gives feedback edges of about 100 ps through 1 kOhm. Every other block is transistors and the logic is co-simulated as before. It starts 5 ns late at the preset codes and runs 150 reference cycles; the start, lock, static phase and hunting figures come from it.
- Align run: the check run's deck with the reference held low, for 24 ns. Up to the check run's first reference edge the two runs are the same, so its first feedback edge is the check run's.
- Check run: the whole top on transistors for ten reference cycles at the settling run's mean code over its last 40 cycles, with the logic built for the tracking step from the first enabled cycle (`build/cosim/loop_logic_track.so`). The first reference edge is placed so that the feedback starts 100 ps later than the settling run's static phase. It gives the count of ring cycles in each feedback period, the share of the 100 ps that the loop removes by the tenth edge, the sampler's first decision and the power.

## Start of the check run

The first version placed the check run's reference from the fit runs' first feedback edges, interpolated to the settled code. At tt those edges came at 5.49 ns (code 447) and 15.34 ns (code 511), half a reference period apart for a 1.4% change of frequency: the divider's flip-flops start from the operating point, whose state depends on the codes. The check run then started 4174 ps off instead of 100 ps (it still counted 12 ring cycles in every period, removed 93% of the error and read the first decision as late). The align run, the check deck itself with the reference held low, replaced the interpolation.

## Time step

The settling run keeps the transistor loop's 40 ps cap on the time step. Runs of the settling deck at tt over its first ten cycles, while the proportional path alone pulls in the 4.7 ns start error (outside CI, schematic), gave these errors at the tenth reference edge:

| Cap | Error at edge 10 | Points in 210 ns | CPU |
|---|---|---|---|
| 20 ps | -75.4 ps | 10631 | 216 s |
| 40 ps | -79.0 ps | 5402 | 140 s |
| 80 ps | -87.1 ps | 2873 | 61 s |
| 150 ps | -183.4 ps | 1745 | 49 s |
| 500 ps | +9931 ps, lost | 858 | 33 s |

A 40 ps cap with a grid of breakpoints every 40 ps near the reference edges and 200 or 500 ps elsewhere kept the 40 ps run's errors within 10 ps but took more points and more time (117 to 119 s). Device bypass (`.option bypass=1`) saved a third and moved the tenth error to -238 ps, so it stays off here too. Over 150 cycles, the 40 ps run settled to 2.63 ps rms of hunting over its last 40 cycles and the 80 ps run to 7.57 ps, with a slow excursion of 35 ps between cycles 75 and 115 that the 40 ps run does not have.

The bench's own static code sources were kit buffers, 160 MOSFETs that hold still on every time step. They are now sources through 500 Ohm, about a kit buffer's output resistance, which took the ten-cycle run from 140 s to 97 s with the same errors to 0.1 ps. The analog top's own static buffers stay.

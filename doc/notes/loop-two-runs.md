# Closed loop as a settling run and a transistor check

The whole transistor loop took 40.4, 36.0 and 52.3 CPU minutes at tt, ss_hot and ff_cold for 64 reference cycles, and the hunting row needs about 150 cycles (doc/notes/loop-hunting.md). The specification puts two runs in place of one when a corner would take over 30 minutes: a settling run with behavioural oscillator and dividers fitted at that corner, and ten reference cycles on transistors alone, started in lock. The loop bench now makes those runs by default (`LOOP_RUN=two`); `LOOP_RUN=transistor` keeps the whole-transistor run for `make loop-n` and `make loop-long`.

## The runs

- Start codes: `benches/start_codes.py` finds the band and integral code that put the ring at N x 50 MHz at the bench's own corner, from short runs of the ring bench's deck (bias chain and quadrature core). The band comes from successive approximation at integral code 512, keeping the largest band still slow and then the next band up if it reads nearer, as the band search does. The integral code is interpolated between two runs in that band that bracket the frequency. Six or seven runs, under half a CPU minute at tt (doc/notes/loop-start-codes.md).
- Fit: two runs of the bias chain, the held proportional filter and the oscillator path (`analog/osc_path.sp`) on transistors, 22 ns each, with `hold` and `load` high and every code static, at the start code less and plus 32 LSB. Each gives the ring's frequency from 8 ns on and the current of a copy of the ring's four tails (`tail_sense` in `benches/models/osc_model.sp`) on the same `vbb` and `vbn`, drains held at the ring's mean tail voltage (0.98 V at tt). The fit is a line of frequency against that current. When the code at which the line gives N x 50 MHz falls outside the two codes, the fit is made again around it before the settling run.
- Settling run: the analog top with `benches/models/osc_path.sp` in place of `analog/osc_path.sp`. That subcircuit has the same ports and wraps `osc_model`: the replica bias and the tail copies as transistors load the bias lines, the sensed current sets the frequency through the fitted line, a 1 F capacitor integrates the frequency offset into ring cycles, and a tanh of the divided phase gives feedback edges of about 100 ps through 1 kOhm. Like the divider it gives no edge while `load` is high. Every other block is transistors, and the logic is co-simulated with `hold`, `load` and the integral code from the logic and `rst_n` from the deck. The reference's first rising edge at 10 ns clears `hold` and `load`; the next comes 15 ns later and the rest every 20 ns, and the model's first feedback edge comes 20 ns after the release, so the first compared edge has the feedback about 5 ns late. It runs 150 compared reference cycles; the start, lock, static phase and hunting figures come from it.
- Check run: the whole top on transistors (`analog/ring.sp`, `quad_core.sp`, `osc_path.sp` and `almquad_analog.sp` included) at the settling run's mean code over its last 40 cycles, with the logic built for the tracking step from the first enabled cycle (`build/cosim/loop_logic_track.so`). The ring starts from its initial condition with `hold` and `load` high from the logic's reset. A rising reference edge at 8 ns releases both, so the dividers restart on it; the reference falls 10 ns later and then stays low until it meets the first feedback edge after the release, 200 ps early against the settling run's static phase, and runs on for ten cycles. It gives the count of ring cycles in each feedback period, the share of the start lag that the loop removes by the tenth edge, the sampler's first decision and the power. When the settled code is outside the fit's two codes, the fit is made again around it first, so the check run's code is one that the fitted line interpolates.
- Align run: the check deck with the reference stopped after the releasing cycle. Up to the check run's next rising reference edge the two runs are the same, so its first feedback edge after the release is the check run's, and its releasing edge gives the kit driver's delay.

With `load`, the dividers restart on the releasing edge, and their first feedback edge comes a fixed number of ring cycles after `load_q` falls: 12 rising crossings of the ring at tt, 20.8 ns after the releasing reference edge (align run). The align run still places the check run's reference, for two reasons. The ring's phase when `load_q` falls is not known before the deck is run, and it moves the first feedback edge by up to a ring cycle (1.67 ns at 600 MHz) against a start lag of 200 ps. The logic's own output delay (about 1.2 ns, doc/notes/loop-reset-at-start.md) and the divider's gate delays add to it. The align run is now 31 ns long and took 0.67 CPU minutes at tt.

## Start of the check run

Attempts, all at tt, schematic, outside CI:

1. The check run's reference was placed from the fit runs' first feedback edges, interpolated to the settled code. Those edges came at 5.49 ns (code 447) and 15.34 ns (code 511), half a reference period apart for a 1.4% change of frequency: the divider's flip-flops start from the operating point, whose state depends on the codes. The check run started 4174 ps off instead of 100 ps. It still counted 12 ring cycles in every period, removed 93% of the error and read the first decision as late.
2. An align run, the check deck itself with the reference held low, gave the first feedback edge. The check run then met it 35 ps early instead of 100 ps late: the reference's mid-supply crossing comes 130 ps after its source's ramp starts (kit inverter and ramp), which the placement had left out.
3. Runs of the align and check decks made outside `signoff sim`, without its start-up file, showed the ring 3.8% fast, and the start was moved to `hold` high to absorb a charge on `vbb` that did not exist: the start-up file sets ngspice's HSPICE compatibility mode (`ngbehavior=hsa`) for the kit, and without it the same deck runs the ring at 1612 ps instead of 1675 ps. With the mode set, the ring at code 463 ran at 1669 ps in the check deck and the fit's line gives 1669 ps too. The `hold`-high start stays, because the reference cycle that releases `hold` also gives the driver's delay.
4. With the driver's delay taken from the falling edge that releases `hold` (96 ps), the check run at tt started 58 ps late against the settling run's static phase, 100 ps asked: the rising delay is 131 ps, and the feedback came 7 ps earlier than in the align run. The delay is now taken from the rising edge at 5 ns. The lag then grew to 99 ps over four cycles while the filter's mean offset (+4.8 mV in lock) built up from `hold`, and fell to 65 ps by the eleventh edge: the correction was hidden under the build-up. The start lag is now 200 ps.

## Time step

The settling run keeps the transistor loop's 40 ps cap on the time step. Runs of the settling deck at tt over its first ten cycles, while the proportional path alone pulls in the 4.7 ns start error (outside CI, schematic), gave these errors at the tenth reference edge. Except the 40 ps row, which is the bench's own run, they were direct ngspice runs without the start-up file of attempt 3 above; the settling deck has no delay cell, and its direct 40 ps run matched the bench's to 0.03 ps at every edge.

| Cap | Error at edge 10 | Points in 210 ns | CPU |
|---|---|---|---|
| 20 ps | -75.4 ps | 10631 | 216 s |
| 40 ps | -79.0 ps | 5402 | 140 s |
| 80 ps | -87.1 ps | 2873 | 61 s |
| 150 ps | -183.4 ps | 1745 | 49 s |
| 500 ps | +9931 ps, lost | 858 | 33 s |

A 40 ps cap with a grid of breakpoints every 40 ps near the reference edges and 200 or 500 ps elsewhere kept the 40 ps run's errors within 10 ps but took more points and more time (117 to 119 s, against 97 s for the same deck with the plain 40 ps cap, bench sources as below). Device bypass (`.option bypass=1`) took 91 s instead of 140 s and moved the tenth error to -238 ps, so it stays off here too. Over 150 cycles, the 40 ps run settled to 2.63 ps rms of hunting over its last 40 cycles and the 80 ps run to 7.57 ps, with a slow excursion of 35 ps between cycles 75 and 115 that the 40 ps run does not have.

The bench's own static code sources were kit buffers, 160 MOSFETs that hold still on every time step. They are now sources through 500 Ohm, about a kit buffer's output resistance, which took the ten-cycle run from 140 s to 97 s with the same errors to 0.1 ps. The analog top's own static buffers stay.

## First CI runs

The first whole CI run of the two runs (figures in the README, schematic; settling-run figures with the behavioural oscillator and divider) met every loop row at ss_hot and ff_cold except these, and stopped the bench at tt:

- At tt the bench exited because `early` read late over the settling run's last 20 cycles. The loop was locked (9.3 ps largest error, 2.59 ps rms hunting), but at the tracking step of 1/32 LSB the limit cycle's one-sided runs lasted 22 cycles. The 20-cycle check was sized for the 64-cycle run. It is now the project row `settle_decisions` (at least 2 values over the last 20 cycles), which stays listed at tt with its figure, so that the other figures of the corner are measured.
- At ff_cold the check run removed 43.7% of its start lag (190 ps to 107 ps), against the project row's 50%. At tt and ss_hot it removed 71.6% and 75.0%. The check run starts at the settling run's mean code, and the phase settles about 100 ps late at ff_cold and about 50 ps late at tt: at that code and filter state the whole transistor top runs a little slower than the fitted oscillator. The fit's two points are taken with the loop held, so without the filter's mean offset in lock (+4.8 mV at tt), and 15 to 49 LSB from the settled code; which of these leaves the difference is not traced yet. The sign of the correction is right at every corner. The row stays listed at ff_cold.
- Hunting at ss_hot was 3.02 ps against 3 (doc/notes/loop-hunting.md).

CPU, one ngspice thread a run, while every bench shared the cores: 43.2 minutes at ss_hot and 52.5 at ff_cold; at tt the fit, settling, align and check runs took 2.5, 33.0, 1.6 and 7.8 minutes before the bench stopped. The settling run alone took 23.4 minutes at tt outside CI. In the next whole CI run, with the same decks, the bench took 45.9, 45.4 and 53.7 minutes at tt, ss_hot and ff_cold, and gave the same figures. The loop stays over the 30 minutes a corner (`loop-cpu-time` in `signoff/pending`).

## CPU after the split of the oscillator path

The bench now takes its start codes from its own runs, fits on the bias chain and oscillator path alone, and swaps the oscillator path's instance instead of editing the top's text. Two runs at tt through `signoff sim` (schematic, other engineers' runs on the machine, the working tree's `replica_bias` under rework in both):

| Run | CPU minutes, first run | CPU minutes, second run |
|---|---|---|
| Start codes, 6 runs of the ring deck | 0.45 | 0.46 |
| Fit, 2 runs | 0.40 | 0.34 |
| Settling run, 150 compared cycles (77,890 and 77,847 time points) | 10.4 | 11.7 |
| Align run | 0.67 | 0.77 |
| Check run | 2.74 | 3.19 |
| Whole bench | 14.7 | 16.5 |

The settling run keeps the 40 ps cap, `trtol` of 7 and no device bypass.

| Figure | First run | Second run |
|---|---|---|
| Start band, code | 13, 593 | 13, 584 |
| Fit codes, MHz | 561, 625: 595.0, 602.3 | 552, 616: 596.1, 603.1 |
| Settled code | 601.6 | 584.0 |
| Start error | 4633 ps | 4638 ps |
| Largest error, last 20 | 10.4 ps | 11.3 ps |
| Static phase, last 20 | -6.8 ps | -8.4 ps |
| Hunting, last 40 (rms, peak) | 2.41, 5.08 ps | 2.61, 4.98 ps |
| Values of `early`, last 20 | 2 | 2 |
| Check count | 12 in every period | 12 in every period |
| Check lag, start and end | 199.4, -20.9 ps | 197.0, 60.3 ps |
| Check correction | 110.5% | 69.4% |
| Check first decision | late | late |
| Check power | 11.2 mW | 11.2 mW |

The start code moved by 9 LSB between the runs (the ring read 591.2 and 592.1 MHz at band 13, code 512) while `replica_bias` was being changed in the tree.

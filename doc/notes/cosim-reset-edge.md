# Co-simulated logic started with the live flag low

The first loop bench run with `almquad_ctrl` in the deck (settling run at tt, `signoff sim` of this design) released `hold` at 112 ns instead of 17 ns. The behavioural divider had been running since 2.6 ns, so the first feedback edge came 3.7 ns after the release edge, which the phase detector missed. It pumped down for 15 ns, the loop slipped a cycle and reacquired through a 150 ps excursion, and the hunting over the last 40 cycles read 3.14 ps rms against 3.

## Cause

`ref_monitor` resets `live` to 1 from the output of its feedback-domain reset synchroniser, and the reference domain is held in reset while `live` is low. Verilator starts every variable at 0 and gives no edge at time zero, so the synchroniser's output was low from the start without a falling edge, and the asynchronous reset of `live` never fired. `live` stayed at its initial 0 until the monitor had seen the reference toggle, five reference cycles after the deck's planned release. Icarus starts the same flops unknown, and the change from X to 0 is an edge, so the preset program (`sim/preset_levels.sv`) predicted the release on the fourth edge, as in silicon, where the reset is a level.

## Fix

The co-simulated libraries and the logic bench are built with `--x-initial-edge`, which gives the time-zero edges. A 140 ns run of the same settling deck then released `load` at 17.2 ns and `hold` at 17.3 ns, and the first feedback edge came 4.6 ns after the next reference edge, as planned.

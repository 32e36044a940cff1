# Model's clk_out period check and a missing reference edge

The model counts a failure when a `clk_out` period in lock is shorter than the faster mode's period less 8%. It took that period from the last reference period, measured edge to edge. In the bring-up's lock time-out case the reference leaves out one rising edge in 50 (or 100), so one measured reference period is 40 ns and the limit doubled: with one edge in 100 left out, 57 healthy periods of 1.03 ns were flagged against a 1.84 ns limit (C bring-up on the model, `make bringup` on an edited case, outside CI).

No bench of the project leaves out reference edges while locked, so no figure was wrong. The check now takes the shorter of the last two reference periods, which a single missing edge cannot double. The logic bench and the bring-up cases give the same figures after the change (`python3 benches/logic.py`: 112 failures, all of the listed 15% frequency step; `make bringup`: 20 cases passed).

# Flow: routing CPU of the logic

## What failed

The first run of `almquad_ctrl` through the stock OpenROAD flow (`flow/run.sh`, sky130hd, 40% core utilization, two threads, the flow's routing settings) took 17.6 CPU minutes and 9.8 wall minutes. CI stood at 193.9 CPU minutes without the flow, so the flow had about 6 minutes before CI passed its 200. Detailed routing alone took 13.6 CPU minutes and global routing 2.5. The layout was clean and met timing, so only the cost failed.

## Cause

- Pin access ran twice, once before global routing and again in the detailed router, each time on the 203 unique instances with the router's default number of access points a pin. Each run took about 2.2 CPU minutes.
- The first detailed routing pass left 1832 violations, mostly met1 shorts and spacing between abutting cells. The ripup passes took 1.4 to 1.9 CPU minutes each, and the last 14 violations went only in a stubborn-tiles pass of 4.4 CPU minutes.

## Fix

- Placement pads every cell by two sites in global placement and one in detailed placement. The first routing pass then leaves 1487 violations and the fifth none.
- The hook `flow/pre_global_route.tcl` wraps the flow's `pin_access` so that it makes one access point a pin, and the detailed router takes those access points (`-no_pin_access` in `DETAILED_ROUTE_ARGS`) instead of making its own. Pin access fell from 125 to 30 CPU seconds and the first routing pass from 104 to 32.
- The flow's metrics reports and its IR drop analysis are left out, since `flow/report.tcl` makes the reports that the bench reads, and the flow runs on one thread.

Two changes did not help. At 30% utilization with the flow's settings the first pass still left 1562 violations, and `OR_SEED` 2 routed exactly as 1 with one access point a pin.

Note that an antenna repair after detailed routing reruns the router with the same arguments, so new diodes would have no access points of their own. This run needed no repair, and a fault there shows as a routing violation or a failed step, never as a clean route.

## Run with the fix

`make flow` on the logic of 8d45056 (one thread, with other runs on the machine) took 5.26 CPU minutes and 5.24 wall minutes, and the routed layout has no violation after detailed routing and antenna repair:

| Figure | Slow (ss_100C_1v60) | Fast (ff_n40C_1v95) |
|---|---|---|
| Worst setup slack | 0.316 ns | 2.771 ns |
| Worst hold slack | 0.242 ns | 0.111 ns |

Both are timed on the extraction of `6_final` with a 5% derate, one corner a session. The core is 71976.5 µm² with 3179 cells, and the logic draws 3.524 mW at tt_025C_1v80 in lock. Half of that is the `pclk` domain at 100 MHz: the same layout draws 2.64 mW with `pclk` at 50 MHz and 1.77 mW with it stopped.

## Utilization after the preset-start change of the sequencer

The sequencer change that takes the written mode on the first cycle gave a placement at 40% utilization where the detailed router cleared all but two or three violations after five passes and then took twelve more to clear them. The flow took 9.6 CPU minutes against 4.3 before, with the router's seed at 1, 2 or 3 alike (`make flow` on copies of this design). A placement density of 0.58 left the same hot spot (9.6 CPU minutes). At 38% utilization the router ends after its fifth pass with no violation, and the flow takes 4.0 CPU minutes. Slack is 0.313 ns setup at the slow corner and 0.120 ns hold at the fast one, the core is 77466.8 µm² with 3266 cells, and the logic draws 2.430 mW in lock against 2.364 at 40%, because the clock tree spans the larger core.

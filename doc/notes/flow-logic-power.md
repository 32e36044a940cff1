# Logic power from the flow against its budget line

The architecture's power budget gives the logic 0.5 mW at 50 MHz. The routed logic draws 2.620 mW at tt_025C_1v80 in lock with `ref_clk`, the feedback clock and `pclk` at 50 MHz (`make flow` on the logic with the lock window and the retry, 3273 cells, power from OpenSTA on the layout's extraction with 0.1 transitions a cycle on the inputs and 0.5 on `early`). On the logic before the lock window it drew 3.524 mW with `pclk` at 100 MHz, 2.64 mW with `pclk` at 50 MHz and 1.77 mW with `pclk` stopped (flow runs of 8d45056).

The loop bench's power row now counts the whole IP, the check run's supply power plus this figure, so it rises from 13.74 mW at tt (CI run of 8d45056) to about 16.1 mW, over the specification's 16 mW.

## Cause

Almost all of it is clocking. Of 3.52 mW at `pclk` 100 MHz, the clock trees took 1.54 mW and the registers' internal power 1.45 mW, while the combinational logic took 0.48 mW. The logic of 8d45056 has 530 flip-flops, and every one of them is clocked on every edge of its clock, although in lock most of them hold: the configuration registers and status synchronisers on `pclk`, the band search's counters and windows, and the duty search between its tracking bursts. The budget line assumed a logic that clocks only what moves in lock.

`pclk` cannot simply be stopped in lock, because the reference monitor's load watch needs it (R38).

## Attempts

- The power figure takes the logic in lock: the bus idle, the resets and configuration inputs static, `early` at 0.5 transitions a cycle and the duty comparator's decision at 0.1. With 0.1 transitions a cycle on every input, resets included, the same layout read 2.620 mW; with the activity of lock it reads 2.335 mW (`make flow` on this design). The clock trees take 1.21 mW of that and the registers' internal power 1.10 mW.
- The clock tree is built of `clkbuf_16` alone, although each cluster drives only 4 to 13 sinks. A tree of `clkbuf_4` (`CTS_BUF_LIST`) was tried: the detailed router then stopped on an assertion in its pin access (`flow/run.sh` into a run folder of its own, outside CI), because it takes the access points that the hook makes before global routing and the tree's new cells were placed after them. The stock tree was kept.

## Fix

Not made yet. The registers that hold in lock need clock gates (the kit's `dlclkp` cells through a gate module of the logic's own), so that in lock only the integral path, the lock detector, the reference monitor and the duty tracking are clocked, and the configuration fields can be fewer. A gated clock in the RTL also has to simulate without races in Verilator, Icarus and the loop bench's co-simulation, so it is a change of its own with the logic bench and the flow run again. The power row stands in `signoff/pending` with its figure until then.

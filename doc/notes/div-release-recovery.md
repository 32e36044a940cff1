# div456 release inside its recovery time

`div456` holds its count with the set and reset pins of kit flip-flops (`dfstp_1`, `dfrtp_1`). In the first run of the hold check in the div456 testbench, `load` fell 35 ps after a rising edge of the internal clock `clk_p` (load released at 40 ns, clock edge at 40.06 ns, `load_n` across mid-supply at 40.21 ns). The flops took that clock edge although their set and reset were still active at it, so the count left 110 one edge early and the first `fb` edge came after three clock periods instead of four in mode 0 (`release_periods_m0 = 3.17`, 4.17 expected; run at tt, schematic).

In the analog top this cannot happen, because `div2` holds `div456`'s clock low while `load` is high and for at least one ring period after it falls: `div2` retimes `load` on a ring edge and raises its output only on the next one. The shortest case is a release just ahead of the edge that `div2` samples it on. A `div` testbench deck at that reference phase (found by bisection, N = 12, schematic) gave 1.99 ns at tt and 2.11 ns at ss_hot from `load_n` rising to the first rising edge of `clk_p`.

The div456 testbench runs its clock during the hold, so it now releases `load` early in a low phase of the clock, 1.1 ns before the next rising edge, as `div2` would. With that the first `fb` edge comes after 4, 5 and 6 clock periods in modes 0, 1 and 2 (`release_periods` 4.17, 5.17 and 6.17 at tt, schematic).

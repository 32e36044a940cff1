# div456 start-up in divide-by-6

The div456 counter is a three-flop shift register (q1, q2, q3) whose first stage takes the NOR of q2 and q3, each gated by the mode. In divide-by-6 this is a plain Johnson counter, and a plain Johnson counter has a second, closed loop through the states 010 and 101 that it never leaves. The divider has no reset, so it can power up in that loop.

We checked this with the div456 testbench, which starts every run from state 010 with the mode registers at 10. With the plain feedback (q2 gated by the inverse of m1 only) the divide-by-6 run gave `ratio_m2 = 2` and fb at 150 MHz for a 300 MHz input.

The fix keeps the q2 term whenever q1 is low, so the gate on q2 is NAND(q1, mode1) rather than the inverse of mode1. The next state of 010 becomes 001, which is in the main count. The extra term changes nothing in the main count of any mode, because the only such state with q1 low and q2 high is 011, whose next first-stage input is already zero. With the fix the same run gives `ratio_m2 = 6` and fb at 50 MHz.

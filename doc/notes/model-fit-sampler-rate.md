# Sampler fit biased by the decision before

The block fit finds the sampler's decision point from one transient in which the feedback's delay against the reference steps from cycle to cycle. Run with a 500 MHz reference, the decisions near the decision point followed the cycle before, and the flip point moved with the order of the steps.

Cause: near its decision point the StrongARM latch can stay unresolved for most of a cycle, and at 2 ns a cycle the SR latch still held the previous decision when the next one was read.

Fix: the fit runs at 200 MHz, where its decisions matched a 50 MHz run, drops every cycle whose latch did not resolve and the cycle after it, and raises when the decision point falls outside the swept window (about -16 to +46 ps at the pins at tt).

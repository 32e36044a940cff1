# Sampler fit biased by the decision before

The block fit finds the sampler's decision point from one transient in which the feedback's delay against the reference steps from cycle to cycle. Run with a 500 MHz reference, the decisions near the decision point were biased by the decision of the cycle before.

Cause: near its decision point the StrongARM latch can stay unresolved for a whole cycle, and at 2 ns a cycle what one decision left behind was still there at the next.

Fix: the fit runs at 200 MHz, where its decisions matched those of a 50 MHz run, drops every cycle whose latch did not resolve and the cycle after it, and raises when the decision point falls outside the swept window (about -16 to +46 ps at the pins at tt).

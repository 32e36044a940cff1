# Live flag through the reset gate

The comment on the live flag in `ref_monitor` said that the flag must reach the reference domain's reset with no gate after it, while `almquad_ctrl` ANDs it with `rst_n` and the load watch (`ref_reset_source_n`) ahead of the reset synchroniser's clear. One of the two had to change.

## Cause

The rule was written against a glitch on the clear. The gate does not make one:

- Every input is a pin (`rst_n`) or a flop output (`live`, `load_stalled`), and the gate is positive in each, so its output falls only when an input really falls. `make synth` maps it to a nand2 and a nor2 with nothing else in the cone.
- A high pulse needs two inputs moving in opposite directions at once, for example `rst_n` falling as the reference returns. It can at most set the synchroniser's first flop on a reference edge that falls inside the pulse. `ref_rst_n` comes from the second flop, which needs a second reference edge 20 ns later, by when the clear is low again.

## Fix

We kept the gate and corrected the comments. The live flag must come straight from its flop and never from a decode, and past the flop it meets only `rst_n` and `load_stalled` in that AND. The gate's own comment says why it is safe and that no other term may join it. The synthesised netlist is unchanged (`make synth`), the logic bench gives the same 112 failures, all in the 15% step case, and the reset test reports 0 unknown bits (`signoff sim` of this design, model with the real RTL).

# Divider delay changed the logic bench at zero delay

The first divider model with a delay put `fb <= #(fb_delay) ...` in its clocked block, and the logic bench's results moved even with `fb_delay` at 0.

Cause: in Verilator a delayed assignment in that block changes how the whole block is scheduled against the blocks that read `fb` on the same ring edge, so the order of events at a feedback edge changed with no delay at all.

Fix: the clocked block keeps the undelayed level, and a process of its own copies it to `fb` after `fb_delay`, only when the delay is above zero. With `fb_delay` at 0 the logic bench gives exactly its earlier results.

# Sampler model jitter was a fixed offset

The first transfer runs of the model bench settled at a static phase of -446 ps with `bb_jitter` at 1 ns, and the bandwidth and peaking moved with the seed no more than with nothing at all.

Cause: in the Verilator build the `state` variable that `$dist_normal` reads and updates became a local of the decision block, cleared to 0 on every call, so every draw repeated the first and the sampler's jitter was a constant shift of 0.446 `bb_jitter`. The `always @(seed)` that loaded the seed was run again before each draw for the same reason. The logic bench passed with it, because its cases check the logic, not the loop's noise.

Fix: `state` is public, so Verilator keeps it between calls, and the seed is loaded at the first decision after it changes. The logic bench still gives 112 failures, all in the 15% frequency step, and its cold starts moved by a few tenths of a microsecond (worst 19.87 µs).

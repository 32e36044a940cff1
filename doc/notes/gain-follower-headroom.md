# Proportional followers clipped early at ss, -40 C

The first super source followers in `vtoi` used regular pfet_01v8 devices (w=4, l=1, four units) as the feedback pfets and the copy onto `vbn`. In a DC sweep of `vprop` against `vprop_ref` on the noise bench's bias chain with one ring tail at band 24 and code 502 (schematic, scratch deck outside CI), the proportional current at ss, -40 C and 1.71 V reached only 17.5 uA above its balance value against 32 uA below it, and it bent over from 0.1 V of input.

Cause: at that corner the feedback pfet needs 1.33 V of Vsg at its balance current, so its gate (`drive_p`) sits at 0.38 V. That leaves the follower only 0.12 V of Vds, and it leaves its saturation region as soon as the feedback current rises.

Fix: the feedback pfets and the copy are pfet_01v8_lvt. The same sweep then puts `drive_p` 0.5 to 0.9 V above the follower's source at every corner and both temperature ends, and the current clips at both ends of the range.

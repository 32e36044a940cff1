# Closed loop: static codes invalid at the operating point

With the static codes moved from registers to kit buffers, the first short run of the loop bench drew 0.1 mA and never oscillated. The co-simulated logic's outputs come through dac_bridge at 0 V until about 1 ns into the run, so the operating point was taken with `en` low and the band code at 0. `bias_gen` then needs 1 to 2 us to start from an `en` edge, and the band gate filter (tens of microseconds) would have carried the wrong band into the whole run anyway.

The bench now sets the static codes (enable, mode, band, trim, chop) at their preset through kit buffers from bench sources. The wrapper passes these codes through unchanged, so nothing the logic does is bypassed. The running codes (integral code and `hold`) still come from the co-simulated logic through the code registers, which start holding their preset.

The 1 to 2 us start-up of `bias_gen` from `en` is a real figure that the sequencer's bias-settle time must cover.

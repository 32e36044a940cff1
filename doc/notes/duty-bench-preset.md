# Duty bench decisions after the filter preset

The first duty bench run on the schematic at tt (nominal devices) found the two chop states' thresholds 1.6% of duty apart with no offset stimulus, and with the ±25 mV stimulus both chop searches ran into a rail. The waveforms of the detector showed two faults of the bench, not of the detector:

- The filter nodes were preset for 30 ps and the comparator clocked at once. `cmp_p` and `cmp_n` follow `avg` and `ref` through the chopper's transmission gates with a time constant near 100 ps, so the comparator decided on inputs still between their old and new values.
- Only `avg_1` and `avg` were preset. Each decision's kickback pulls `avg` and `ref` down by about 25 mV, and `ref` was still 1.8 to 2.7 mV low at the next decision, where in steady running both nodes carry the same kickback.

The bench now presets all four filter nodes (`avg_1` and `avg` to the mean of `clk_out` over the last ring cycle, `mid` and `ref` to their operating point) and holds them for 0.35 ns before it clocks the comparator. Both chop states then ended on code 15 at 1.2 GHz with no stimulus.

The mean of `clk_out` first came from ngspice's `meas ... avg` between two interpolated rises, which differed by up to 1.1 mV (0.06% of duty) from the integral with interpolated ends, so a code could read either side of the reference. The bench now writes `clk_out` out after each window and takes the mean and the duty in `tools/duty.py`.

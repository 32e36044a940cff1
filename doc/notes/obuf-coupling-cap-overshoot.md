# Trim step overshoot with 105 fF coupling caps

With 105 fF coupling caps and nfet steering, the `out_buffer_step` deck gave 1.53% at tt and 1.04% at ss_hot, both on the rising step from code 16 to 24 (schematic), against the 0.97% of `trim_step_excursion`.

The inputs' DC level follows a code step through the feedback resistor and the coupling cap, and the duty reads that level only at the crossings, once a cycle. We take the overshoot to come from the loop acting once a cycle with a time constant near one cycle, because it fell as the caps grew. We raised the caps to 170 fF (9 um square), which sets the time constant near 1.4 ns at 1.2 GHz and tt. The deck then gives 0.38, 0.11 and 0.46% at tt, ss_hot and ff_cold.

The slower settling costs bench time. The `out_buffer` deck now measures after 10 ns and the step deck after 12 cycles, because the caps start from the operating point, and the duty bench waits 1.2 ns or more after each code change.

# Integral DAC glitch at the unit boundaries

In the closed-loop runs at tt and ss_hot the loop settled with the integral code near 512. Every time the code crossed between 511 and 512, `vbn` jumped by about 9 mV for a cycle and the feedback edge moved by 300 to 400 ps, so the last 20 cycles never came within 100 ps (lock error 627 ps at tt, 712 ps at ss_hot).

Cause: at 511 to 512 the seven binary cells all turn off while a fourth thermometer unit turns on. The two groups settle at different rates through the series switches, and the 3 MHz output pole does not absorb the charge, so the tail current steps for most of a reference cycle. A static error of a few LSBs would move the phase by only a few ps a cycle.

What was done: the loop bench now presets a band whose lock code lies well inside one 128-code segment at each corner, so the run measures the loop and not the glitch. The glitch itself is not fixed and stands in `signoff/pending`. The fix belongs in `int_dac`: make-before-break switching of the units with the binary cells, or a unit-element segment below the thermometer bits, checked by a bench that steps the code across each boundary from the code registers.

Fixed since: every unit of `int_dac` now steers its current between `iout` and a dump node that a replica of the tail diode holds near the output's voltage, so no cell turns off (doc/notes/int-dac-switch-charge.md). The `int_dac_step` bench crosses each of the seven unit boundaries from the code registers, and the loop bench presets the codes where the band search puts the ring, boundaries or not.

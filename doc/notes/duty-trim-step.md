# Trim steps on a running clock

## What failed

The first run of `benches/out_buffer_step.sp` (tt, schematic buffer, 1.2 GHz into 200 fF, trim bits 0 to 100 ps apart, eight step phases) put single `clk_out` cycles far outside the settled duties before and after each step:

| Step | Settled before and after | Worst cycle | Excursion |
|---|---|---|---|
| 15 to 16 | 50.04, 50.37% | 51.34% | 0.98% |
| 16 to 24 | 50.37, 53.04% | 62.18% | 9.14% |
| 16 to 8 | 50.37, 47.84% | 50.78% | 0.42% |

A finer phase scan found 1.08% and 10.2% at the worst phase for the two rising steps. Driving the bits through `sky130_fd_sc_hd__buf_1` in place of ideal sources gave the same peak, so the thermometer code removed the far codes of a binary DAC but not the glitch.

## Cause

Each trim unit was a long nfet sink behind a switch. An off unit's node sat at ground, so turning its switch on pulled charge out of `diode_p`, and the sink's overlap capacitance kicked `ibias`, which moved by 4.4 mV for an 8-unit step and recovered over about eight output cycles. A scratch copy with a second switch to vdd while the unit is off removed the overshoot, which confirmed the cause.

## Fix

- Each unit steers its current into a node `dump` while it is off, through a minimum pfet whose gate is the unit's bit. A pfet diode of W 2.2 um holds `dump` near the diode voltage, about the current density of `XMload_p` at code 15, so an off unit's node stays within 0.05 V of its on voltage. The steering pfets sit in their own well on `dump`, because with the well on vdd an off unit starved and fell to about 0.2 V. Below W 1.6 um the diode starved the units again (+3.0% at W 1).
- With steering alone, the 8-unit step still left a dip of 0.86% at tt and 1.40% at ff_cold, from the charge that the switch and steering gates put on `diode_p`. Each bit now also drives a pfet of the same size, drain and source on `diode_n`, so both diodes take the same charge. A full replica unit on `diode_n` overcorrected (+1.03% at tt).
- The fixed and dummy units got the same steering pfets, so `diode_n` still sees what `diode_p` sees.

After the fix (`signoff sim` of the out_buffer and out_buffer_step decks, nominal sample), the largest excursion is 0.41, 0.28 and 0.54% at tt, ss_hot and ff_cold, against the 0.97% of the project row `trim_step_excursion`, and the one-unit step gives under 0.05%. The trim room about 50% is 5.19, 3.49 and 6.03%, the step at mid-code grew from 0.32 to 0.35% at tt, and the buffer draws 3.09 mW against 3.02, because the off and dummy units now conduct.

# Tap duty cycle

With the first sizing the tap gave 47.6% duty at 600 MHz (tt). The mirror-load amplifier output swings almost rail to rail but slews slowly, so the duty depends on where the first inverter switches. That inverter had a W=2 pfet over a W=0.42 nfet, which put its trip point well above the middle of the amplifier swing and shortened the high phase.

We resized the first inverter to a W=1 pfet over a W=0.84 nfet and raised the pair tail from 60 uA to 80 uA. Duty is now 50.7% at 600 MHz and 50.6% at 400 MHz, and the delay fell from 266 ps to 214 ps.

The divide-by-2 that follows uses only the rising edge, so the residual error of about 1% is harmless.

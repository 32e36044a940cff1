# First ring ran at 1.5 GHz

With W = 8 um, L = 0.3 um input pairs and loads, the ring ran at 1483 MHz at band 16 and integral code 0 (tt), against about 600 MHz wanted. The tail current there is 200 uA, which we kept because it sits well inside the power budget.

The missing delay was added as capacitance:

- the input pair was widened to W = 40 um (L = 0.3 um), which also raised the ring swing from 276 mV to about 330 mV,
- a cap_mim_m3_1 was placed on each output (5 um x 5 um at first, later 4.6 um x 4.6 um, see osc-top-band-ss.md).

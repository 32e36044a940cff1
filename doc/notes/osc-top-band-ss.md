# Top band short of 800 MHz at ss_hot

With the stand-in DACs replaced by the real band_dac and int_dac, the ring bench gave fmax = 795.6 MHz at ss_hot (band 31, integral code 1023), just under the 800 MHz aim. The real chain delivers slightly less tail current there than the ideal stand-ins did.

The output capacitors of the delay cell were reduced from 5 um x 5 um to 4.6 um x 4.6 um. This moves every band up by a few percent. Band 0 at ff_cold had over 100 MHz of margin below 400 MHz, so it was not at risk.

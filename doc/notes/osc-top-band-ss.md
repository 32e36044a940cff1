# Top band short of 800 MHz at ss_hot

With the stand-in DACs replaced by the real band_dac and int_dac, the ring bench gave fmax = 795.6 MHz at ss_hot (band 31, integral code 1023), just under the 800 MHz aim.

The output capacitors of the delay cell were reduced from 5 um x 5 um to 4.6 um x 4.6 um. This moves every band up by about 4%, and fmax at ss_hot is now 826.6 MHz. Band 0 at integral code 0 rises to 328.7 MHz at ff_cold, still below the 400 MHz limit.

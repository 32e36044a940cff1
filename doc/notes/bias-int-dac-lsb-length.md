# int_dac: long LSB devices outside the model bins

The first int_dac made the 1, 2 and 4 LSB cells as single devices of the unit width with L = 64, 32 and 16 um. ngspice stopped with "could not find a valid modelname" because the nfet_01v8 bins end at about L = 20 um.

These cells are now series stacks of 8, 4 and 2 unit devices (W = 0.5, L = 8). The stacks come out a few percent weaker than the ideal fraction of a unit, which is where most of the 0.3 LSB DNL at the 127 to 128 step comes from.

# Co-simulated logic hung ngspice

The first closed-loop deck ran the logic in Icarus through d_cosim (`simulation="ivlng"`). ngspice never left the first time point, spinning at full CPU.

Cause: with the ngspice 45 Icarus shim, any output bit from 24 to 31 of the module's output vector going high stalls the co-simulation. A module that drives `54'd1 << 24` hangs, `54'd1 << 23` and `54'd1 << 32` run. Our vector carries the trim thermometer code across those bits, so the deck hung as soon as the preset trim code was driven.

Fix: the logic now runs in Verilator through `ngspice vlnggen`, which handles every bit. The Verilator shim hangs in turn on `$value$plusargs`, so the deck passes its preset codes as constant inputs of the logic's input vector instead of plusargs. Both shims take the vectors most significant bit first.

A second fault showed in the Verilator shim: ports wider than 32 bits come through garbled above bit 31. With one 40-bit input the tracking gain of the integral path read as zero, so the loop held a 400 ps static error that the bang-bang path never removed. Each port of the wrapper now stays within 32 bits (one input of 24 bits, outputs of 32 and 23 bits), and the shim takes the output ports in their declared order.

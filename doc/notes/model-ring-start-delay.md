# Model hung on the bias start time

With the fitted bias start time of 1.944 µs the model bench stopped in Verilator with "Inactive region did not converge" in the noise case.

Cause: the ring model waited for `en` and then for the rest of the bias start time in a loop, and the remaining wait rounded to zero picoseconds, so the loop ran again at the same time step without end.

Fix: the ring takes the time of the rise of `en` and waits once for the whole delay from it. `en` is high from reset in `regs`, so the bias start counts from about 0.3 µs before `rst_n` is released, which the cold start time includes.

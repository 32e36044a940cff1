# Output buffer without edges at the slow-cold crossing

The duty bench stopped at `ss_cold_low` (ss, -40 °C, 1.71 V, low R and C) with "no bias within 1.5% of 1.2 GHz in 5 runs", although the ring ran at 1.2000 GHz out: `clk_out` never rose in the 9.2 ns probe, so the bench had no edge to time. The `out_buffer` deck at the same crossing (`signoff sim crossings/almquad.toml out_buffer --corner ss_cold_low`, schematic, ideal 400 mV drive) gives no duty at trim codes 0 and 31. A run of that deck at code 15 with the internal nodes written out shows `clk_out` toggling, but its first steady rise comes only 3.2 ns after the start, as the coupled inputs settle from the operating point.

At the end codes all 31 trim units draw from one input, about 8.7 uA of difference through the 31 kOhm feedback resistors, which moves the self-biased inverter's input a few hundred millivolts off its threshold, more than the coupled swing of about ±0.15 V reaches at this corner. That is the likely cause at codes 0 and 31, read from the unit current and the resistor, not yet shown by a run that writes out the inputs at those codes.

Not fixed yet. A smaller unit current or resistor (a finer trim step, which the room at ff_cold cannot spare), a larger coupled swing, or a bench probe that waits for the inputs to settle are the candidates. The row stands in `signoff/pending` as `crossing-duty-buffer`.

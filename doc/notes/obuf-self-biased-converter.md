# Output buffer converter on self-biased inverters

The converter turns the doubler's two CML outputs into `convert` and `convert_b` for the tapered driver, whose cross-coupled pair and inverters into the 200 fF spine are unchanged. Each doubler output reaches its own inverter through a 170 fF MIM cap, and a 31 kOhm res_high_po from the inverter's output back to its input holds the input at the inverter's own threshold. The inverter's threshold mismatch therefore does not reach the duty. The mean of `convert` equals the DC level at its input, so the duty rests on the two feedback resistors and on the trim currents, and the followers, the 200 uA pair, its loads and the four mirror paths of the old converter are gone.

| Device | Size | Reason |
|---|---|---|
| Coupling caps | MIM 9 x 9 um, about 170 fF | settling after a code step without overshoot |
| Self-biased inverters | nfet W 3, pfet W 7.5, L 0.15 | full swing on `convert` at 1.2 GHz |
| Feedback resistors | res_high_po w 0.35, l 30, about 31 kOhm | sets the trim step with the unit current |
| Trim units | nfet W 0.42, L 3, about 0.28 uA from the 20 uA `ibias` | 0.53% of duty a unit at tt |
| Fixed units | five units on `in_n` | centre the range over the corners |
| First inverters and cross-coupled pair | twice the old widths | their mismatch led once the converter's was gone |

## Trim

Each of the 31 units draws its current from `in_n` while its bit is high and from `in_p` while it is low, through an nfet on each side. The `in_p` side takes a local inverse of the bit, so the two gate edges on the unit node cancel, and each bit and its inverse also drive a gate-charge nfet on the opposite input. No unit ever stops, the common current of the two inputs is the same at every code, and a higher code lengthens the high time of `clk_out`. The port list and the 31-unit thermometer code are unchanged.

## Results

`out_buffer` deck at 1.2 GHz (`signoff sim` of this design, schematic, ideal 400 mV drive through 1 kOhm):

| Corner | Code 0 | Code 15 | Code 16 | Code 31 | Step | Room about 50% | Rise, fall into 200 fF | Power |
|---|---|---|---|---|---|---|---|---|
| tt | 42.30 | 50.29 | 50.79 | 58.75 | 0.53 | 7.70 | 81.0, 79.6 ps | 2.05 mW |
| ss_hot | 40.22 | 51.19 | 51.87 | 62.75 | 0.73 | 9.78 | 106.5, 114.5 ps | 1.98 mW |
| ff_cold | 44.45 | 50.24 | 50.59 | 56.17 | 0.38 | 5.55 | 59.6, 54.1 ps | 2.23 mW |

The old converter drew 3.09 mW at tt in the same deck with 81.6 and 79.6 ps edges, so the buffer saves about 1.04 mW at tt. The `out_buffer_step` deck (same runs) puts the worst cycle 0.19, 0.10 and 0.33% outside the settled duties at tt, ss_hot and ff_cold.

## Mismatch

Twenty mismatch seeds of the `out_buffer` deck at tt and code 15 (scratch runs, schematic, ideal drive) give a duty sigma of 0.41% about a mean of 50.39%. Under the duty bench (extracted core with the schematic buffer and detector, 10 samples a corner, `signoff sim` of this design) the untrimmed duty at 1.2 GHz, which also carries the doubler's and the ring's mismatch, has these spreads:

| Corner | Untrimmed, 3 frequencies | Sigma at 1.2 GHz | Room needed | Room in the deck | Trimmed |
|---|---|---|---|---|---|
| tt | 48.57 to 50.98 | 0.73 | 6.00 | 7.70 | 49.78 to 50.69 |
| ss_hot | 48.60 to 52.48 | 1.20 | 7.89 | 9.78 | 49.01 to 51.00 |
| ff_cold | 48.49 to 50.37 | 0.55 | 5.31 | 5.55 | 49.37 to 50.30 |

The old converter's untrimmed duty spanned 40.11 to 61.24% in the CI run of the design before this change, and its trimmed duty missed in 3 of 30 samples. Every sample now trims into 49.01 to 51.00%, and the stretch row `duty_untrimmed` holds at tt but not at ss_hot (52.48%) or ff_cold (48.49%).

The trim range must hold four sigma of that spread plus 1.7% for 3 degrees of quadrature error and 1.4% for the comparator's 25 mV, so the room needed is 4 sigma plus 3.1%. The table gives that figure from the bench's sigma, and the range holds it at every corner, with least to spare at ff_cold. The bench's spread already carries the ring's quadrature mismatch, which the 1.7% counts again. The schematic buffer alone (scratch runs as above, 20, 12 and 14 seeds) has sigmas of 0.41, 0.57 and 0.31% at tt, ss_hot and ff_cold.

## Benches

The coupling caps start from the operating point, which is not the running one, and the inputs take about 10 ns to settle from it. The `out_buffer` deck therefore measures after 10 ns at a 5 ps step, the step deck starts its steps after 12 cycles, and the duty bench opens its untrimmed window 12 periods after the start. The duty bench sets the next code as soon as the comparator has decided, so the 0.8 ns read of the retiming flop counts toward the 1.2 ns or more that it waits before the next window, and it waits 4 ns before the trimmed window.

The duty bench prints `untrimmed_sigma_pct`, the largest sigma over the three frequencies of the untrimmed duties of every sample run so far at its corner, with their count as `untrimmed_samples`. Each run appends its duties to a file beside the sample folders, so the last sample of a corner prints the spread of all of them.

The bench took 11.9, 11.1 and 19.5 CPU minutes for its 10 samples at tt, ss_hot and ff_cold (ff_cold with two samples at once), 42.5 in all, against 33.5 for the old buffer in CI. The buffer has 238 device lines against 163, and each decision waits for the inputs to settle, so the bench misses the 20 CPU minutes planned for it. An earlier run with a 2 ns wait after each code change, before the units went from L 3.3 to L 3 and the fixed units from four to five, took 48.2 CPU minutes.

# Output buffer converter on self-biased inverters

The converter turns the doubler's two CML outputs into `convert` and `convert_b` for the tapered driver, whose cross-coupled pair and inverters into the 200 fF spine are unchanged. Each doubler output reaches its own inverter through a 170 fF MIM cap, and a 31 kOhm res_high_po from the inverter's output back to its input holds the input at the inverter's own threshold. The inverter's threshold mismatch therefore does not reach the duty. The mean of `convert` equals the DC level at its input, so the duty rests on the two feedback resistors and on the trim currents, and the followers, the 200 uA pair, its loads and the four mirror paths of the old converter are gone.

| Device | Size | Reason |
|---|---|---|
| Coupling caps | MIM 9 x 9 um, about 170 fF | settling after a code step without overshoot |
| Self-biased inverters | nfet_01v8_lvt W 3 L 0.15, pfet_01v8_lvt W 7.5 L 0.35 | gain at ss, -40 °C, 1.71 V, where regular-Vt devices left `clk_out` still |
| Feedback resistors | res_high_po w 0.35, l 30, about 31 kOhm | sets the trim step with the unit current |
| Trim units | nfet W 0.42, L 3, about 0.28 uA from the 20 uA `ibias` | 0.58% of duty a unit at tt |
| Fixed units | six units on `in_n` | centre the range over the corners |
| First inverters and cross-coupled pair | twice the old widths | their mismatch led once the converter's was gone |

## Trim

Each of the 31 units draws its current from `in_n` while its bit is high and from `in_p` while it is low, through an nfet on each side. The `in_p` side takes a local inverse of the bit, so the two gate edges on the unit node cancel, and each bit and its inverse also drive a gate-charge nfet on the opposite input. No unit ever stops, the common current of the two inputs is the same at every code, and a higher code lengthens the high time of `clk_out`. The port list and the 31-unit thermometer code are unchanged.

## Results

`out_buffer` deck at 1.2 GHz (`signoff sim` of this design, schematic, ideal 400 mV drive through 1 kOhm; the crossings through crossings/almquad.toml):

| Corner | Code 0 | Code 15 | Code 16 | Code 31 | Step | Room about 50% | Rise, fall into 200 fF | Power |
|---|---|---|---|---|---|---|---|---|
| tt | 41.50 | 50.21 | 50.76 | 59.37 | 0.58 | 8.50 | 81.0, 79.6 ps | 2.45 mW |
| ss_hot | 39.35 | 51.96 | 52.75 | 65.38 | 0.84 | 10.65 | 106.6, 114.6 ps | 2.18 mW |
| ff_cold | 43.40 | 49.89 | 50.29 | 56.63 | 0.43 | 6.60 | 59.8, 54.2 ps | 3.00 mW |
| ss_cold_low | 43.64 | 49.98 | 50.38 | 56.25 | 0.41 | 6.25 | 91.1, 77.8 ps | 1.69 mW |
| ff_hot_high | 32.78 | 51.25 | 52.27 | 72.65 | 1.29 | 17.22 | 89.7, 102.1 ps | 2.68 mW |

The regular-Vt inverters of the first form drew 2.05 mW at tt in the same deck, and the old converter 3.09 mW. The `out_buffer_step` deck (same runs) puts the worst cycle 0.03, 0.15, 0.19, 0.25 and 0.21% (tt, ss_hot, ff_cold, ss_cold_low, ff_hot_high) outside the settled duties.

## Mismatch

Under the duty bench (extracted core with the schematic buffer and detector, 10 samples a corner, `signoff sim` of this design) the untrimmed duty, which also carries the doubler's and the ring's mismatch, has these spreads. The sigma is that of the samples' own `untrimmed_1p2_pct`, taken by a row with `statistic = "sigma"` in a scratch copy of the configuration.

| Corner | Untrimmed, 3 frequencies | Sigma at 1.2 GHz | Room needed | Room in the deck | Trimmed, 3 frequencies |
|---|---|---|---|---|---|
| tt | 48.75 to 51.26 | 0.66 | 5.72 | 8.50 | 49.67 to 51.32 |
| ss_hot | 49.65 to 53.96 | 1.20 | 7.88 | 10.65 | 49.35 to 51.16 |
| ff_cold | 48.41 to 50.76 | 0.61 | 5.54 | 6.60 | 49.54 to 50.77 |

The trim range must hold four sigma of that spread plus 1.7% for 3 degrees of quadrature error and 1.4% for the comparator's 25 mV, so the room needed is 4 sigma plus 3.1%. The range holds it at every corner, with least to spare at ff_cold (1.06%). The bench's spread already carries the ring's quadrature mismatch, which the 1.7% counts again. Every sample trims into 49.35 to 51.32%. That is wider than the 49.01 to 51.00% of the regular-Vt inverters. The tt sample at 51.32% reads its duty as high only above about 52.2% in chop state 0 and 50.9% in chop state 1, so the chop leaves part of the comparator's error there. The stretch row `duty_untrimmed` holds at tt and misses at ss_hot (53.96%) and ff_cold (48.41%).

## Benches

The coupling caps start from the operating point, which is not the running one, and the inputs take about 10 ns to settle from it. The `out_buffer` deck therefore measures after 10 ns at a 5 ps step, the step deck starts its steps after 12 cycles, and the duty bench opens its untrimmed window 12 periods after the start. The duty bench sets the next code as soon as the comparator has decided, so the 0.8 ns read of the retiming flop counts toward the 1.2 ns or more that it waits before the next window, and it waits 4 ns before the trimmed window.

Each sample prints only its own figures, among them `untrimmed_1p2_pct`, `untrimmed_1p0_pct` and `untrimmed_0p8_pct`, and the spread over the samples is left to a row's `statistic = "sigma"`. The figure no longer depends on the order in which the samples ran, and no file is shared between sample folders.

With the lvt inverters the bench took 10.6, 9.5 and 16.8 CPU minutes for its 10 samples at tt, ss_hot and ff_cold, 37.0 in all, two samples at once (the `signoff sim` runs above). The regular-Vt inverters took 11.9, 11.1 and 19.5 CPU minutes in the same kind of run, and the old buffer 33.5 in CI.

# Block fits that bracket what they measure

The model and loop benches stopped at the slow-cold crossing (ss, -40 °C, 1.71 V, res and cap low). The sampler fit steps the feedback's delay against the reference over a fixed set of 15 offsets (6 to 68 ps at the drivers, about -24 to +37 ps at the pins there). At that crossing the decision point fell at about 30 ps at the pins, so only one decided cycle lay beyond it and the fit could not take the decision time 10 ps past it. The fit stopped with "offsets do not reach 1e-11 s on both sides of the decision point" (model bench at ss_cold_low, `signoff sim` of crossings/almquad.toml, before the fix).

Cause: every block fit swept a range sized on the three sign-off corners, and a measurement that fell past the end of its range was an error.

Fix: each fit now runs its first sweep as before and widens it only when that sweep does not bracket what it measures. `bracketed()` in the block fits takes a measurement that reports which end of the sweep it fell past. It adds the first sweep's own spacing past that end, or one fixed step, twice as far at each widening, and stops with a plain message once the sweep has reached a physical bound.

| Fit | Widened when | Widens by | Bound |
|---|---|---|---|
| Sampler decision point and resolution | every decision reads one way, fewer than two decided cycles or less than 10 ps lie beyond the decision point on a side, or no cycle lies within 12 ps of zero skew for the PFD | a copy of the 15-offset pattern past that end, then the gap around the decision point filled at 2 ps and run once more | ±1 ns of fb delay at the drivers |
| Ripple, `vbn`, integral and band-gate poles (AC) | no -3 dB point before the sweep ends, or the response not flat at its start | one decade, then two, at that end, that sweep alone | 0.1 Hz and 10 GHz |
| Ring frequency at the drift temperatures | the ring outruns the run's time step, or does not reach its ninth timed crossing | the range by a factor of 1.2, then 1.44, that run alone | half and twice the target |
| Divider's first edge after `load` | no `fb` edge in the run | one more count of N ring cycles | two counts after the release |
| Bias start time | the power-up run ends before the tails settle | 16 µs more, then 32 µs | 80 µs, four times the cold-start row |
| Start codes, ring frequency of one run | the ring does not reach its ninth crossing | half the frequency, again | an eighth of the target |

The start codes' integral code search already moved out until it bracketed the target, and stops at code 0 or 1023.

At the sign-off corners every first sweep brackets, so the fits make the same runs as before. At ss_cold_low the sampler fit made three runs (the first, one widened above, and the gap filled in) in about 1.5 CPU minutes where it made one.

## Sampler at the slow-cold crossing

Over the filled-in sweep the sampler reads early up to 29.2 ps at the pins and late from 31.1 ps, so the fit puts the decision point at 30.1 ps, with 1.73 ns of decision time 10 ps from it. The same sweep run once by hand with 20 ns cycles (50 MHz) reads late from 29.2 ps and gives 28.2 ps and 1.06 ns. In both runs the slowest decision (1.81 and 1.26 ns) comes at 19.7 ps, and the cycle at 27.2 ps decides early in under 300 ps. The block bench of the sampler, whose cycles start from rest, decides at 25.3 ps at the pins at the same crossing.

So at this crossing the 200 MHz fit run holds the decision point to within about 2 ps of a 50 MHz run, but its decision time reads about 60% long, because a decision of over a microsecond leaves too little of the 5 ns cycle for the latch to reset. The fitted model's sampler resolution at ss_cold_low is therefore pessimistic. The 200 MHz run was kept, because the same three runs at 50 MHz took 5.0 CPU minutes against 1.5, and that would be paid at every corner. How much the resolution moves the model's figures at this crossing was not run.

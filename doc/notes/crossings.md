# Crossing runs

`make crossings` (tools/crossings.sh) ran every block deck and the ring bench once at the two crossings that the sign-off corners leave out, both at 1.71 V: ss at -40 °C with res and cap low, and ff at 125 °C with res and cap high. Schematic, one run each, outside CI. What broke, and what became of it:

| Block | Crossing | Seen | Done |
|---|---|---|---|
| `bias_gen` | ss, -40 °C | no model for the W = 0.42, L = 20 um start-up pull-up (found through the ring bench's headroom check) | mended, two L = 10 um devices in series (doc/notes/bias-startup-model-bin.md) |
| `ring` | ss, -40 °C, low R and C | band 0 at integral code 0 runs at 408.5 MHz, over the 400 MHz of the ring_fmin row | mended, `band_dac` base from 12 to 11 units; the rerun below reads 379.9 MHz |
| `ring` | ss, -40 °C, low R and C | drift margin 0.92% against 1%, and 0.06% in the rerun after the band DAC change (drift 6.25%) | listed |
| `out_buffer` | both | trim range 39.4 to 47.9% (ss, cold) and 49.1 to 59.2% (ff, hot) at 1.2 GHz, so 50% is out of reach or at the end of the range | listed, the buffer is reworked with the duty bench |
| `duty_detector` | ss, -40 °C | 51% reads low in one chop state | listed, the per-chop trim search cancels offset and is not built yet |
| `bias_gen` | both | 2.5 us from `en` to 90% of its current | listed against the 1 us bias settle of the cold-start budget |

Everything else kept working: `div2` and `div456` divide correctly, the PFD reset is 341 ps (ss, cold) and 245 ps (ff, hot), the sampler decides within 8 to 11 ps, the doubler gives 50.0% duty, the tap 48.4 and 51.5%, `int_dac` is within 2.4% of full scale, the ring's load headroom is 155.5 and 8.2 mV and its lowest and highest bands reach 250 and 850 MHz at ff, hot.

The ff, hot ring run was made before the last `vtoi` change. Its load headroom of 8.2 mV is the smallest seen at any point and is thin.

## Ring rerun after the band DAC change

The ring bench alone was run again at both crossings on the design of the last CI run, before the int_dac switch drivers changed, which the ring bench's static codes do not exercise (schematic, outside CI, one run each):

| Figure | ss, -40 °C, 1.71 V, low R and C | ff, 125 °C, 1.71 V, high R and C |
|---|---|---|
| Lowest frequency (band 0, code 0), at most 400 MHz | 379.9 MHz | 212.0 MHz |
| Highest frequency (band 31, code 1023), at least 600 MHz | 1342.1 MHz | 866.3 MHz |
| Smallest band overlap, at least 5% | 16.6% | 19.4% |
| Lock codes for 600 MHz | band 5, code 591 | band 19, code 559 |
| Drift at the lock codes | 6.25% | 1.54% |
| Drift margin, at least 1% | 0.06% | 6.89% |
| Load headroom at band 31, code 1023 | 148.3 mV | 14.0 mV |
| Replica pole at band 31, code 1023 | 22.0 MHz | 14.2 MHz |

The rows of the specification hold at both crossings. The drift margin at ss, -40 °C, low R and C is under its 1% line. The drift there, 6.25%, is about that of ss_hot (6.41%), so what is smaller at this crossing is the integral half-range less the search's worst residual; the bench does not print those two apart. It stays listed. The ff, hot headroom of 14 mV is thin but positive.

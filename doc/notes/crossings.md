# Crossing runs

`make crossings` (tools/crossings.sh) runs every block deck, the ring bench and the hold bench once at the two crossings that the sign-off corners leave out, both at 1.71 V: ss at -40 °C with res and cap low, and ff at 125 °C with res and cap high. Schematic, one run each, outside CI. The figures below come from the run of the design with the five-cell replica, the divider `load` and the wider hold switch in `cp_filter`; its ring bench at ss, -40 °C was rerun alone after the mid-band fix described below.

## What misses

| Block | Crossing | Seen | Done |
|---|---|---|---|
| `ring` | ff, 125 °C, high R and C | load headroom at band 31, code 1023 is -7.5 mV, so the replica load leaves triode at the top of the range (14.0 mV with the quarter-scale replica) | listed |
| `hold` | ss, -40 °C, low R and C | `ref_stop_mv` 5.95 mV against its 5 mV row: the hold switch has the least overdrive there | listed |
| `out_buffer` | both | trim range 39.4 to 47.9% (ss, cold) and 49.1 to 59.2% (ff, hot) at 1.2 GHz, so 50% is out of reach or at the end of the range | listed, the buffer is reworked with the duty bench |
| `duty_detector` | ss, -40 °C | threshold offset 0.63% of duty (0.12% at ff, hot), over the 0.2% of the duty budget | listed, the per-chop trim search cancels offset and is not built yet |
| `bias_gen` | both | 2.55 and 2.53 us from `en` to 90% of its current | listed against the 1 us bias settle of the cold-start budget |

The ring bench at ss, -40 °C first stopped with its mid band at 764 MHz, faster than the time step set from its guess allowed. The bench now makes that run again with the step set from the frequency it measured, and the rerun is the one reported.

## Ring and hold figures

| Figure | ss, -40 °C, 1.71 V, low R and C | ff, 125 °C, 1.71 V, high R and C |
|---|---|---|
| Lowest frequency (band 0, code 0), at most 400 MHz | 362.0 MHz | 205.0 MHz |
| Highest frequency (band 31, code 1023), at least 600 MHz | 1230.9 MHz | 818.7 MHz |
| Smallest band overlap, at least 5% | 7.67% | 12.34% |
| Lock codes for 600 MHz | band 7, code 476 | band 21, code 572 |
| Drift at the lock codes | 0.96% | 1.81% |
| Drift margin, at least 1% | 3.24% | 5.81% |
| Load headroom at band 31, code 1023, at least 0 | 118.8 mV | -7.5 mV |
| Proportional step pole at band 16 | 15.2 MHz | 9.6 MHz |
| Replica pole at band 31, code 1023 | 18.7 MHz | 11.8 MHz |
| `hold.ref_stop_mv`, at most 5 mV | 5.95 mV | 0.12 mV |
| `hold.powerup_us`, at most 5 us | 2.62 us | 2.23 us |

The drift margin at ss, -40 °C, which was 0.06% with the quarter-scale replica, is now 3.24%, so that listing is gone. The proportional step pole at ff, 125 °C is just under the 10 MHz that the plan asks of it at ss_hot.

## What kept working

`div2` and `div456` divide by 2, 4, 5 and 6, and the `div` bench releases the dividers with a spread of 1458 ps at both crossings, one ring period less one phase step. The PFD reset is 341 and 245 ps, and `hold` clears a set DN with no clock. The sampler decides at 26 and 20 ps of `fb` delay at its pins. The doubler gives 50.0% duty, the tap 48.4 and 51.5%, and `int_dac` is within 2.7% of full scale.

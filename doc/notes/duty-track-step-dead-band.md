# Duty tracking: a step larger than the row's margin, and the detector's dead band

While `lock` is high, `duty_trim` reads the detector at the applied code in both chop states every 256 reference cycles and steps both chop codes together when the two decisions agree. Two cases put codes outside 48.5 to 51.5% on `clk_out` at 1.2 GHz:

- A one-code limit cycle. Where the two chop thresholds lie within one trim step, both decisions agree at every code, so the code steps every burst between the two codes about the detector's centre, and one of them can lie most of a step from it. With the doubler driving, a step was 0.80% at tt, 0.76% at ff_cold, 1.05% at the slow-cold crossing and 1.2 to 1.7% at ss_hot.
- The dead band. Where the thresholds lie further apart, the code holds anywhere between them, one comparator offset either side of the centre. The comparator offset had a sigma of 10.6 mV at tt (worst of 10 samples 18.7 mV), and the duty at a fixed code moved about 1.5% from 27 to 125 °C in the warming runs below, so at 30 mV (1.67% of duty) the duty can sit that far from the centre, plus the mean's offset below, before a burst moves it.

The trim also drives the `clk_out` mean to the reference, while the row is on the duty at vdd/2, which lies up to 0.47% above the mean with the buffer's own edges into 200 fF (-0.02 to 0.47% over the duty bench's decision windows at the corners and crossings). Both bands sat that much higher in duty than the detector's thresholds suggest.

## Benches

- The duty bench now runs three tracking bursts after the search (six in the crossings configuration), so a limit cycle shows both ways.
- `benches/duty.py --warming` searches at 1.2 GHz at the corner's temperature, then tracks with two bursts at each step as the die warms to 125 °C in steps of 10 °C and cools to -40 °C in steps of 20 °C. Each step is a new transient from the codes that tracking left, with the bias found again for 1.2 GHz. It runs on four mismatch samples at tt in `crossings/warming.toml` (`make duty-warming`, outside CI, about 18 CPU minutes a sample). Row `duty_warming` reads every applied code's duty.
- `crossings/corners.limits.toml` now holds `duty_trimmed` and `duty_tracking` at both crossings, three mismatch samples each.

On the design before the fix, the warming bench read 48.89 to 51.41% over its four samples (worst 51.41% at 105 °C, a sample whose code held from 85 to 105 °C), so those four samples stayed in the row. None of them had the 30 mV offset of the case above. At the slow-cold crossing the nominal sample searched to code 17 (48.75%) and tracking walked it to code 19 (50.86%), because the detector read code 18 high in the search and low in the bursts at the same mean.

## Fix

- `out_buffer`: the 31 trim units are 4.8 µm long instead of 3 µm, 0.64 of the current, and the fixed units are two of the same length instead of six at 3 µm, which keeps the mid-code duty within 0.25% of where it was. With the doubler driving, a code now moves the duty by 0.48% at tt and 0.79% at ss_hot between codes 8 and 24 (forced-code runs below). Half the current took the ideal-drive room under 3.1% at every corner and an 8-unit step 1.17% outside its settled duties at tt, so the current was not halved.
- `duty_detector`: the input pair is 32 µm wide and 1 µm long (was 4 and 0.5), the latch devices 2 by 0.5 µm (was 1 by 0.15), buffers drive the SR latch, the chopper switches are lvt, and the reference is at 49.60% of vdd instead of 50%. The offset sigma fell from 10.6 to 2.6 mV at tt with regular chopper switches (scratch probe of one decision from a settled state, 10 samples, not committed), and the committed `duty_detector_offset` deck reads 0 to 2.99 mV with the lvt switches. The spread of the mean's offset in these runs (-0.02 to 0.47%) would be centred by a reference near 49.78% of vdd, so at 49.60% the trimmed duty sits about 0.2% low on average, lowest at the fast-hot crossing (49.09 to 50.15%). The reference was chosen before that spread was measured and was not moved again.
- With regular-Vt chopper switches the larger pair failed at ss, -40 °C, 1.71 V: the nominal sample read chop state 1 low at code 24 (52.71% at vdd/2) after a low decision, and trimmed 1.0 GHz to 52.09%. There the regular switches barely conduct at mid-rail, so the pair's gates kept the last decision's kickback. A pair 16 µm wide failed the same way, and one 8 µm wide did not. With lvt switches the 32 µm pair searched consistently at the crossing (codes 19 and 19, tracking between 49.82% and 50.49%).

## Results

All on f7bf92e, extracted core, 1.2 GHz into 200 fF unless named:

| Run | Figure |
|---|---|
| `duty` bench, 10 samples at tt, ss_hot and ff_cold (`signoff sim`) | after trim 49.09 to 50.15%, every code that tracking applies 49.08 to 50.71% |
| Same bench at the crossings, 3 samples each, six bursts | after trim 49.47 to 50.02% (slow-cold) and 49.09 to 50.15% (fast-hot), tracking 49.28 to 50.77% and 49.08 to 50.42% |
| Warming bench, 4 samples at tt (`signoff run crossings/warming.toml`) | 49.05 to 50.52% at every applied code from -40 to 125 °C |
| `duty_detector_offset` deck, 10 samples at tt | band 0 to 2.99 mV, the same from either latch state |
| `out_buffer` and `out_buffer_step` decks, nominal | ideal-drive room 5.16, 5.74 and 3.98%, excursion 0.73, 0.26 and 0.86% at tt, ss_hot and ff_cold |
| Forced codes with the doubler driving, nominal (scratch copy of the duty bench) | 42.27 to 57.44% at tt, 36.54 to 64.30% at ss_hot and 42.38 to 56.59% at ff_cold over codes 0 to 31, every code run giving edges; 0.48, 0.79 and 0.45% a code between codes 8 and 24 |
| Logic bench, drift cases at 10.4 mV, the 0.83% step and a 0.55% mean offset | every cycle within 49.56 to 50.75% |

The earlier design's own runs here stayed in the row too (48.75 to 51.41% in the warming and crossing runs above), so the rows show the margin that the fix adds rather than a miss reproduced and mended. A consecutive-decision run of the detector alone at the slow-cold crossing (nominal, 50 MHz decisions without a preset, a scratch deck not committed) read the same threshold after runs of low and of high decisions in chop state 0, within 0.02% of vdd.

## Not done

- The tracking rule is unchanged. With the finer step and the smaller offset, both cases above end inside the row, but the duty still alternates between two codes every burst where the two chop thresholds lie within a step.
- The larger input pair loads each filter output with about 0.2 pF of gate. The duty bench presets the filter nodes before every decision, so no bench measures how much of one 50 MHz decision's kickback the filter carries into the next in the design, and the scratch run above covers the nominal sample at one crossing in one chop state.
- No seed that the project's benches run gives the earlier detector an offset near 30 mV, so no row here reproduces the dead band at the row's edge on it.

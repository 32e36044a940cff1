# Comparator offset stimulus of the duty bench

The first form of the ±25 mV comparator offset (R20) was a 25 mV threshold shift on `Xin_p`, one device of the detector's StrongARM pair. With it the chopped search ran into a rail in both chop states at 1.0 and 0.8 GHz (schematic core, tt, nominal devices), and the mean of the two rail codes happened to land near mid-code, which shows nothing.

A sweep of the preset filter level about `ref` (1.2 GHz, tt, nominal, steps of 5 to 20 mV) showed why. With no shift both chop states flipped between +5 and +10 mV; with the 25 mV shift chop state 0 flipped between +40 and +60 mV and chop state 1 between -40 and -30 mV. The device's shift reaches the input as 35 to 50 mV, because the decision is made while the pair's kickback pulls `cmp_p` and `cmp_n` down by about 100 mV through transmission gates of a few kOhm, and the two devices kick differently once their thresholds differ.

The bench's stimulus is therefore an input-referred offset: in chop state 0 the clk_out filter nodes are preset 25 mV below the mean of `clk_out`, and in chop state 1 25 mV above it, which is what a comparator offset of 25 mV looks like from the chopper's inputs. It is applied with a positive sign at 1.0 GHz and a negative sign at 0.8 GHz, and not at 1.2 GHz, so every run shows both signs and one frequency without it.

The gain from a device's threshold to the input also scales the comparator's own mismatch (about 4.5 mV of threshold sigma on each input device) by roughly 1.5, which the chopped search cancels like any other offset. Isolating the filter nodes from the kickback (a preamplifier, or larger input switches with a series resistor) is left for the detector's next revision.

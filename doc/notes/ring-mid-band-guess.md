# Ring bench at the fast-hot crossing on the extracted core

## What failed

The `ring` bench at ff, 125 °C, 1.71 V, high R and C (`signoff sim crossings/almquad.toml ring --corner ff_hot_high`, extracted core) stopped at its first run with "no oscillation at mid band". The ring did oscillate, at 342.6 MHz, but it made only nine rises before the run ended, and the frequency is measured between the sixth and the tenth.

## Cause

The mid-band run's length and step come from a guess at the frequency, scaled from the tail current. The bench already ran the deck again when the ring came out faster than the guess allowed for, but a ring much slower than the guess, which the extracted core's wire load gives at the slow crossing ends, never got a second run.

## Fix

A mid-band run that gives no frequency is made again at half the guess, and the bench stops after three runs. At the three sign-off corners the first run measures, so their figures are unchanged. At the fast-hot crossing the bench then gave 151.4 and 613.0 MHz at the range ends, 12.36% of band overlap, a load headroom of 1.7 mV at band 31 and code 1023, a proportional-step pole of 9.16 MHz, and N = 12 locks in band 31 at code 911 (3.39 CPU minutes).

# Duty detector offset that the chop does not cancel

In the first duty bench run on the extracted core at tt with 10 mismatch samples, five samples ended outside the trimmed row. In sample 9 at 1.2 GHz the two chop states flipped 28 and 88 mV above `ref` in the full run, and 32 and 39 mV above it when 1.2 GHz was run alone, so most of the error was common to both chop states and was not cancelled. The trim search then moved the duty to 53.9%.

The comparator's kickback pulls `cmp_p` and `cmp_n` about 100 mV down during each decision, through the chopper's transmission gates. With 1 um gates the gates' mismatch (up to 15 mV of threshold sigma on the pfets) made the two inputs recover differently, and each chop state uses its own pair of gates, so the error does not change sign with the chop.

Widening every chopper gate to 4 um brought sample 9 to 11 mV above `ref` in both chop states (same mismatch draw, 1.2 GHz alone, scratch run). What is left is close to the 5 to 10 mV that the nominal detector shows in a sweep of the preset level, so the kickback itself is the next thing to reduce.

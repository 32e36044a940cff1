# Bandwidth over 4 MHz at the fast-hot crossing

The design crossover sits at the top of the range that keeps every case's closed-loop bandwidth at or under 4 MHz. Two values of `vtoi`'s degeneration resistor set it too high (model bench, `signoff sim`, model fitted to the extracted core):

| Degeneration resistor | Crossover at N = 8, 10, 12, MHz | Worst bandwidth, MHz | Run |
|---|---|---|---|
| 4.4 kOhm | 2.24, 2.22, 2.19 at tt; 2.20, 2.28, 2.38 at ss_hot; 2.48, 2.45, 2.43 at ff_cold | 3.67, 3.97 and 3.96 | model bench at each sign-off corner |
| 4.7 kOhm | 2.37, 2.38, 2.45 at ff_hot_high | 4.18 (N = 8, 12 ps of sampler jitter) | model bench at the fast-hot crossing |

Cause: the gain is now a ratio, so the crossover follows K_f alone, and K_f is highest at the fast corners (0.79 to 0.81 at ff_hot_high against 0.69 to 0.72 at tt). The first resistor was picked from the sign-off corners, which left 1% of room at ss_hot and ff_cold and none for the crossings.

A resistor of 5.1 kOhm (l=11.8) took 7% off the gain, but at ff_hot_high the block fit then stopped: at N = 12 (band 31) the proportional current still rose by 2.08% of its full scale from 0.4 to 0.5 V, over the fit's 2%, because the larger resistor moves the clip closer to 0.4 V.

Fix: the pump reference is 0.22 Iband in place of 0.26 Iband and the resistor 4.3 kOhm (l=9.8). The gain is the 5.1 kOhm one within 1%, and the clip sits lower than with 4.4 kOhm.

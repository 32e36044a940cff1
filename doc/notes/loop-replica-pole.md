# Replica pole in the settling run's oscillator

In the ring a step of tail current reaches the frequency only as fast as the replica bias moves `vbp` for the eight loads. The settling run's behavioural oscillator set its frequency from the sensed tail current at once, and its own replica drives 10 fF from `vbp`, which nothing reads. The settling run's hunting was therefore measured without the replica's pole.

## Fix

The sensed current now passes through one pole before it sets the frequency (1 Ohm into 1/(2π·`pole_hz`) F in `osc_model`). The loop bench sets `pole_hz` from the model's `replica_pole_hz`, which the block fits that it makes at the same corner take from the ring's response to a proportional step.

Note that ngspice's `.param` and instance expressions have no `pi` here, so the constant is written out. The first run of the settling deck stopped on `Undefined parameter [pi]`.

## Size of the pole

The fitted pole is faster than the 10 to 14 MHz that the ring's step response shows, because the block fits split that response into three time constants and only one of them is the replica's. At tt (`loop` bench run of this tree, schematic):

| Part of the ring's step response | Pole |
|---|---|
| Whole response (`fit_cascade_pole_mhz`) | 14.52 MHz |
| RC of the step's input (`fit_step_input_pole_mhz`) | 79.6 MHz |
| `vtoi`, `vprop` to tail current with the core's load (`fit_vbn_pole_mhz_n12`) | 24.7 MHz |
| Replica bias, the remainder (`fit_replica_pole_mhz`) | 63.0 MHz |

The settling run already had the `vtoi` pole. We checked this with an operating point and AC run of the settling run's bias chain, `vtoi` and behavioural oscillator path at band 13, code 584 (tt, schematic, outside the bench): `vprop` to the sensed tails' current has its corner at 24.56 MHz. The same chain with the transistor oscillator path and one tail on copies of `vbb` and `vbn` gives 24.54 MHz. So the replica's pole was the only part missing. With it the settling run's path from `vprop` to frequency has time constants that add up to a 17.7 MHz pole, against 17.8 MHz for the ring's step response less its input RC.

## Settling run at tt

The same run also moved the tracking step from 1/32 to 1/64 LSB, so it does not separate the two changes.

| Figure | CI run before | With the pole and 1/64 LSB |
|---|---|---|
| Largest error, last 20 cycles | 11.33 ps | 10.81 ps |
| Static phase, last 20 cycles | -8.35 ps | -7.79 ps |
| Hunting, rms about the mean over the last 40 cycles | 2.61 ps | 2.02 ps |
| Hunting, peak over the last 40 cycles | not recorded | 4.69 ps |
| Values of `early`, last 20 cycles | 2 | 2 |
| Mean integral code, last 40 cycles | 584.0 | 584.0 |

Both columns come from the `loop` bench's settling run (behavioural oscillator and divider, other blocks schematic), the second from `signoff sim` of this tree at tt alone.

# Replica bias noise over its line

`vbp` sets all eight triode loads at once, so the replica's own noise frequency-modulates the four stages together, like the bias chain. The noise bench now carries it as the `replica` line (2 ps in the budget):

- `.noise` of `vbp` at the lock point with the replica's loop closed. The operating point comes from the whole chain as transistors, and the noise run holds `vbb` and `vbn` at those voltages with noiseless sources, because the chain's noise reaches the replica's tails the way it reaches the ring's and K_f already carries it. `bias_gen` still feeds `irep`, and the ring's loads sit on `vbp`.
- The ring's d ln f / d vbp at the lock codes, from two runs with `vbp` forced 5 mV either side of its operating value.
- Both go through the loop's transfer functions of the other oscillator-side lines. The bench prints `replica_ps` and lists the eight largest instances on stderr.

All figures below are estimates from device noise on the schematic.

## First replica

The first replica was a quarter of a delay cell (49 uA of tail current at tt), with followers of w = 1, l = 0.5. The noise bench at tt read 33.3 ps on the replica line and 34.7 ps in all. d ln f / d vbp was -5.2 /V.

| Instance | Line at tt |
|---|---|
| `rep_tail_band` | 21.7 ps |
| `rep_load` | 13.9 ps |
| `shift_rep`, `shift_ref` | 11.7 ps each |
| `rep_tail_fast` | 10.2 ps |
| `sink_rep`, `sink_ref` | 4.4 ps each |
| `div1` | 3.2 ps |

Most of the line lies between 1 and 4 MHz, around the loop's crossover, where the oscillator side is no longer high-passed and the 1/f² of frequency noise has not yet taken over. There the replica's tail and load are mostly thermal. A relative change of the replica's current moves the ring's frequency by about twice K_f, because the ring's own current stays put while `vbp` moves all the loads.

## Attempts

The attempt figures come from the bench's replica steps (operating point, `.noise` of `vbp`, the forced-`vbp` ring runs) run alone at tt, through the loop gains of the bench's tt run of the first replica. The kept design's figures are from whole noise bench runs.

| Attempt | Replica | Supply at tt | Replica line |
|---|---|---|---|
| 1 | one delay cell's tails and load, followers w = 8, l = 2, OTA pair w = 32, l = 1 | 0.30 mA | 15.7 ps (tt) |
| 2 | four cells, followers w = 24, l = 4 at 60 uA, OTA pair w = 64, l = 1 at 65 uA, divider of 4 x l = 9 | 0.97 mA | 9.3 ps (tt) |
| 3, kept | five cells (band tail L = 2, fast tail at L = 1), followers w = 64, l = 4 at 80 uA, OTA pair w = 64, l = 0.5, mirror w = 12, l = 4, divider of 4 x l = 6 with 1.8 pF to vdd, 1.8 pF compensation | 1.24 mA | 8.66, 7.84, 8.89 ps (tt, ss_hot, ff_cold) |

Two variants of attempt 3 failed on the way:

- A band tail at L = 4 (W scaled to keep its current at tt) read 7.45 ps at tt, but it tracks the ring's L = 2 tails poorly over temperature. The ring's drift at the lock codes at ss_hot went from 6.4 to 12.1%, and the ring bench read a drift margin of -4.5%. The band tail is back at L = 2.
- A low-threshold OTA pair and followers lowered the OTA's ceiling, so at ff, 125 °C, band 0 the replica's swing sat 155 mV short at 1.89 V and 103 mV short at 1.71 V. The pair and followers are regular devices again, and the swing now holds within 7 mV at ss and ff at both ends of the temperature range, band 0 and band 31.

The compensation had to grow as well, see doc/notes/replica-ringing.md.

## Kept design

| Figure | tt | ss_hot | ff_cold | Run |
|---|---|---|---|---|
| Replica line | 8.66 ps | 7.84 ps | 8.89 ps | noise bench |
| Ring line | 8.32 ps | 9.46 ps | 7.45 ps | noise bench |
| Bias chain line | 4.60 ps | 4.66 ps | 4.59 ps | noise bench |
| Random jitter, hunting not included | 12.97 ps | 13.26 ps | 12.59 ps | noise bench |
| d ln f / d vbp | -5.29 /V | -3.35 /V | -6.45 /V | noise bench |
| K_f | 0.71 | 0.72 | 0.77 | noise bench |
| Replica supply current | 1.24 mA | 1.39 mA | 1.22 mA | operating point at the lock codes |
| Ring, replica and `vtoi` | 4.06 mW | 4.39 mW | 4.10 mW | operating point at the lock codes |

The ring bench at ss_hot read a replica (top band) step pole of 11.5 MHz, a band 16 step pole of 10.3 MHz, a load headroom of 27.2 mV, a drift margin of 2.9% and a band overlap of 9.2%, against 14.2 MHz, 11.0 MHz, 36.6 mV, 1.3% and 18.0% before.

The line is now led by the replica's own tails and load (at tt: `rep_tail_band` 5.3 ps, `rep_tail_fast` 3.9 ps, `rep_load` 3.4 ps), then the follower sinks, `div1` and the followers at 1.5 to 1.6 ps each. The OTA side together is about 4.5 ps.

The fast tail at L = 1 does not track the ring's L = 3 fast tails exactly. The integral range at band 16 (ss_hot) fell from 23.8 to 20.5% of frequency, and K_f at tt fell from 0.83 to 0.71, so the crossover moved from 1.81 to 1.50 MHz at tt. The bias chain line fell with K_f, not because the chain is quieter.

## Analysis

The tail and load part of the line falls as one over the square root of the replica's current: 27.6 ps at 49 uA, 13.5 ps at one cell's current and 7.4 ps at 0.92 mA (tt). For the whole line to reach 2 ps that part must come under about 1.5 ps, which takes 16 to 22 mA of replica current scaled from either end, 30 mW or more against the 16 mW power row. The line is therefore out of reach for a half-cell replica on the ring's own bias lines, and the kept design spends the power that the architecture's 4.5 mW line for the ring, replica and V-to-I leaves.

The OTA side sets a second floor near 4.5 ps. Its followers trade level shift against gm, and the sinks' noise reaches the OTA's inputs divided by the followers' gm, so it falls only with more follower current.

What is left:

- `noise.replica_ps` stays over its 2 ps line at every corner, and `noise.rj_ps` is over 12 ps at every corner with the replica line counted.
- The loop bench was not rerun with this replica. Its supply power grows by about 2 mW at tt, and the lower K_f and integral gain reach its settling run through the fit.

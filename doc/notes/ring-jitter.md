# Ring line over its budget

The ring line (`model.budget_ring_ps`, 5 ps in the budget) is the noise of the ring's own delay cells, thermal and flicker, folded through the impulse sensitivity of the extracted ring and integrated through the loop's error transfer. The model bench of this design reads 6.12, 6.77 and 5.56 ps at tt, ss_hot and ff_cold (extracted core, estimate), so ss_hot binds.

## Runs

The model bench takes its budget lines from the noise bench's functions, so we ran `benches/noise.py` alone as the one command bench of a scratch configuration under `build/`, with the three sign-off corners. A run takes 3.5 to 4.0 CPU minutes against about 8 for the model bench, and on the extracted core it gives the model bench's lines exactly (ring 6.121 and 6.766 ps, bias chain 4.154 and 4.046 ps at tt and ss_hot). A scratch script re-reads a run's ISF transient and cell noise files and splits the ring line into the part that folds through the rms of the impulse sensitivity (thermal) and the part that folds through its mean (flicker).

We quote the figure of merit as FoM = -10 log10(S_y P / 2 mW), where S_y is the white relative frequency density of the ring and P the four tails' current times the supply. This is the usual -L + 20 log(f0/Δf) - 10 log(P / 1 mW) in the 1/f² region, counted on the ring's tails only. The architecture's estimate of 150 dB at ss_hot counted the 4.5 mW of ring, replica and V-to-I, so it does not compare with the figures here.

| Run (noise bench alone, on 629834c) | Core | Lock band | Tail | Ring power | Ring line | Thermal | Flicker | FoM |
|---|---|---|---|---|---|---|---|---|
| tt | extracted | 20 | 291.1 uA | 2.10 mW | 6.12 ps | 6.03 ps | 1.04 ps | 149.1 dB |
| ss_hot | extracted | 27 | 335.1 uA | 2.29 mW | 6.77 ps | 6.50 ps | 1.87 ps | 148.5 dB |
| tt | schematic | 10 | 191.1 uA | 1.38 mW | 7.27 ps | 7.17 ps | 1.16 ps | 149.7 dB |
| ss_hot | schematic | 14 | 220.9 uA | 1.51 mW | 7.93 ps | 7.81 ps | 1.37 ps | 148.9 dB |

The line is thermal noise. Flicker adds less than 0.3 ps in quadrature at either corner. The schematic core runs faster than the extracted one, so it locks 600 MHz in a lower band with less current and reads a higher line at nearly the same FoM.

## Attempts

Every attempt was made on the schematic core, since the drawn core was not redrawn, and is compared with the schematic run of the unchanged design at the same corner. The patched cells were copies under `build/`.

| Attempt | Change | tt (schematic) | ss_hot (schematic) |
|---|---|---|---|
| 1 | tail capacitor of each cell 16 x 16 um instead of 8 x 8 | 6.64 ps, band 17, 258.8 uA, FoM 148.8 dB | |
| 2 | replica swing reference at vdd/3 instead of vdd/4 (`div1` l = 9), 0.60 V of swing at tt | 5.88 ps, band 13, 220.8 uA, FoM 150.8 dB | 6.45 ps, band 17, 247.0 uA, FoM 150.0 dB |
| 3 | whole cell 1.3 times wider at the same frequency (pair, loads, both MIM capacitors and both tails) | 6.14 ps, band 9, 247.3 uA, FoM 150.0 dB | 8.37 ps, band 14, 281.2 uA, FoM 148.1 dB |

Attempt 1 was not kept. The larger tail capacitor lets the pair switch harder (0.54 V of amplitude against 0.40 V), but it slows the ring, which then locks seven bands higher, and the FoM falls by 0.9 dB. The line falls only because the lock draws 35% more current.

Attempt 3 scales current and capacitance together, which should lower the line as one over the square root of the current. At tt it did (6.14 ps against 6.31 ps predicted), but at ss_hot the thermal part fell only from 7.81 to 7.60 ps and the flicker part rose from 1.37 to 3.51 ps. The mean of the impulse sensitivity, which sets the flicker fold, moves with small changes of the waveform and tripled there. The two corners together show that the bench's ring line is good to about 10% between attempts. The unchanged ring on the extracted core shows the same at ff_cold, where it read 5.56 ps at its own lock codes and 6.17 ps one band up, in the bias chain line's attempt 4c (flicker part 2.56 ps there). Attempt 3 is worse at the binding corner and was not kept.

Attempt 2 is the best. A larger swing raises the FoM by 1.1 dB at both corners, and the line falls to 0.81 of the schematic baseline at tt and ss_hot alike. Scaled to the extracted core, the line would be about 4.95 ps at tt and 5.50 ps at ss_hot, so it still misses at ss_hot. It costs current at the lock, because the ring is slower at each band: 600 MHz locks three bands higher and the tails draw 12 to 16% more, about 0.3 mW at tt on the extracted core. It also costs load headroom. The triode load must carry the top band's current with a larger drop, and the ring bench of attempt 2 at ss_hot reads a load headroom of -79.6 mV against 57.2 mV for the unchanged design (ring bench, schematic core, 57.3 mV on the extracted core in CI). The same runs put the top of the range at 884 against 980 MHz, 9.8% lower. Attempt 2 was not kept.

## Cost of 5 ps

At a fixed FoM the line falls as one over the square root of the ring's power. With the extracted ring's 148.5 dB at ss_hot, 5 ps needs 1.83 times the ring current, or a FoM of 151.1 dB at the present current. At tt, where the power row is judged, that current costs 1.74 mW against the 0.81 mW that the row leaves (15.19 mW of 16), so the whole IP would draw about 16.9 mW. Scaling current and capacitance together keeps the tuning range, apart from a few percent that the fixed loads of the doubler and tap give back.

The larger swing of attempt 2 covers about 1.1 dB of the 2.6 dB. The rest would still take about 1.21 times its current, so the ring would draw about 0.83 mW more than now at tt, which is all of the power row's headroom, and the loads would have to be narrowed to get their headroom back at the top band. The swing also moves 600 MHz three bands up. At ss_hot the extracted core locks 600 MHz in band 27, so it would lock near band 30, and the top band's 704 MHz would fall by the 9.8% above to about 635 MHz. The range rows would still hold, but the drift margin would rest on the window's top code, as it does wherever 600 MHz locks in band 31.

By current alone the line is therefore out of reach within the 16 mW row. With the larger swing it would take the whole of the row's headroom and a narrower load, whose lower `vbp` at the top band has not been checked against the replica OTA's floor. It could come within reach if another block gave power back, or if the capacitance at the ring's nodes that is not the cell's own (the doubler, the tap and the wiring) were reduced, since that capacitance costs current without lowering the noise.

# Output buffer without edges at the slow-cold crossing

The duty bench stopped at `ss_cold_low` (ss, -40 °C, 1.71 V, low R and C) with "no bias within 1.5% of 1.2 GHz in 5 runs", although the ring ran at 1.2000 GHz: `clk_out` never rose in the 9.2 ns probe, so the bench had no edge to time. The `out_buffer` deck at the same crossing (ideal 400 mV drive) gave no duty at trim codes 0 and 31.

## Cause

The self-biased inverters sit at about 0.75 V there, where the regular-Vt devices at -40 °C have almost no overdrive, so their gain at 1.2 GHz is near 3. In the deck at code 0, `convert` swung only from 0.51 to 1.37 V, and the cross-coupled pair held `drive1` below 0.74 V. In the duty bench's circuit it is worse, because the doubler's outputs swing only 0.19 V at this crossing against about 0.23 V at tt. A plain transient of the bench's circuit at code 15 (scratch run, extracted core) gave 0.14 V on `in_p` and 0.40 V on `convert`, and `clk_out` stayed low for 20 ns. The trim current is not the cause. It only decides which of the two inputs is weaker.

Three attempts did not fix it, each in its own note: a weaker cross-coupled pair ("Weaker cross-coupled pair at the slow-cold crossing"), wider regular-Vt inverters ("Wider regular-Vt self-biased inverters at the slow-cold crossing") and a second inverter after the converter ("Second inverter after the self-biased converter").

## Fix

The self-biased inverters are now lvt devices, nfet_01v8_lvt W 3 L 0.15 and pfet_01v8_lvt W 7.5 L 0.35, the pfet at its minimum lvt length. In the bench's circuit at code 15 `convert` then swings from 0.44 to 1.50 V and `clk_out` toggles (same scratch transient). The lvt devices also move more current through the inverters at their threshold, which costs 0.40 mW at tt, and they shift the range, so six fixed units on `in_n` centre it again. The trim units stay at L 3.

`out_buffer` deck at 1.2 GHz (`signoff sim` of this design, schematic, ideal drive; the crossings through crossings/almquad.toml):

| Corner | Code 0 | Code 15 | Code 16 | Code 31 | Step | Room about 50% | Power |
|---|---|---|---|---|---|---|---|
| tt | 41.50 | 50.21 | 50.76 | 59.37 | 0.58 | 8.50 | 2.45 mW |
| ss_hot | 39.35 | 51.96 | 52.75 | 65.38 | 0.84 | 10.65 | 2.18 mW |
| ff_cold | 43.40 | 49.89 | 50.29 | 56.63 | 0.43 | 6.60 | 3.00 mW |
| ss_cold_low | 43.64 | 49.98 | 50.38 | 56.25 | 0.41 | 6.25 | 1.69 mW |
| ff_hot_high | 32.78 | 51.25 | 52.27 | 72.65 | 1.29 | 17.22 | 2.68 mW |

The regular-Vt inverters drew 2.05 mW at tt, so the loop's power row, which read 15.19 mW at tt with them, should rise to about 15.59 mW against its 16. The `out_buffer_step` deck (same runs) puts the worst cycle 0.03, 0.15, 0.19, 0.25 and 0.21% outside the settled duties, in the order of the table.

The duty bench trims every sample into 49.35 to 51.32% at the sign-off corners, and the nominal sample into 50.26 to 50.92% at ff_hot_high.

## Duty bench at the crossing

With this buffer the duty bench at `ss_cold_low` finds its bias at 1.2 GHz and `clk_out` has clean edges at every code it tries. Read from the recorded `clk_out` of that run, the untrimmed duty is 46.7% at code 15, and the search windows give 47.7% at code 16, 56.5% at 24, 51.9% at 20, 49.8% at 18 and 48.8% at 17, and the last window after the search also reads 48.8%. Plain transients of the bench's circuit at this crossing (scratch runs, nominal devices) give 28.5% at code 1, so the step there is about 1.05% a unit against 0.41% in the deck. The doubler's 0.19 V swing is half of the deck's drive, so `convert` swings less and its mean moves further per unit of trim.

The bench then stops at 1.0 GHz with "detector output not settled". The comparator had decided high at the end of its clock (out_p 1.63 V, out_m 0.06 V), and 0.8 ns after the clock fell both the detector's decision and the retiming flop read low. The decision was lost between the clock's fall and the read, inside the duty detector, and the buffer plays no part in that path. The detector at this crossing has not been examined yet.

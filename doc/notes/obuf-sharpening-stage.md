# Second inverter after the self-biased converter

To raise the gain at ss, -40 °C, 1.71 V, low R and C we added an inverter after each self-biased inverter (nfet W 2, pfet W 4.9, the same ratio as the self-biased inverter) and fed `drive1` from the inverted `convert_b`, so the polarity of `clk_out` and the direction of the trim stayed as they were.

In the duty bench's circuit at code 15 (scratch transients, extracted core) `clk_out` still did not toggle. The whole trim current flows into the two inputs, so `convert` rests about 0.16 V above the inverters' own threshold, and the added inverter saw `convert` above its threshold for most of each cycle. With ideal sources of 5.95 uA into each input to cancel that common current, the new inverters swung from 0 to 1.0 and 1.28 V, but the cross-coupled pair still held `drive1`. Only with the pair also cut to half did `clk_out` toggle, at a duty of 75%. In the `out_buffer` deck with ideal drive, the added stage alone moved code 15 to 54.15% and the step to 0.91% at tt (scratch runs, schematic).

The added stage and the cancelling sources were dropped. The gain was raised in the self-biased inverters instead.

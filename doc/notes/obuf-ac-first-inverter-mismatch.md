# Converter mismatch carried by the first driver inverters

The self-biased inverters cancel their own threshold mismatch, so with them in place the spread moved to the next stage. With the old first inverters (nfet W 1, pfet W 2.1) and cross-coupled pair (W 0.75 and 1.5), the duty at code 15 over 24 mismatch seeds had a sigma of 0.66% (scratch runs of the `out_buffer` deck at tt, schematic, ideal drive, 37 fF coupling caps, self-biased inverters at nfet W 2 and pfet W 5). Their threshold mismatch still moves the crossings, because `convert` has finite edges.

We doubled the widths of the first inverters and of the cross-coupled pair, which keeps their ratio, and widened the self-biased inverters to nfet W 3 and pfet W 7.5 for full swing on `convert` against the heavier load. The same 24 seeds then gave a sigma of 0.28% (same scratch runs). The supply current rose from about 1.0 to 1.12 mA at tt, still below the 1.72 mA of the old converter.

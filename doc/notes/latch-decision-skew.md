# Sampler decision point skew

The first bb_sampler drove the StrongARM clock from the buffered ref (two inverters) and compared the buffered fb against its one-inverter complement. At tt the decision point came out about 125 ps late, so fb was reported early even when it rose 120 ps after ref.

There were two causes:

- The clock net (tail gate, four precharge gates and the retiming inverter) loaded ref_buf much more than the data gate loaded fb_buf, so the clock crossed mid-rail about 20 ps after the data.
- The latch commits only when its outputs have dropped by a threshold voltage, which is some 70 ps after the clock crosses mid-rail. The falling data_n side, which is on before fb arrives, sets the race.

We fixed it in two steps:

- fb_buf now carries a replica of the clock load (dummy tail and precharge gates), so both buffered pins cross mid-rail together.
- The data passes two more inverters (inv_1 for data_n, inv_4 for data_p) before the input pair. The heavy inv_4 input slows data_n by about half a stage.

The decision point is now 5 ps at tt. The compensation relies on gate delays and latch delay tracking over corners.

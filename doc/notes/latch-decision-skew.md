# Sampler decision point skew

The first bb_sampler drove the StrongARM clock from the buffered ref (two inverters) and compared the buffered fb against its one-inverter complement. At tt the decision point came out about 125 ps late, so fb was reported early even when it rose 120 ps after ref.

There were two causes:

- The clock net (tail gate, four precharge gates and the retiming inverter) loaded ref_buf much more than the data gate loaded fb_buf, so the clock crossed mid-rail about 20 ps after the data.
- The latch commits only when its outputs have dropped by a threshold voltage, which is some 70 ps after the clock crosses mid-rail. The falling data_n side, which is on before fb arrives, sets the race.

It was fixed in two steps:

- fb_buf now carries a replica of the clock load (dummy tail and precharge gates), so both buffered pins cross mid-rail together.
- The data passes two more inverters (inv_1 for data_n, inv_4 for data_p) before the input pair. The heavy inv_4 input slows data_n by about half a stage.

The decision point is now 5 ps at tt. The compensation relies on gate delays and latch delay tracking over corners.

## With the pins loaded as in the analog top

The bench drove `ref` and `fb` from equal kit inverters with nothing else on them. In the analog top `ref_clk` also drives the PFD, the register clock inverter with its 15 flip-flops and the duty detector's clock inverter, and `fb` the PFD, each with its wire estimate. With those loads on the bench's pins (bb_sampler bench at tt, schematic, outside CI), the `ref` pin rises 22 ps after `fb` for equal source times, and the decision point reads 39.4 ps at the sources and 17.5 ps as `fb`'s delay after `ref` at the pins (new figure `decision_pin_ps`), where it read 5 ps with equal loads. The likely cause is the slower `ref` edge, whose 50% point at the pin is not where the sampler's clock buffer switches; that was not isolated. The decisions at -72, -32 and -12 ps and at +28 ps of pin skew are right.

The closed-loop deck always had these loads, so the loop's static phase error already holds this offset. The bench also read a settled low `early` of a few nV below zero as a failed measure; it now takes -1 only below -0.5 V.

# Divider tap stopped at the slow-cold crossing

The model and loop benches stopped at `ss_cold_low` in the ring fit ("too few tap edges before the proportional step"): `tap_out` rose once in the first 10 ns and then stayed low, while the ring ran at full swing. Earlier crossing runs of these benches were made on the schematic core, so the extracted core had never run its tap at this crossing.

A run of the fit's ring deck at ss, -40 °C and 1.71 V (extracted core, lock codes of band 13, 30 ns, tap nodes written out) showed the cause. The ring's outputs swing from 1.375 to 1.711 V, and the tap's level-shift followers (lvt, W = 1 µm, 20 µA) drop them to 0.50 to 0.79 V. That leaves the pair's tail at 2 to 17 mV, so the tail device sits in deep triode and the pair works as two common-source stages. Its output `amp` then swings only from 0.55 to 0.88 V, which no longer crosses the first inverter's trip point, and `mid` stays between 1.1 and 1.69 V.

The followers are now W = 4 µm in `analog/tap.sp` and in the layout script, in all four taps, so the I tap and its three dummies still load the ring alike. In the same deck with the extracted netlist edited to W = 4, the followers' outputs sit at 0.61 to 0.90 V, the tail at 17 to 48 mV, `amp` swings from 0.09 to 1.20 V and `tap_out` toggles rail to rail. A pair of W = 4 as well gave a little more swing (0.05 to 1.48 V) and was not needed. The wider followers add gate capacitance to each ring node, which the ring bench's figures of this design include.

# bias_gen: resistor across the core diode gave two operating points

We tried to add the CTAT current inside the constant-gm core by hanging a res_high_po from the core nfet diode (vn) to vss. For some resistor values the temperature sweep jumped between two solutions. With an 800 um long resistor, iband_ref read 5.6 uA at 15 °C and 13.6 uA at 70 °C, so the core had more than one stable point besides zero.

The idea was dropped. The Vgs/R current now comes from a separate follower loop fed by a copy of the core current, and the core is the plain beta multiplier with its own start-up.

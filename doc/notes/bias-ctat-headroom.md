# bias_gen: Vgs/R follower ran out of headroom

The first bias_gen summed the Vgs/R current straight into the pfet diode that biases the ten outputs. The bench showed iband_ref rising from 18.2 uA at -40 °C to 26.7 uA at 125 °C (+2350 ppm/K), which is the core alone.

The pfet_01v8 threshold is about 1.05 V at these lengths, so the output diode sat near 0.45 V. The follower source (ca) has to sit one nfet Vgs above vss, about 0.45 V even with an lvt device, so the follower was in triode and the CTAT branch gave almost no current.

We now collect the follower current in its own wide pfet diode (vc, W/L = 80), which sits within about one threshold of vdd, and mix both shares in an nfet diode (ns) that drives the output pfet diode (vg). The follower keeps 0.29 V (ff_cold) to 0.47 V (ss_hot) across drain and source, and the drift at tt is now +450 ppm/K.

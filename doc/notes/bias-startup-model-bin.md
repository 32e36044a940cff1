# bias_gen: start-up pull-up with no model at ss and -40 C

The first run of the ring bench's load-headroom check at ss, 1.71 V and -40 °C stopped in the operating point with "Pclm is not positive" on the start-up pull-up of `bias_gen`, a pfet_01v8 of W = 0.42 um and L = 20 um. The kit's model bin for that size gives a negative Pclm at ss and -40 °C only, so every deck that holds `bias_gen` failed at that crossing.

The pull-up is now two W = 0.42, L = 10 devices in series, which keeps the same total length and the same sub-microamp current. Both sizes were checked by operating point at ss, -40 °C and 1.71 V before the change.

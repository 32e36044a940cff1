# Ring loads left triode at L = 0.5 um

The first delay cell used pfet_01v8 loads of W = 14 um and L = 0.5 um. A DC check of the replica against a static delay cell showed the cell's low level 110 mV below the replica's at mid band, and the ring swing stayed near 290 mV.

The pfet_01v8 threshold is about 0.98 V at L = 0.5 um and 0.94 V at L = 0.3 um (tt, 27 °C). With vbp near 0.37 V the loads had only about 0.45 V of overdrive, so at Vsd = 0.45 V they were at the edge of saturation. The drain current changed by 2% between Vsd = 0.47 V and 0.58 V, so the replica could not set the swing of the larger cell.

We moved the loads to L = 0.15 um (threshold about 0.75 V at tt and 0.60 V at ss_hot) and W = 8 um in four fingers. The load is the one device in the ring that is kept at minimum length. The input pair stays at L = 0.3 um and the tail at L = 1 um.

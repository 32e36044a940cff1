# Wider regular-Vt self-biased inverters at the slow-cold crossing

With ideal 400 mV drive at ss, -40 °C, 1.71 V, low R and C, `convert` swung only from 0.51 to 1.37 V at trim code 0, and its short low pulses did not carry `drive1` past the cross-coupled pair, which held it below 0.74 V. We widened the self-biased inverters from nfet W 3 and pfet W 7.5 to W 4.5 and W 11, shortened the trim units from L 3 to L 2.5 and cut the fixed units from five to four, which kept the room at ff_cold. The `out_buffer` deck then gave 36.87 to 62.99% at the crossing and a room of 6.09% at ff_cold (scratch runs of the deck with the changed buffer, schematic, ideal drive).

The duty bench at the same crossing still stopped with no `clk_out` edge in its probe (`signoff sim` of crossings/almquad.toml with this buffer, extracted core). A plain transient of the bench's circuit at code 15 showed why. The doubler's outputs swing only 0.19 V there, so `in_p` moves by 0.14 V and `convert` by 0.40 V, a gain near 3 at 1.2 GHz, against 0.16 V and 1.19 V at tt. The inverter sits at about 0.75 V, where the regular-Vt devices at -40 °C have almost no overdrive. Width does not raise that gain, because the inverter's own load grows with it. The fix was lvt devices, as the note "Output buffer without edges at the slow-cold crossing" describes.

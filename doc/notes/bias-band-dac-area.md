# band_dac: flicker area short at ff_cold

With units of W = 4 and L = 16 the reference diode met W*L*Vov^2 >= 40 um^2 V^2 at tt (44) but not at ff_cold (26), where the overdrive drops to 0.20 V.

At a fixed current the figure grows with L squared, so the unit is now W = 5 and L = 20 at the same W/L. The reference diode gives 68 at tt, 123 at ss_hot and 40 at ff_cold, and the outputs at code 0 give more.

# Ripple pole under 8 MHz at ss_hot

The architecture keeps the pump filter's ripple pole at 8 MHz or more. The block fits of the model bench found it at 8.0 MHz at tt but 6.05 MHz at ss_hot, where the resistor reads 11.9 kOhm and the ripple capacitance 2.20 pF (block fits of the model bench run alone at ss_hot, schematic, before this change).

Cause: the capacitor was sized for a pole near 9 MHz at the nominal resistor, and both the res_high_po resistor and the MIM capacitor sit high at ss_hot, so the pole fell by a quarter.

Fix: the ripple capacitor is now 25 by 25 um in place of 30 by 30 um. The same fits give 11.1 MHz at tt, 8.4 MHz at ss_hot and 14.7 MHz at ff_cold (block fits of the model bench of this design at each corner, schematic). The loop gain does not depend on the capacitor, since the charge of each pump pulse still flows through the resistor, and the faster pole takes some phase lag out of the loop.

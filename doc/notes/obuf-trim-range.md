# Output buffer duty trim range

The first trim units sank 4 uA each into the pull-down diode. At tt and 1.2 GHz the duty moved from 34.4% at code 0 to 60.5% at code 31, about three times the wanted ±4%. The convert node is slew limited (about 150 ps from 20% to 80%), so a small change in the mirror currents moves both crossings a long way.

We cut the unit to about 1.1 uA (W=1, L=2 against a W=10, L=1 diode at 20 uA). The range is now 46.2% to 54.8% with an average step of 0.28%.

# Proportional followers too slow for the vbn pole

With the feedback pfets and the copy drawn as pfet_01v8_lvt w=6, l=2, four units, and 0.04 Iband through each follower, the current from `vprop` to one ring tail fell 3 dB at 7.7 MHz, against 48 MHz for the former differential pair (AC sweep of the noise bench's bias chain with one ring tail at band 24 and code 502, tt, schematic, scratch deck outside CI). With the quadrature core on `vbn` the pole would have fallen under the 10 MHz that the architecture keeps for it.

Cause: each follower's loop closes through its feedback pfet, whose gate carries both pfets' capacitance (about 0.5 pF), and through the follower's small gm at 2.8 uA. The feedback pfets also ran in strong inversion (about 0.1 mS at 28 uA), because the lvt pfet's W/L of 12 was too small for its current.

Fix: the feedback pfets and the copy are w=4 and l=1.5, with nearly the same W/L on half the gate area, and each follower carries 0.12 Iband. The same sweep gives 35 MHz. The block fits of the model bench at tt (extracted core) put the `vbn` pole at 15.2, 19.1 and 22.8 MHz at N = 8, 10 and 12 with the final resistor and pump reference.

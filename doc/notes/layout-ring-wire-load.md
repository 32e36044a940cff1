# Wire load of the drawn ring

The first `ring` bench on the extracted core at tt (`signoff sim signoff/almquad.toml ring --corner tt`, layout of commit 32c1554, C only) gave 192.7 MHz at band 0 and code 0 and 737.3 MHz at band 31 and code 1023, against 270.3 and 1008.3 MHz on the schematic. The ring runs at 0.71 to 0.73 of its schematic, inside the 0.45 to 0.8 that the architecture allows for, but the top band at ss_hot, 852.8 MHz on the schematic, would land near 620 MHz, close to the 600 MHz row (R12).

The cause is wire on the eight ring nodes. The schematic carried about 10 fF of estimated wire a node, and the extraction gives 71 to 79 fF. About a third is inside the leaves (9 fF on a delay cell output, 5 fF on its input, 15 fF on each doubler input, 4 fF on each tap input) and the rest is the channel above the row, the doubler's route through the gap between the taps, and the side routes of stages 2 and 4 to the dummy doubler. In differential mode the coupling between the two wires of a pair counts twice.

We tried two changes:

- Wider spacing of the ring's tracks (1.2 um in the leaves, a 1.6 um channel pitch) took about 3 fF off each node. It was kept.
- Stages in the order 1, 2, 4, 3 with the doubler and the I and Q taps straight on the channel cut the I and Q nodes to 61 fF but raised the nodes of stages 2 and 4 to 82 fF. The quadrature deck at tt then needed 1.9% less tail current for 600 MHz, but its stage phases spread to 45.9, 44.3, 45.8 and 44.0 degrees, against 45.2, 44.6, 45.1 and 45.1 with the order 4, 1, 3, 2, where every stage sees about the same wire. It was not kept.

A smaller load needs a denser delay cell and doubler, whose device columns now leave most of each leaf empty. Until then the tail currents are set again from the extracted ring's measured gain, as the architecture plans.

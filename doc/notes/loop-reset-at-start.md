# Closed loop: hold low at the operating point

The loop logic sets `hold` and `load` from a flip-flop with an asynchronous reset, and the first decks of the loop bench with that logic held `rst_n` low from time zero. The first short runs at tt (schematic, outside CI) went wrong in two ways:

- `hold` never rose. The Verilator model of the logic only acts on a falling edge of `rst_n`, and a level that is low from time zero has none, so the flip-flop kept its initial 0.
- With `hold` low at the operating point, the phase detector's flip-flops came up in whatever state the operating point gave them, and the pump ran into the filter. When `hold` rose, `vprop` was still 0.21 V under `vprop_ref` 4 ns later, and the ring ran at 552 MHz against 600 MHz in the fit deck at the same codes.

The model's outputs also follow its inputs about 1.2 ns late (the default output delay of `d_cosim`), so `hold` and `load` fall about 1.2 ns after the releasing reference edge.

Fix, in the bench: `rst_n` starts high and falls at 0.5 ns, which sets the flip-flop, and rises at 3 ns. A power-on level ORed into `hold` and `load` on the digital side keeps both high until 2.5 ns, so the operating point is found with them high, as the reset would set them. The ring then ran at 1668 ps (599.5 MHz) in the align run at code 467, as in the fit run.

In the logic itself, a reset that acts on the level of `rst_n` at time zero would let the bench drop both measures.

# Simulation time of the extracted core

The first benches on the extracted core ran about three times slower than on the schematic: the `ring` bench took 15.7 CPU minutes at tt against 5.5 (`signoff sim`, layout of commit 32c1554). Magic writes every gate finger as a transistor of its own, so the core's 142 multi-finger devices came out as 427 transistors (50 from the replica's input device alone), and ngspice evaluates each one at every time point. The wiring capacitance, 2738 fF in 676 capacitors, costs much less.

`make layout` now writes a second netlist, `build/layout/quad_core_merged.spice`, in which `tools/merge_fingers.py` joins the fingers that share gate, bulk, model, length and finger width and connect the same two diffusion nets into one device with `nf` fingers, as the schematic writes them. Drain and source areas and perimeters are summed per net, and every capacitor and resistor is kept. Both configurations name it as the core's `extracted` netlist, so signoff matches it against the schematic and checks its capacitance before any bench simulates it.

Checked on the `ring` bench's mid-band deck at tt: 433.1 MHz merged against 432.0 MHz with every finger apart (0.25%), and the same swing to 0.2 mV, in 6.9 against 11.1 CPU seconds with the model load. The quadrature bench's worst sample at tt fell from 1.70 to 0.56 degrees with the merge over the same 20 seeds; 100 samples of each netlist put the spread of the Q lag at 0.43 and 0.54 degrees, so most of that change is which mismatch draws the 20 seeds land on (doc/notes/quadrature-bench-cost.md).

# Trim step kick from the unit nodes

## What failed

With the units steering between `in_n` (an nfet switch on the bit) and `in_p` (a pfet switch on the same bit, well on `in_p`), the `out_buffer_step` deck at tt put one cycle 5.01% of duty below the settled duties on the step from code 16 to 8 (schematic, 37 fF coupling caps). Slowing the bit edges to 400 ps left 4.47%, and a run with a settled start showed the dip one cycle after the step, so it was not the bench's start.

## Cause

On a falling bit both gate edges kick the small unit node down, and the pfet conducts only once its gate is below about 0.3 V, so the node's mean over the step's cycle fell from 0.81 to 0.58 V. The node is then recharged from `in_p`, whose only low-impedance path is the coupling cap, and 8 units moved `in_p` by about 30 mV within one cycle (105 fF caps). A pfet and an nfet of the switches' size on the opposite inputs, driven by the same bit, more than doubled the worst cycle (11.8%).

## Fix

The `in_p` side now switches through an nfet driven by a local inverse of the bit, so the two gate edges on the unit node cancel and the unit never floats. Each bit and its inverse also drive an nfet with drain and source on the opposite input, so both inputs take the same gate charge. A single 8-unit step then moved one cycle 0.28% beyond the settled duty at tt (scratch run, 105 fF caps, one step phase), and 1.29% without those gate-charge nfets in the full deck (170 fF caps).

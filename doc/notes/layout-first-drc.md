# First DRC of the drawn quadrature core

The first builds of `layout/quad_core.tcl` failed Magic's full rules in five ways. Each came from the script's own wiring, never from the kit's device cells.

- N-well spacing (nwell.2a) between the two load pfets of the delay cell. A mirrored device was placed against the left edge of its column, so its well came 0.18 um from its neighbour's. Every column now keeps 0.9 um on both sides of the device, and its well is at least 1.35 um from the next one.
- Metal1 minimum area (met1.6) on the generator's gate pads. With a gate length of 0.26 um or more the generator puts a contact at both ends of every finger, and the script only joined the top row. Both rows now get a metal1 bar.
- Metal3 minimum area (met3.6) where a capacitor's metal4 riser lands on its track: the via3 and via2 stack had a 0.4 um metal3 pad. The via3 pad is now 0.5 um square.
- Metal3 spacing (met3.2) between two risers of the same net 0.3 um apart in the tap, one from each device row. The script's clearance check had skipped pairs on one net. Risers of a net must now be exactly aligned or 0.7 um apart.
- MiM spacing to unrelated metal3 (capm.11) from the lower channel's via pads, 1.0 um under the delay cells' capacitors. The channel now sits 2.0 um below the cell.

After these the core passed Magic's full rules and the kit's KLayout deck (`signoff run signoff/quad_core.toml --only drc,lvs,pex`), and LVS matched at the first try.

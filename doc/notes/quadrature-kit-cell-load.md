# Quadrature bench: kit standard cell as a load

The first mismatch runs on the extracted core reported the quadrature row as met on the schematic, although every device of the core came from the extraction.

Cause: the deck loaded the tap output with the kit's `sky130_fd_sc_hd__inv_2`, as the ring bench does. signoff simulates a kit standard cell from its schematic, so the run counted as a schematic run.

Fix: the stand-in for the `div2` clock input is the inv_2 written out as two devices with its total widths (pfet_01v8_hvt 2 um, nfet_01v8 1.3 um), as `tap` already does for its own driver. The two tt samples run both ways gave the same figures to five digits, and the row now reads as met on the configured netlists.

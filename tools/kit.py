import os

LIBRARY = "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"


def cell_library(netlist, cells):
    """The kit's cell library as an include line, unless the netlist already defines every cell.

    A deck's own lines and the levels above the listed blocks name kit cells that the netlist only
    holds when a listed block uses them too, so every cell the deck instantiates must be named.
    """
    with open(netlist) as handle:
        text = handle.read()
    if all(f".subckt sky130_fd_sc_hd__{cell} " in text for cell in cells):
        return []
    return [f".include {os.environ['PDK_ROOT']}/{LIBRARY}"]

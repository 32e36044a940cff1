# Loop bench without the kit's cell library

CI's run of 0f93b7b stopped the loop bench's settling run at every corner on "unknown subckt sky130_fd_sc_hd__buf_2", so its eleven rows gave no value.

## Cause

The signoff netlist holds only the kit cells that the listed blocks use. The loop bench included the kit's whole cell library unless the netlist defined `buf_1` and `inv_4`, which stood for every cell its deck needs. When the duty detector began to drive its SR latch through `buf_1`, the netlist defined both, the library was left out, and the top's `buf_2` (the `hold` buffer in `analog/almquad_analog.sp`) had no definition. The duty, hold and `int_dac_step` benches carried the same kind of test on two or three cells.

## Fix

`tools/kit.py` includes the library unless the netlist defines every kit cell that the deck instantiates, and each of the four benches names its own list. The failed run's settling deck with the library included parses and solves its operating point, and the loop bench then ran at tt and ss_hot (`signoff sim` of 28d6686).

# Reset test counted 262 unknown bits

The first Icarus reset test of `almquad_ctrl` counted 262 unknown output bits, `hold`, `load`, the codes and the register reads among them.

Cause: the testbench set both resets low in their declarations, so at time zero there was no falling edge, and no asynchronous reset of the logic ran. Silicon sees the reset as a level, so this was a fault of the testbench, not of the logic.

Fix: both resets start unknown and fall at 10 ns. The test then counts no unknown bit with both clocks dead, after a few edges of each, or after the reference stops high.

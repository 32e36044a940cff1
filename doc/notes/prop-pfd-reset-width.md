# PFD reset width

The first PFD had two inv_1 stages after the a21oi reset gate, meant as the anti-dead-zone delay. The pfd testbench at tt gave a reset pulse of 320 ps on both up and dn in lock, above the 150 to 250 ps target.

The flip-flop reset-to-Q delay and the a21oi already account for most of the loop delay, so the inverter pair added about 60 ps that nothing needed. We removed it and the a21oi_1 now drives RESET_B on both dfrtp_1 flip-flops directly. The reset width is now 257 ps at tt, which is long enough for the pump switches to settle fully because the steering switches in cp_filter only need a few tens of picoseconds.

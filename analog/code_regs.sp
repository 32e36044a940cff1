.subckt code_regs clk d q vdd vss
Xflop clk d vss vss vdd vdd q sky130_fd_sc_hd__dfxtp_1 $ smallest kit flop, drives one DAC switch gate
Cw_q q vss 2f $ wire estimate
.ends

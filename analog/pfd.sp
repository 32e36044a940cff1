.subckt pfd ref fb hold up dn vdd vss

* PHASE FLIP-FLOPS
Xff_up ref vdd rst_b vss vss vdd vdd up sky130_fd_sc_hd__dfrtp_1
Xff_dn fb vdd rst_b vss vss vdd vdd dn sky130_fd_sc_hd__dfrtp_1

* RESET
Xreset up dn hold vss vss vdd vdd rst_b sky130_fd_sc_hd__a21oi_1

* WIRE ESTIMATES
Cw_rst_b rst_b vss 2f
Cw_up up vss 2f
Cw_dn dn vss 2f
.ends

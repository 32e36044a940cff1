.subckt div456 clk m0 m1 load fb vdd vss

* CLOCK BUFFERS
Xclk_inv clk vss vss vdd vdd clk_n sky130_fd_sc_hd__clkinv_2
Xclk_buf clk_n vss vss vdd vdd clk_p sky130_fd_sc_hd__clkinv_2

* LOAD
* load holds the count in 110 with fb high, the state that follows the terminal count 100, so that
* released it runs one whole count before its first fb edge, in every mode. div2 holds the clock
* low for at least one of its own input periods after load falls, which covers the recovery time.
Xload_inv load vss vss vdd vdd load_n sky130_fd_sc_hd__inv_2 $ five set and reset pins

* MODE LATCHES
* The mode latches are open in state 100, which every mode passes once and whose next state does not
* depend on the mode, so a whole count always runs in one mode. They are also open while load is high,
* so the count that follows a release already runs in the new mode.
Xterminal q2 q1 vss vss vdd vdd terminal sky130_fd_sc_hd__and2b_1
Xopen terminal load vss vss vdd vdd open sky130_fd_sc_hd__or2_1
Xmode0 m0 open vss vss vdd vdd mode0 sky130_fd_sc_hd__dlxtp_1
Xmode1 m1 open vss vss vdd vdd mode1 sky130_fd_sc_hd__dlxtp_1

* MODE DECODE
Xtap3 mode0 mode1 vss vss vdd vdd tap3 sky130_fd_sc_hd__or2_1
Xfive mode1 mode0 vss vss vdd vdd five sky130_fd_sc_hd__and2b_1

* SHIFT COUNTER
* The q2 term is kept when q1 is low in every mode. This breaks the 010/101 loop of the divide-by-6 Johnson count, so the divider starts from any state.
Xtap2 q1 mode1 vss vss vdd vdd tap2 sky130_fd_sc_hd__nand2_1
Xnext q2 tap2 q3 tap3 vss vss vdd vdd d1 sky130_fd_sc_hd__a22oi_1
Xq1 clk_p d1 load_n vss vss vdd vdd q1 sky130_fd_sc_hd__dfstp_1
Xq2 clk_p q1 load_n vss vss vdd vdd q2 sky130_fd_sc_hd__dfstp_1
Xq3 clk_p q2 load_n vss vss vdd vdd q3 sky130_fd_sc_hd__dfrtp_1

* OUTPUT RETIMING
* In divide-by-5 the output is stretched by half an input period through a falling-edge copy, which brings the duty from 40% to 50%. The rising edge of fb still comes from the clk_p flop.
Xretime clk_p q1 load_n vss vss vdd vdd early sky130_fd_sc_hd__dfstp_1
Xhalf clk_n early load_n vss vss vdd vdd late sky130_fd_sc_hd__dfrtp_1
Xout late five early vss vss vdd vdd fb sky130_fd_sc_hd__a21o_2

* WIRE ESTIMATES
Cw_clk_n clk_n vss 4f
Cw_clk_p clk_p vss 8f
Cw_load load vss 2f
Cw_load_n load_n vss 4f
Cw_terminal terminal vss 1f
Cw_open open vss 2f
Cw_mode0 mode0 vss 2f
Cw_mode1 mode1 vss 3f
Cw_tap2 tap2 vss 1f
Cw_tap3 tap3 vss 1f
Cw_five five vss 2f
Cw_d1 d1 vss 1f
Cw_q1 q1 vss 3f
Cw_q2 q2 vss 2f
Cw_q3 q3 vss 1f
Cw_early early vss 2f
Cw_late late vss 1f
Cw_fb fb vss 3f
.ends

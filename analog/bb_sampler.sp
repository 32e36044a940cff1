.subckt bb_sampler ref fb early vdd vss

* INPUT BUFFERS
Xref_in ref vss vss vdd vdd ref_b sky130_fd_sc_hd__inv_1
Xref_out ref_b vss vss vdd vdd ref_buf sky130_fd_sc_hd__inv_4
Xfb_in fb vss vss vdd vdd fb_b sky130_fd_sc_hd__inv_1
Xfb_out fb_b vss vss vdd vdd fb_buf sky130_fd_sc_hd__inv_4

* CLOCK LOAD REPLICA
* fb_buf carries a copy of the latch clock load so that it crosses mid-rail
* together with ref_buf for coincident pins.
Xdummy_tail vss fb_buf vss vss sky130_fd_pr__nfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as Xtail
Xdummy_om vdd fb_buf vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as Xpre_om
Xdummy_op vdd fb_buf vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as Xpre_op
Xdummy_xp vdd fb_buf vdd vdd sky130_fd_pr__pfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ as Xpre_xp
Xdummy_xn vdd fb_buf vdd vdd sky130_fd_pr__pfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ as Xpre_xn

* DATA DELAY
* The latch commits about 70 ps after its clock crosses mid-rail. The data is
* delayed to match, and the inv_4 input slows data_n by a further half stage.
Xdelay_n fb_buf vss vss vdd vdd data_n sky130_fd_sc_hd__inv_1
Xdelay_p data_n vss vss vdd vdd data_p sky130_fd_sc_hd__inv_4

* STRONGARM LATCH
Xtail tail ref_buf vss vss sky130_fd_pr__nfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ strong tail for fast start
Xin_p xp data_p tail vss sky130_fd_pr__nfet_01v8_lvt W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ min L for speed
Xin_n xn data_n tail vss sky130_fd_pr__nfet_01v8_lvt W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ min L for speed
Xcross_np out_m out_p xp vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xcross_nn out_p out_m xn vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xcross_pp out_m out_p vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xcross_pn out_p out_m vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* PRECHARGE
Xpre_om out_m ref_buf vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xpre_op out_p ref_buf vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xpre_xp xp ref_buf vdd vdd sky130_fd_pr__pfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ small, only clears the stack node
Xpre_xn xn ref_buf vdd vdd sky130_fd_pr__pfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ small, only clears the stack node

* SR LATCH
Xset out_m q_n vss vss vdd vdd q sky130_fd_sc_hd__nand2_1
Xreset out_p q vss vss vdd vdd q_n sky130_fd_sc_hd__nand2_1

* RETIMING ON FALLING REF
Xref_inv ref_buf vss vss vdd vdd ref_n sky130_fd_sc_hd__inv_1
Xretime ref_n q vss vss vdd vdd early sky130_fd_sc_hd__dfxtp_1

* WIRE ESTIMATES
Cw_ref_b ref_b vss 1f $ wire estimate
Cw_ref_buf ref_buf vss 3f $ wire estimate
Cw_fb_b fb_b vss 1f $ wire estimate
Cw_fb_buf fb_buf vss 1f $ wire estimate
Cw_data_n data_n vss 1f $ wire estimate
Cw_data_p data_p vss 1f $ wire estimate
Cw_tail tail vss 1f $ wire estimate
Cw_xp xp vss 0.5f $ wire estimate
Cw_xn xn vss 0.5f $ wire estimate
Cw_out_m out_m vss 1f $ wire estimate
Cw_out_p out_p vss 1f $ wire estimate
Cw_q q vss 1f $ wire estimate
Cw_q_n q_n vss 1f $ wire estimate
Cw_ref_n ref_n vss 1f $ wire estimate
Cw_early early vss 2f $ wire estimate

.ends bb_sampler

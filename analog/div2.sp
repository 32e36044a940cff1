.subckt div2 clk load out vdd vss

* LOAD SYNCHRONISER
* load falls at any phase of clk, so it is retimed on the rising clk edge and reaches the input stage
* while clk is high, when a cannot charge. A release close to an edge then only moves the first output
* edge by one clk period, and never leaves a half-charged a to give a runt.
Xsync clk load vss vss vdd vdd load_sync sky130_fd_sc_hd__dfxtp_1

* TSPC INPUT STAGE
* a is held low while load_sync is high, so out stays low and rises on the clk edge after the one
* that takes the release.
Xp0 p0 load_sync vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ wider than the pair, keeps the stack of three fast
Xp1 p1 qb p0 vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ wide for the stack
Xp2 a clk p1 vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ wide for the stack
Xn3 a qb vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.189 as=0.189 pd=1.88 ps=1.88
Xn0 a load_sync vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.189 as=0.189 pd=1.88 ps=1.88 $ as Xn3

* TSPC PRECHARGE STAGE
Xp4 b clk vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* stacked evaluate pair
Xn5 b a n1 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xn6 n1 clk vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* TSPC OUTPUT STAGE
Xp7 qb b vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
* stacked pull-down
Xn8 qb clk n2 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xn9 n2 b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* OUTPUT BUFFER
* small first inverter to keep qb fast
Xp10 buf_n qb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xn10 buf_n qb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
* sized for the div456 clock inverter
Xp11 out buf_n vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
Xn11 out buf_n vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58

* WIRE ESTIMATES
Cw_load_sync load_sync vss 1f
Cw_p0 p0 vss 0.5f
Cw_p1 p1 vss 0.5f
Cw_a a vss 1f
Cw_b b vss 1f
Cw_n1 n1 vss 0.5f
Cw_n2 n2 vss 0.5f
Cw_qb qb vss 1.5f
Cw_buf_n buf_n vss 1f
Cw_out out vss 3f
.ends

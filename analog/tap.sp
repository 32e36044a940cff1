.subckt tap inp inn ibias out vdd vss

* BIAS
Xbias_diode ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ long L for mirror match
Xsink_p inp_ls ibias vss vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 1x for 20 uA
Xsink_n inn_ls ibias vss vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 1x for 20 uA
Xtail tail ibias vss vss sky130_fd_pr__nfet_01v8 w=8 l=1 m=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 4x for 80 uA

* LEVEL SHIFT
Xshift_p vdd inp inp_ls vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ wide for a low Vgs: at ss, -40 C and 1.71 V a w=1 follower crushed the pair's tail
Xshift_n vdd inn inn_ls vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as Xshift_p

* DIFFERENTIAL TO SINGLE ENDED
Xpair_p mirror inp_ls tail vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ gain at 0.4 V swing
Xpair_n amp inn_ls tail vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ gain at 0.4 V swing
Xload_diode mirror mirror vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ short L for mirror speed
Xload_out amp mirror vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ short L for mirror speed

* CMOS DRIVERS
Xinv1_p mid amp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ trip point at amp mid swing
Xinv1_n mid amp vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ trip point at amp mid swing
* The kit's inv_2 as two devices with its total widths, so that the drawn tap can match it
Xinv2_p out mid vdd vdd sky130_fd_pr__pfet_01v8_hvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xinv2_n out mid vss vss sky130_fd_pr__nfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18
.ends

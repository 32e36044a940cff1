.subckt band_dac b0 b1 b2 b3 b4 iref iout vdd vss

* REFERENCE DIODE
Xref iref iref vss vss sky130_fd_pr__nfet_01v8 w=5 l=20 m=10 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ ten units, long L for flicker

* UNIT SOURCES
Xunit_base d_base iref vss vss sky130_fd_pr__nfet_01v8 w=5 l=20 m=11 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ eleven units always on, band 0 under 400 MHz at ss, -40 C, low R and C
Xunit_b0 d_b0 iref vss vss sky130_fd_pr__nfet_01v8 w=5 l=20 m=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
Xunit_b1 d_b1 iref vss vss sky130_fd_pr__nfet_01v8 w=5 l=20 m=2 ad=1.45 as=1.45 pd=10.58 ps=10.58
Xunit_b2 d_b2 iref vss vss sky130_fd_pr__nfet_01v8 w=5 l=20 m=4 ad=1.45 as=1.45 pd=10.58 ps=10.58
Xunit_b3 d_b3 iref vss vss sky130_fd_pr__nfet_01v8 w=5 l=20 m=8 ad=1.45 as=1.45 pd=10.58 ps=10.58
Xunit_b4 d_b4 iref vss vss sky130_fd_pr__nfet_01v8 w=5 l=20 m=16 ad=1.45 as=1.45 pd=10.58 ps=10.58

* SWITCHES
* The always-on units get a switch too, so every unit sees the same drain voltage.
Xsw_base iout vdd d_base vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 m=11 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xsw_b0 iout b0 d_b0 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 m=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xsw_b1 iout b1 d_b1 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 m=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xsw_b2 iout b2 d_b2 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 m=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xsw_b3 iout b3 d_b3 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 m=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xsw_b4 iout b4 d_b4 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 m=16 ad=0.29 as=0.29 pd=2.58 ps=2.58

* WIRE ESTIMATES
Cw_iref iref vss 10f
Cw_iout iout vss 20f
Cw_d_base d_base vss 3f
Cw_d_b0 d_b0 vss 2f
Cw_d_b1 d_b1 vss 2f
Cw_d_b2 d_b2 vss 2f
Cw_d_b3 d_b3 vss 3f
Cw_d_b4 d_b4 vss 3f
.ends

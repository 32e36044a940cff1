.subckt int_dac c0 c1 c2 c3 c4 c5 c6 u0 u1 u2 u3 u4 u5 u6 iband_copy iout vdd vss

* FIRST STAGE, IBAND DOWN TO 0.24 IBAND
Xin_diode iband_copy iband_copy vss vss sky130_fd_pr__nfet_01v8 w=4 l=8 m=25 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ long L for flicker
Xin_copy p_ref iband_copy vss vss sky130_fd_pr__nfet_01v8 w=4 l=8 m=6 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xturn_diode p_ref p_ref vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=4 m=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xturn_out n_ref p_ref vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=4 m=4 ad=1.16 as=1.16 pd=8.58 ps=8.58

* SECOND STAGE REFERENCE
* One unit carries 8 LSB, so the 128-unit diode carries 1024 LSB (0.24 Iband).
Xunit_diode n_ref n_ref vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=8 m=128 ad=0.145 as=0.145 pd=1.58 ps=1.58

* OUTPUT POLE
* The resistor and capacitor set the 3 MHz pole together with the gate capacitance of the output units.
Xpole_r n_ref n_gate vss sky130_fd_pr__res_high_po w=0.69 l=10
Xpole_c n_gate vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20

* BINARY CELLS
* Bits below 8 LSB are series stacks of the unit, so every cell is made of the same device.
Xcell_c0_0 d_c0 n_gate s_c0_1 vss sky130_fd_pr__nfet_01v8 w=0.5 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ 1 LSB
Xcell_c0_1 s_c0_1 n_gate s_c0_2 vss sky130_fd_pr__nfet_01v8 w=0.5 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xcell_c0_2 s_c0_2 n_gate s_c0_3 vss sky130_fd_pr__nfet_01v8 w=0.5 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xcell_c0_3 s_c0_3 n_gate s_c0_4 vss sky130_fd_pr__nfet_01v8 w=0.5 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xcell_c0_4 s_c0_4 n_gate s_c0_5 vss sky130_fd_pr__nfet_01v8 w=0.5 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xcell_c0_5 s_c0_5 n_gate s_c0_6 vss sky130_fd_pr__nfet_01v8 w=0.5 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xcell_c0_6 s_c0_6 n_gate s_c0_7 vss sky130_fd_pr__nfet_01v8 w=0.5 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xcell_c0_7 s_c0_7 n_gate vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xcell_c1_0 d_c1 n_gate s_c1_1 vss sky130_fd_pr__nfet_01v8 w=0.5 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ 2 LSB
Xcell_c1_1 s_c1_1 n_gate s_c1_2 vss sky130_fd_pr__nfet_01v8 w=0.5 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xcell_c1_2 s_c1_2 n_gate s_c1_3 vss sky130_fd_pr__nfet_01v8 w=0.5 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xcell_c1_3 s_c1_3 n_gate vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xcell_c2_0 d_c2 n_gate s_c2_1 vss sky130_fd_pr__nfet_01v8 w=0.5 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ 4 LSB
Xcell_c2_1 s_c2_1 n_gate vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xcell_c3 d_c3 n_gate vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=8 m=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xcell_c4 d_c4 n_gate vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=8 m=2 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xcell_c5 d_c5 n_gate vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=8 m=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xcell_c6 d_c6 n_gate vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=8 m=8 ad=0.145 as=0.145 pd=1.58 ps=1.58

* THERMOMETER CELLS
Xcell_u0 d_u0 n_gate vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=8 m=16 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xcell_u1 d_u1 n_gate vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=8 m=16 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xcell_u2 d_u2 n_gate vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=8 m=16 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xcell_u3 d_u3 n_gate vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=8 m=16 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xcell_u4 d_u4 n_gate vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=8 m=16 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xcell_u5 d_u5 n_gate vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=8 m=16 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xcell_u6 d_u6 n_gate vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=8 m=16 ad=0.145 as=0.145 pd=1.58 ps=1.58

* SWITCHES
Xsw_c0 iout c0 d_c0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xsw_c1 iout c1 d_c1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xsw_c2 iout c2 d_c2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xsw_c3 iout c3 d_c3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xsw_c4 iout c4 d_c4 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xsw_c5 iout c5 d_c5 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xsw_c6 iout c6 d_c6 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xsw_u0 iout u0 d_u0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xsw_u1 iout u1 d_u1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xsw_u2 iout u2 d_u2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xsw_u3 iout u3 d_u3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xsw_u4 iout u4 d_u4 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xsw_u5 iout u5 d_u5 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xsw_u6 iout u6 d_u6 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* WIRE ESTIMATES
Cw_iband_copy iband_copy vss 10f
Cw_iout iout vss 20f
Cw_p_ref p_ref vss 2f
Cw_n_ref n_ref vss 3f
Cw_n_gate n_gate vss 10f
Cw_d_c0 d_c0 vss 1f
Cw_d_c1 d_c1 vss 1f
Cw_d_c2 d_c2 vss 1f
Cw_s_c0_1 s_c0_1 vss 0.5f
Cw_s_c0_2 s_c0_2 vss 0.5f
Cw_s_c0_3 s_c0_3 vss 0.5f
Cw_s_c0_4 s_c0_4 vss 0.5f
Cw_s_c0_5 s_c0_5 vss 0.5f
Cw_s_c0_6 s_c0_6 vss 0.5f
Cw_s_c0_7 s_c0_7 vss 0.5f
Cw_s_c1_1 s_c1_1 vss 0.5f
Cw_s_c1_2 s_c1_2 vss 0.5f
Cw_s_c1_3 s_c1_3 vss 0.5f
Cw_s_c2_1 s_c2_1 vss 0.5f
Cw_d_c3 d_c3 vss 1f
Cw_d_c4 d_c4 vss 1f
Cw_d_c5 d_c5 vss 1f
Cw_d_c6 d_c6 vss 2f
Cw_d_u0 d_u0 vss 2f
Cw_d_u1 d_u1 vss 2f
Cw_d_u2 d_u2 vss 2f
Cw_d_u3 d_u3 vss 2f
Cw_d_u4 d_u4 vss 2f
Cw_d_u5 d_u5 vss 2f
Cw_d_u6 d_u6 vss 2f
.ends

.subckt int_dac c0 c1 c2 c3 c4 c5 c6 u0 u1 u2 u3 u4 u5 u6 hold iband_copy iout vdd vss

* REFERENCE, 1.12 IBAND
Xin_diode iband_copy iband_copy vss vss sky130_fd_pr__nfet_01v8 w=4 l=8 m=25 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ long L for flicker
Xin_copy p_ref iband_copy vss vss sky130_fd_pr__nfet_01v8 w=4 l=8 m=28 ad=1.16 as=1.16 pd=8.58 ps=8.58

* UNIT REFERENCE
* One unit carries 8 LSB, so the 128-unit diode carries the full 1024 LSB.
Xunit_diode p_ref p_ref vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 m=128 ad=0.29 as=0.29 pd=2.58 ps=2.58

* GATE FILTER
* The reference only moves with the band, so the unit gates sit behind a pole near 7 kHz that keeps
* the flicker of bias_gen, band_dac and vtoi out of the tails. hold bypasses it while the band moves.
Xinv_hold hold vss vss vdd vdd hold_b sky130_fd_sc_hd__inv_1
Xfilter_r p_ref p_gate vss sky130_fd_pr__res_xhigh_po w=0.35 l=700 $ 5.2 MOhm at tt
Xbypass_n p_ref hold p_gate vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xbypass_p p_ref hold_b p_gate vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xfilter_c vdd p_gate sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ with the unit gates, about 6 pF

* SWITCH DRIVE
* A cross-coupled NOR pair drives each switch pair: the gate that falls leads the one that rises,
* so for a moment both pfets conduct and the cell never stops. With one gate driven directly and
* the other through an inverter, a cell going from dump to out was left with both switches off for
* an inverter delay, and its current piled up on its drain and reached iout as a kick.

Xdrv_c0 c0 vss vss vdd vdd c0_b sky130_fd_sc_hd__inv_1
Xon_c0 c0 c0_dump vss vss vdd vdd c0_on sky130_fd_sc_hd__nor2_1 $ out gate, low while c0 is high
Xoff_c0 c0_b c0_on vss vss vdd vdd c0_dump sky130_fd_sc_hd__nor2_1 $ dump gate
Xdrv_c1 c1 vss vss vdd vdd c1_b sky130_fd_sc_hd__inv_1
Xon_c1 c1 c1_dump vss vss vdd vdd c1_on sky130_fd_sc_hd__nor2_1 $ out gate, low while c1 is high
Xoff_c1 c1_b c1_on vss vss vdd vdd c1_dump sky130_fd_sc_hd__nor2_1 $ dump gate
Xdrv_c2 c2 vss vss vdd vdd c2_b sky130_fd_sc_hd__inv_1
Xon_c2 c2 c2_dump vss vss vdd vdd c2_on sky130_fd_sc_hd__nor2_1 $ out gate, low while c2 is high
Xoff_c2 c2_b c2_on vss vss vdd vdd c2_dump sky130_fd_sc_hd__nor2_1 $ dump gate
Xdrv_c3 c3 vss vss vdd vdd c3_b sky130_fd_sc_hd__inv_1
Xon_c3 c3 c3_dump vss vss vdd vdd c3_on sky130_fd_sc_hd__nor2_1 $ out gate, low while c3 is high
Xoff_c3 c3_b c3_on vss vss vdd vdd c3_dump sky130_fd_sc_hd__nor2_1 $ dump gate
Xdrv_c4 c4 vss vss vdd vdd c4_b sky130_fd_sc_hd__inv_1
Xon_c4 c4 c4_dump vss vss vdd vdd c4_on sky130_fd_sc_hd__nor2_1 $ out gate, low while c4 is high
Xoff_c4 c4_b c4_on vss vss vdd vdd c4_dump sky130_fd_sc_hd__nor2_1 $ dump gate
Xdrv_c5 c5 vss vss vdd vdd c5_b sky130_fd_sc_hd__inv_1
Xon_c5 c5 c5_dump vss vss vdd vdd c5_on sky130_fd_sc_hd__nor2_1 $ out gate, low while c5 is high
Xoff_c5 c5_b c5_on vss vss vdd vdd c5_dump sky130_fd_sc_hd__nor2_1 $ dump gate
Xdrv_c6 c6 vss vss vdd vdd c6_b sky130_fd_sc_hd__inv_1
Xon_c6 c6 c6_dump vss vss vdd vdd c6_on sky130_fd_sc_hd__nor2_1 $ out gate, low while c6 is high
Xoff_c6 c6_b c6_on vss vss vdd vdd c6_dump sky130_fd_sc_hd__nor2_1 $ dump gate
Xdrv_u0 u0 vss vss vdd vdd u0_b sky130_fd_sc_hd__inv_1
Xon_u0 u0 u0_dump vss vss vdd vdd u0_on sky130_fd_sc_hd__nor2_1 $ out gate, low while u0 is high
Xoff_u0 u0_b u0_on vss vss vdd vdd u0_dump sky130_fd_sc_hd__nor2_1 $ dump gate
Xdrv_u1 u1 vss vss vdd vdd u1_b sky130_fd_sc_hd__inv_1
Xon_u1 u1 u1_dump vss vss vdd vdd u1_on sky130_fd_sc_hd__nor2_1 $ out gate, low while u1 is high
Xoff_u1 u1_b u1_on vss vss vdd vdd u1_dump sky130_fd_sc_hd__nor2_1 $ dump gate
Xdrv_u2 u2 vss vss vdd vdd u2_b sky130_fd_sc_hd__inv_1
Xon_u2 u2 u2_dump vss vss vdd vdd u2_on sky130_fd_sc_hd__nor2_1 $ out gate, low while u2 is high
Xoff_u2 u2_b u2_on vss vss vdd vdd u2_dump sky130_fd_sc_hd__nor2_1 $ dump gate
Xdrv_u3 u3 vss vss vdd vdd u3_b sky130_fd_sc_hd__inv_1
Xon_u3 u3 u3_dump vss vss vdd vdd u3_on sky130_fd_sc_hd__nor2_1 $ out gate, low while u3 is high
Xoff_u3 u3_b u3_on vss vss vdd vdd u3_dump sky130_fd_sc_hd__nor2_1 $ dump gate
Xdrv_u4 u4 vss vss vdd vdd u4_b sky130_fd_sc_hd__inv_1
Xon_u4 u4 u4_dump vss vss vdd vdd u4_on sky130_fd_sc_hd__nor2_1 $ out gate, low while u4 is high
Xoff_u4 u4_b u4_on vss vss vdd vdd u4_dump sky130_fd_sc_hd__nor2_1 $ dump gate
Xdrv_u5 u5 vss vss vdd vdd u5_b sky130_fd_sc_hd__inv_1
Xon_u5 u5 u5_dump vss vss vdd vdd u5_on sky130_fd_sc_hd__nor2_1 $ out gate, low while u5 is high
Xoff_u5 u5_b u5_on vss vss vdd vdd u5_dump sky130_fd_sc_hd__nor2_1 $ dump gate
Xdrv_u6 u6 vss vss vdd vdd u6_b sky130_fd_sc_hd__inv_1
Xon_u6 u6 u6_dump vss vss vdd vdd u6_on sky130_fd_sc_hd__nor2_1 $ out gate, low while u6 is high
Xoff_u6 u6_b u6_on vss vss vdd vdd u6_dump sky130_fd_sc_hd__nor2_1 $ dump gate

* BINARY CELLS
* Cells below 8 LSB are series stacks of the unit, so every cell is made of the same device.
Xcell_c0_0 s_c0_1 p_gate vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 1 LSB
Xcell_c0_1 s_c0_2 p_gate s_c0_1 vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xcell_c0_2 s_c0_3 p_gate s_c0_2 vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xcell_c0_3 s_c0_4 p_gate s_c0_3 vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xcell_c0_4 s_c0_5 p_gate s_c0_4 vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xcell_c0_5 s_c0_6 p_gate s_c0_5 vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xcell_c0_6 s_c0_7 p_gate s_c0_6 vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xcell_c0_7 d_c0 p_gate s_c0_7 vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xcell_c1_0 s_c1_1 p_gate vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 2 LSB
Xcell_c1_1 s_c1_2 p_gate s_c1_1 vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xcell_c1_2 s_c1_3 p_gate s_c1_2 vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xcell_c1_3 d_c1 p_gate s_c1_3 vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xcell_c2_0 s_c2_1 p_gate vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 4 LSB
Xcell_c2_1 d_c2 p_gate s_c2_1 vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xcell_c3 d_c3 p_gate vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 m=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xcell_c4 d_c4 p_gate vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 m=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xcell_c5 d_c5 p_gate vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 m=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xcell_c6 d_c6 p_gate vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 m=8 ad=0.29 as=0.29 pd=2.58 ps=2.58

* THERMOMETER CELLS
Xcell_u0 d_u0 p_gate vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 m=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xcell_u1 d_u1 p_gate vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 m=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xcell_u2 d_u2 p_gate vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 m=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xcell_u3 d_u3 p_gate vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 m=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xcell_u4 d_u4 p_gate vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 m=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xcell_u5 d_u5 p_gate vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 m=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xcell_u6 d_u6 p_gate vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 m=16 ad=0.29 as=0.29 pd=2.58 ps=2.58

* STEERING SWITCHES
* L = 0.5 keeps the switch threshold above the output node, so the on switch stays near saturation and
* the cell drain sits at the same voltage whichever way it steers. Widths grow only where the current
* needs it, because the channel charge of the switches that change sides is the code-step kick: the
* minimum up to 32 LSB, 0.5 um for 64 LSB, 1 um for a unit of 128 LSB (7.5 uA at tt).
Xout_c0 iout c0_on d_c0 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xdump_c0 dump c0_dump d_c0 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xout_c1 iout c1_on d_c1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xdump_c1 dump c1_dump d_c1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xout_c2 iout c2_on d_c2 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xdump_c2 dump c2_dump d_c2 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xout_c3 iout c3_on d_c3 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xdump_c3 dump c3_dump d_c3 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xout_c4 iout c4_on d_c4 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xdump_c4 dump c4_dump d_c4 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xout_c5 iout c5_on d_c5 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xdump_c5 dump c5_dump d_c5 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xout_c6 iout c6_on d_c6 vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xdump_c6 dump c6_dump d_c6 vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xout_u0 iout u0_on d_u0 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xdump_u0 dump u0_dump d_u0 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xout_u1 iout u1_on d_u1 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xdump_u1 dump u1_dump d_u1 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xout_u2 iout u2_on d_u2 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xdump_u2 dump u2_dump d_u2 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xout_u3 iout u3_on d_u3 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xdump_u3 dump u3_dump d_u3 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xout_u4 iout u4_on d_u4 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xdump_u4 dump u4_dump d_u4 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xout_u5 iout u5_on d_u5 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xdump_u5 dump u5_dump d_u5 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xout_u6 iout u6_on d_u6 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xdump_u6 dump u6_dump d_u6 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* DUMP NODE
* A replica of the vtoi tail diode, scaled to the dump current at mid-code, holds the dump node at the
* output's voltage, so a cell moves no charge when it changes sides.
Xdump_diode dump dump vss vss sky130_fd_pr__nfet_01v8 w=11.4 l=3 nf=2 ad=1.653 as=3.306 pd=11.98 ps=23.96

* WIRE ESTIMATES
Cw_iband_copy iband_copy vss 10f
Cw_iout iout vss 20f
Cw_p_ref p_ref vss 5f
Cw_p_gate p_gate vss 20f
Cw_dump dump vss 10f
Cw_hold_b hold_b vss 2f
Cw_d_c0 d_c0 vss 1f
Cw_c0_b c0_b vss 1f
Cw_c0_on c0_on vss 1f
Cw_c0_dump c0_dump vss 1f
Cw_d_c1 d_c1 vss 1f
Cw_c1_b c1_b vss 1f
Cw_c1_on c1_on vss 1f
Cw_c1_dump c1_dump vss 1f
Cw_d_c2 d_c2 vss 1f
Cw_c2_b c2_b vss 1f
Cw_c2_on c2_on vss 1f
Cw_c2_dump c2_dump vss 1f
Cw_d_c3 d_c3 vss 1f
Cw_c3_b c3_b vss 1f
Cw_c3_on c3_on vss 1f
Cw_c3_dump c3_dump vss 1f
Cw_d_c4 d_c4 vss 1f
Cw_c4_b c4_b vss 1f
Cw_c4_on c4_on vss 1f
Cw_c4_dump c4_dump vss 1f
Cw_d_c5 d_c5 vss 1f
Cw_c5_b c5_b vss 1f
Cw_c5_on c5_on vss 1f
Cw_c5_dump c5_dump vss 1f
Cw_d_c6 d_c6 vss 1f
Cw_c6_b c6_b vss 1f
Cw_c6_on c6_on vss 1f
Cw_c6_dump c6_dump vss 1f
Cw_d_u0 d_u0 vss 1f
Cw_u0_b u0_b vss 1f
Cw_u0_on u0_on vss 1f
Cw_u0_dump u0_dump vss 1f
Cw_d_u1 d_u1 vss 1f
Cw_u1_b u1_b vss 1f
Cw_u1_on u1_on vss 1f
Cw_u1_dump u1_dump vss 1f
Cw_d_u2 d_u2 vss 1f
Cw_u2_b u2_b vss 1f
Cw_u2_on u2_on vss 1f
Cw_u2_dump u2_dump vss 1f
Cw_d_u3 d_u3 vss 1f
Cw_u3_b u3_b vss 1f
Cw_u3_on u3_on vss 1f
Cw_u3_dump u3_dump vss 1f
Cw_d_u4 d_u4 vss 1f
Cw_u4_b u4_b vss 1f
Cw_u4_on u4_on vss 1f
Cw_u4_dump u4_dump vss 1f
Cw_d_u5 d_u5 vss 1f
Cw_u5_b u5_b vss 1f
Cw_u5_on u5_on vss 1f
Cw_u5_dump u5_dump vss 1f
Cw_d_u6 d_u6 vss 1f
Cw_u6_b u6_b vss 1f
Cw_u6_on u6_on vss 1f
Cw_u6_dump u6_dump vss 1f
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
.ends

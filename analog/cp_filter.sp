.subckt cp_filter up dn hold icp_ref iprop_ref vprop vprop_ref vdd vss

* SWITCH DRIVE
* Both paths use the same inv and nor2 cells so the pulse widths distort alike, and up runs one inverter
* later than dn because its out switch is a pfet. Each dump gate follows its out gate by one inverter.
* At the end of a pulse the charge left on the source node then goes to vprop_ref and not into vprop.
Xinv_hold hold vss vss vdd vdd hold_b sky130_fd_sc_hd__inv_1
Xinv_up up vss vss vdd vdd up_b sky130_fd_sc_hd__inv_1
Xgate_up up_b hold vss vss vdd vdd up_gated sky130_fd_sc_hd__nor2_1
Xinv_up_gated up_gated vss vss vdd vdd up_off sky130_fd_sc_hd__inv_1
Xinv_up_off up_off vss vss vdd vdd up_on sky130_fd_sc_hd__inv_1
Xinv_dn dn vss vss vdd vdd dn_b sky130_fd_sc_hd__inv_1
Xgate_dn dn_b hold vss vss vdd vdd dn_on sky130_fd_sc_hd__nor2_1
Xinv_dn_on dn_on vss vss vdd vdd dn_off sky130_fd_sc_hd__inv_1

* PUMP MIRRORS
* icp_ref is vtoi's copy of the band current, so one ratio serves every mode.
* long L for matching
XMn_cp_diode icp_ref icp_ref vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMn_dn_src ndn icp_ref vss vss sky130_fd_pr__nfet_01v8 w=11.125 l=2 m=2 ad=3.226 as=3.226 pd=22.83 ps=22.83 $ 2.78 icp_ref
XMn_up_feed nfeed icp_ref vss vss sky130_fd_pr__nfet_01v8 w=11.125 l=2 m=2 ad=3.226 as=3.226 pd=22.83 ps=22.83
* wide for headroom at 55 uA
XMp_up_diode nfeed nfeed vdd vdd sky130_fd_pr__pfet_01v8 w=32 l=1 ad=9.28 as=9.28 pd=64.58 ps=64.58
* same as diode
XMp_up_src nup nfeed vdd vdd sky130_fd_pr__pfet_01v8 w=32 l=1 ad=9.28 as=9.28 pd=64.58 ps=64.58

* STEERING SWITCHES
* Off-state current goes to vprop_ref instead of stopping, so the source drains never collapse and
* the up and down dump currents cancel in the buffer
* small for low injection
XMp_up_out vprop up_off nup vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* same as out switch
XMp_up_dump vprop_ref up_on nup vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* small for low injection
XMn_dn_out vprop dn_on ndn vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* same as out switch
XMn_dn_dump vprop_ref dn_off ndn vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* LOOP RESISTOR AND RIPPLE CAPACITOR
* 10 kOhm
Xr_prop vprop vprop_ref vss sky130_fd_pr__res_high_po w=1 l=29.6
* 1.25 pF, pole near 11 MHz at tt and over 8 MHz at ss and 125 C
Xc_ripple vprop vprop_ref sky130_fd_pr__cap_mim_m3_1 w=25 l=25

* HOLD SWITCH
* Both devices have little overdrive at mid-rail, so they are wide: the offset that a dead reference
* leaves on vprop must clear within half a feedback period of hold, at ss and 125 C too.
XMn_hold vprop hold vprop_ref vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMp_hold vprop hold_b vprop_ref vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58

* MID-RAIL DIVIDER
* 49 kOhm, 18 uA
Xr_top vdd vmid vss sky130_fd_pr__res_high_po w=1 l=150
* 49 kOhm
Xr_bot vmid vss vss sky130_fd_pr__res_high_po w=1 l=150
* supply noise filter
Xc_mid vmid vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10

* REFERENCE BUFFER
XMn_ota_diode iprop_ref iprop_ref vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
* 40 uA
XMn_ota_tail ntail iprop_ref vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 m=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
* lvt for tail headroom
XMn_ota_inp nmirror vmid ntail vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
* lvt for tail headroom
XMn_ota_inn vprop_ref vprop_ref ntail vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMp_ota_diode nmirror nmirror vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMp_ota_out vprop_ref nmirror vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
* 1 pF for buffer phase margin
Xc_ref vprop_ref vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22

* WIRE ESTIMATES
Cw_hold_b hold_b vss 2f
Cw_dn_b dn_b vss 1f
Cw_up_b up_b vss 1f
Cw_up_gated up_gated vss 1f
Cw_up_on up_on vss 2f
Cw_dn_on dn_on vss 2f
Cw_up_off up_off vss 2f
Cw_dn_off dn_off vss 2f
Cw_ndn ndn vss 2f
Cw_nup nup vss 2f
Cw_nfeed nfeed vss 2f
Cw_vmid vmid vss 2f
Cw_ntail ntail vss 1f
Cw_nmirror nmirror vss 1f
Cw_vprop vprop vss 5f
Cw_vprop_ref vprop_ref vss 5f
.ends

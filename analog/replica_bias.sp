.subckt replica_bias vbb vbn ibias vbp vdd vss

* HALF-CELL REPLICA
* one quarter of a delay cell, input held on
Xrep_in rep vdd rep_tail vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.3 ad=2.9 as=2.9 pd=20.58 ps=20.58
Xrep_load rep vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xrep_tail_band rep_tail vbb vss vss sky130_fd_pr__nfet_01v8 w=8.5 l=2 ad=2.465 as=2.465 pd=17.58 ps=17.58
Xrep_tail_fast rep_tail vbn vss vss sky130_fd_pr__nfet_01v8 w=4.875 l=3 ad=1.414 as=1.414 pd=10.33 ps=10.33

* SWING REFERENCE
* vdd - Vsw at one quarter of the supply
Xdiv1 vdd vref vss sky130_fd_pr__res_high_po_0p35 l=27
Xdiv2 vref div_a vss sky130_fd_pr__res_high_po_0p35 l=27
Xdiv3 div_a div_b vss sky130_fd_pr__res_high_po_0p35 l=27
Xdiv4 div_b vss vss sky130_fd_pr__res_high_po_0p35 l=27

* FIXED BIAS
* 20 uA from bias_gen whatever the band, so the OTA keeps its headroom at the top band.
Xbias_diode ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xsink_rep sh_rep ibias vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xsink_ref sh_ref ibias vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xpb_sink pbias ibias vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xpb_diode pbias pbias vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* LEVEL SHIFT
* Matched followers move both inputs down by about 1 V so that the pfet pair and its tail fit
* under 1.71 V at -40 C.
Xshift_rep vdd rep sh_rep vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xshift_ref vdd vref sh_ref vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* OTA
* L = 0.3 on the pair for gain, wide for flicker.
Xota_tail ota_tail pbias vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
Xota_rep mirror sh_rep ota_tail ota_tail sky130_fd_pr__pfet_01v8 w=16 l=0.3 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
Xota_ref vbp sh_ref ota_tail ota_tail sky130_fd_pr__pfet_01v8 w=16 l=0.3 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
* Low-threshold mirror, so the pair's drains stay well below its tail at 125 C.
Xmir_diode mirror mirror vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xmir_out vbp mirror vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* COMPENSATION
* Tied to vdd rather than vss so that the loads keep their Vsg through supply steps.
Xcomp vbp vdd sky130_fd_pr__cap_mim_m3_1 w=10 l=10

* WIRE ESTIMATES
Cw_rep rep vss 2f
Cw_rep_tail rep_tail vss 1f
Cw_vref vref vss 2f
Cw_div_a div_a vss 1f
Cw_div_b div_b vss 1f
Cw_ibias ibias vss 2f
Cw_sh_rep sh_rep vss 1f
Cw_sh_ref sh_ref vss 1f
Cw_pbias pbias vss 1f
Cw_ota_tail ota_tail vss 1f
Cw_mirror mirror vss 1f
Cw_vbp vbp vss 5f
.ends

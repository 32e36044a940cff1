.subckt replica_bias vbb vbn ibias vbp vdd vss

* HALF-CELL REPLICA
* Five delay cells' current, because the replica's own tail and load noise moves all eight loads at
* once and its thermal part falls only as the square root of the current.
Xrep_in rep vdd rep_tail vss sky130_fd_pr__nfet_01v8_lvt w=200 l=0.3 nf=50 ad=29 as=30.16 pd=214.5 ps=223.08
* same finger and L as the ring's loads, so the replica tracks their resistance
Xrep_load rep vbp vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=0.15 nf=10 ad=5.8 as=6.96 pd=42.9 ps=51.48
* Five ring band tails. L stays at the ring's 2 um, because a longer tail tracked the ring's current so
* poorly over temperature that the ring's drift at the lock codes doubled at ss_hot.
Xrep_tail_band rep_tail vbb vss vss sky130_fd_pr__nfet_01v8 w=170 l=2 nf=20 ad=24.65 as=27.115 pd=190.4 ps=209.44
* Five ring fast tails' current at L = 1, on about half the gate area of one, so vbn keeps its pole
Xrep_tail_fast rep_tail vbn vss vss sky130_fd_pr__nfet_01v8 w=32.5 l=1 nf=4 ad=4.7125 as=7.0688 pd=33.66 ps=50.49

* SWING REFERENCE
* vdd - Vsw at one quarter of the supply, low resistance for its thermal noise
Xdiv1 vdd vref vss sky130_fd_pr__res_high_po_0p35 l=6
Xdiv2 vref div_a vss sky130_fd_pr__res_high_po_0p35 l=6
Xdiv3 div_a div_b vss sky130_fd_pr__res_high_po_0p35 l=6
Xdiv4 div_b vss vss sky130_fd_pr__res_high_po_0p35 l=6
Xvref_cap vref vdd sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* FIXED BIAS
* 20 uA from bias_gen whatever the band, so the OTA keeps its headroom at the top band.
Xbias_diode ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
* 80 uA each, for follower gm
Xsink_rep sh_rep ibias vss vss sky130_fd_pr__nfet_01v8 w=16 l=2 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16
Xsink_ref sh_ref ibias vss vss sky130_fd_pr__nfet_01v8 w=16 l=2 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16
Xpb_sink pbias ibias vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xpb_diode pbias pbias vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* LEVEL SHIFT
* Matched followers move both inputs down by about 0.85 V so that the pfet pair and its tail fit
* under 1.71 V at -40 C. Wide for gm and long for flicker, because their noise is the OTA's input noise.
Xshift_rep vdd rep sh_rep vss sky130_fd_pr__nfet_01v8 w=64 l=4 nf=8 ad=9.28 as=11.6 pd=66.32 ps=82.9
Xshift_ref vdd vref sh_ref vss sky130_fd_pr__nfet_01v8 w=64 l=4 nf=8 ad=9.28 as=11.6 pd=66.32 ps=82.9

* OTA
Xota_tail ota_tail pbias vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=1 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16
* wide for gm and area; L = 0.5 keeps Vsg low enough for the tail at -40 C
Xota_rep mirror sh_rep ota_tail ota_tail sky130_fd_pr__pfet_01v8 w=64 l=0.5 nf=8 ad=9.28 as=11.6 pd=66.32 ps=82.9
Xota_ref vbp sh_ref ota_tail ota_tail sky130_fd_pr__pfet_01v8 w=64 l=0.5 nf=8 ad=9.28 as=11.6 pd=66.32 ps=82.9
* Low-threshold mirror, so the pair's drains stay well below its tail at 125 C. Long L keeps its
* current noise small against the pair's gm.
Xmir_diode mirror mirror vss vss sky130_fd_pr__nfet_01v8_lvt w=12 l=4 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16
Xmir_out vbp mirror vss vss sky130_fd_pr__nfet_01v8_lvt w=12 l=4 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16

* COMPENSATION
* Across the replica load rather than from vbp to a rail. The load's gain from vbp to rep rises several
* times as the band current falls, and across it the loop crosses unity at the OTA's gm over this
* capacitor in every band, with the rep pole split away. 26 um leaves 54 deg at ss, -40 C and 1.89 V.
Xcomp vbp rep sky130_fd_pr__cap_mim_m3_1 w=26 l=26
.ends

.subckt delay_cell inp inn outp outn vbp vbn vdd vss

* INPUT PAIR
* twice minimum L for flicker, wide to steer 385 uA fully
Xin_p outn inp tail vss sky130_fd_pr__nfet_01v8_lvt w=40 l=0.3 nf=10 ad=5.8 as=6.96 pd=42.9 ps=51.48
Xin_n outp inn tail vss sky130_fd_pr__nfet_01v8_lvt w=40 l=0.3 nf=10 ad=5.8 as=6.96 pd=42.9 ps=51.48

* TRIODE LOADS
* Minimum L because the pfet_01v8 threshold is near 0.95 V at L = 0.3 um.
* W keeps the loads in triode at top current down to 1.71 V.
Xload_n outn vbp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74
Xload_p outp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74

* LOAD CAPACITORS
* puts band 16 near 600 MHz
Xcap_p outp vss sky130_fd_pr__cap_mim_m3_1 w=4.6 l=4.6
Xcap_n outn vss sky130_fd_pr__cap_mim_m3_1 w=4.6 l=4.6

* TAIL
* long L for flicker, 4x the vtoi diode
Xtail tail vbn vss vss sky130_fd_pr__nfet_01v8 w=12 l=1 nf=4 ad=1.74 as=2.61 pd=13.16 ps=19.74
* shunts tail noise near 2f
Xtail_cap tail vss sky130_fd_pr__cap_mim_m3_1 w=8 l=8

* WIRE ESTIMATES
Cw_outp outp vss 3f
Cw_outn outn vss 3f
Cw_tail tail vss 2f
.ends

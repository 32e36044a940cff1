.subckt delay_cell inp inn outp outn vbp vbb vbn vdd vss

* INPUT PAIR
* twice minimum L for flicker, wide to steer the top tail current fully
Xin_p outn inp tail vss sky130_fd_pr__nfet_01v8_lvt w=40 l=0.3 nf=10 ad=5.8 as=6.96 pd=42.9 ps=51.48
Xin_n outp inn tail vss sky130_fd_pr__nfet_01v8_lvt w=40 l=0.3 nf=10 ad=5.8 as=6.96 pd=42.9 ps=51.48

* TRIODE LOADS
* Minimum L because the pfet_01v8 threshold is near 0.95 V at L = 0.3 um.
* W leaves the overdrive above the swing at the top band and code at 1.71 V and -40 C, with vbp still
* above the floor of the replica OTA.
Xload_n outn vbp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
Xload_p outp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16

* LOAD CAPACITORS
* puts band 16 near 600 MHz
Xcap_p outp vss sky130_fd_pr__cap_mim_m3_1 w=4.6 l=4.6
Xcap_n outn vss sky130_fd_pr__cap_mim_m3_1 w=4.6 l=4.6

* TAILS
Xtail tail vbb vbn vss ring_tail
* shunts tail noise near 2f
Xtail_cap tail vss sky130_fd_pr__cap_mim_m3_1 w=8 l=8
.ends

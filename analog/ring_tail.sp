.subckt ring_tail tail vbb vbn vss

* BAND TAIL
* 3.12 Iband from the filtered gate vbb
Xtail_band tail vbb vss vss sky130_fd_pr__nfet_01v8 w=34 l=2 nf=4 ad=4.93 as=7.395 pd=35.16 ps=52.74

* FAST TAIL
* Integral and proportional currents from vbn 1:1. vbn stays near 0.85 V, under the threshold of
* int_dac's pfet switches, so the DAC cells keep their drain voltage whichever way they steer.
Xtail_fast tail vbn vss vss sky130_fd_pr__nfet_01v8 w=19.5 l=3 nf=2 ad=2.8275 as=5.655 pd=20.08 ps=40.16
.ends

.subckt vtoi iband icopy iint vprop vprop_ref vbn vdd vss

* BAND MIRROR
* unit pfet w=1 l=2, ratios by m
Xband_diode iband iband vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=2 m=50 ad=0.29 as=0.29 pd=2.58 ps=2.58
* 39 of 50 units, the proportional pair adds 0.11 Iband at balance
Xband_fixed vbn iband vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=2 m=39 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xband_copy icopy iband vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=2 m=50 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xband_prop prop_bias iband vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=2 m=10 ad=0.29 as=0.29 pd=2.58 ps=2.58

* INTEGRAL MIRROR
Xint_diode iint iint vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=2 m=12 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xint_out vbn iint vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=2 m=12 ad=0.29 as=0.29 pd=2.58 ps=2.58

* PROPORTIONAL PAIR
Xprop_bias_diode prop_bias prop_bias vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xprop_tail prop_tail prop_bias vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* long L, this pair sets the proportional gain
Xprop_in prop_out vprop prop_tail vss sky130_fd_pr__nfet_01v8_lvt w=2.6 l=1 ad=0.754 as=0.754 pd=5.78 ps=5.78
Xprop_ref vdd vprop_ref prop_tail vss sky130_fd_pr__nfet_01v8_lvt w=2.6 l=1 ad=0.754 as=0.754 pd=5.78 ps=5.78
Xprop_diode prop_out prop_out vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=2 m=10 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xprop_mirror vbn prop_out vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=2 m=10 ad=0.29 as=0.29 pd=2.58 ps=2.58

* TAIL REFERENCE
* the ring tails are 4 times this diode
Xref_diode vbn vbn vss vss sky130_fd_pr__nfet_01v8 w=3 l=1 ad=0.87 as=0.87 pd=6.58 ps=6.58

* WIRE ESTIMATES
Cw_iband iband vss 3f
Cw_icopy icopy vss 3f
Cw_iint iint vss 3f
Cw_prop_bias prop_bias vss 1f
Cw_prop_tail prop_tail vss 1f
Cw_prop_out prop_out vss 1f
Cw_vbn vbn vss 10f
.ends

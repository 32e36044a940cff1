.subckt vtoi iband icopy vprop vprop_ref hold vbb vbn vdd vss

* BAND MIRROR
* unit pfet w=1 l=2, ratios by m
Xband_diode iband iband vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=2 m=50 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xband_tail band_d iband vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=2 m=39 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 0.78 Iband
Xband_copy icopy iband vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=2 m=50 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ int_dac reference
Xband_prop prop_bias iband vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=2 m=40 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 0.8 Iband

* BAND TAIL REFERENCE
* A quarter of the ring's band tail, so the four band tails carry 3.12 Iband.
Xband_ref band_d band_d vss vss sky130_fd_pr__nfet_01v8 w=8.5 l=2 ad=2.465 as=2.465 pd=17.58 ps=17.58

* BAND GATE FILTER
* The band current is static once the search is done, so the band tails sit behind a pole near 4 kHz
* and only their own flicker reaches the ring. hold bypasses the resistor while the band moves.
Xinv_hold hold vss vss vdd vdd hold_b sky130_fd_sc_hd__inv_1
Xfilter_r band_d vbb vss sky130_fd_pr__res_xhigh_po w=0.35 l=700 $ 5.2 MOhm at tt
Xbypass_n band_d hold vbb vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xbypass_p band_d hold_b vbb vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xfilter_c vbb vss sky130_fd_pr__cap_mim_m3_1 w=40 l=40 $ 3.2 pF, with the tail gates about 6 pF

* PROPORTIONAL PAIR
* The pair steers 0.8 Iband straight onto vbn, which maps 1:1 onto each fast tail, so it spans
* +-10% of the tail current. Half its tail reaches vbn at balance, so the tail's gate is filtered like
* the band tails', or the flicker of bias_gen and band_dac would reach the ring through it.
Xprop_bias_diode prop_bias prop_bias vss vss sky130_fd_pr__nfet_01v8 w=46 l=4 nf=4 ad=6.67 as=10.005 pd=47.16 ps=70.74
Xprop_filter_r prop_bias prop_gate vss sky130_fd_pr__res_xhigh_po w=0.35 l=700
Xprop_bypass_n prop_bias hold prop_gate vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xprop_bypass_p prop_bias hold_b prop_gate vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xprop_filter_c prop_gate vss sky130_fd_pr__cap_mim_m3_1 w=40 l=40
* wide for headroom under the pair at 1.71 V
Xprop_tail prop_tail prop_gate vss vss sky130_fd_pr__nfet_01v8 w=46 l=4 nf=4 ad=6.67 as=10.005 pd=47.16 ps=70.74
* long L for flicker, W/L sets the proportional gain
Xprop_in prop_out vprop prop_tail vss sky130_fd_pr__nfet_01v8_lvt w=20 l=2 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
Xprop_ref vdd vprop_ref prop_tail vss sky130_fd_pr__nfet_01v8_lvt w=20 l=2 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
Xprop_diode prop_out prop_out vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=2 m=40 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xprop_mirror vbn prop_out vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=2 m=40 ad=0.29 as=0.29 pd=2.58 ps=2.58

* FAST TAIL REFERENCE
* Same device as each ring fast tail. It takes the integral DAC's output and the proportional current.
Xref_diode vbn vbn vss vss sky130_fd_pr__nfet_01v8 w=19.5 l=3 nf=2 ad=2.8275 as=5.655 pd=20.08 ps=40.16

* WIRE ESTIMATES
Cw_iband iband vss 3f
Cw_icopy icopy vss 3f
Cw_band_d band_d vss 3f
Cw_vbb vbb vss 20f
Cw_hold_b hold_b vss 2f
Cw_prop_bias prop_bias vss 2f
Cw_prop_gate prop_gate vss 10f
Cw_prop_tail prop_tail vss 2f
Cw_prop_out prop_out vss 2f
Cw_vbn vbn vss 10f
.ends

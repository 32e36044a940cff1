.subckt vtoi iband icopy icp vprop vprop_ref hold vbb vbn vdd vss

* BAND MIRROR
* unit pfet w=1 l=2, ratios by m
Xband_diode iband iband vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=2 m=50 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xband_tail band_d iband vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=2 m=39 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 0.78 Iband
Xband_copy icopy iband vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=2 m=50 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ int_dac reference
Xband_prop prop_bias iband vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=2 m=26 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 0.52 Iband
* The pump reference is a copy of the band current, so Icp over the tail current is a fixed ratio.
Xband_pump icp iband vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=2 m=11 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 0.22 Iband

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

* PROPORTIONAL BIAS
* The followers put 0.4 Iband into vbn at balance, so their sinks and sources sit behind a filtered
* gate like the band tails', or the flicker of bias_gen and band_dac would reach the ring through them.
Xprop_bias_diode prop_bias prop_bias vss vss sky130_fd_pr__nfet_01v8 w=26 l=4 nf=2 ad=3.77 as=7.54 pd=28.58 ps=57.16
Xprop_filter_r prop_bias prop_gate vss sky130_fd_pr__res_xhigh_po w=0.35 l=700
Xprop_bypass_n prop_bias hold prop_gate vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xprop_bypass_p prop_bias hold_b prop_gate vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xprop_filter_c prop_gate vss sky130_fd_pr__cap_mim_m3_1 w=40 l=40
Xfollow_sink follow_bias prop_gate vss vss sky130_fd_pr__nfet_01v8 w=6 l=4 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ 0.12 Iband
Xfollow_diode follow_bias follow_bias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 m=6 ad=0.58 as=0.58 pd=4.58 ps=4.58

* PROPORTIONAL FOLLOWERS
* Each super source follower holds its source one fixed Vgs below its input, and its feedback pfet
* supplies whatever the degeneration resistor draws. The vprop side's feedback current, copied onto
* vbn, is then 0.4 Iband plus (vprop - vprop_ref) / R_degen, and the followers' gm drops out.
* It clips at 0 and about 0.9 Iband, so the proportional path spans about +-10% of the tail current.
Xfollow_src_p drive_p follow_bias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 m=6 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 0.12 Iband
Xfollow_src_n drive_n follow_bias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 m=6 ad=0.58 as=0.58 pd=4.58 ps=4.58
* lvt and wide for source headroom at ss, -40 C and 1.71 V
Xfollow_p drive_p vprop source_p vss sky130_fd_pr__nfet_01v8_lvt w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
Xfollow_n drive_n vprop_ref source_n vss sky130_fd_pr__nfet_01v8_lvt w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
* Short and lvt so the loop at drive_p closes near 35 MHz. Past the clip source_p still rises with
* vprop, and l=1.5 keeps the copy's rise from channel-length modulation under 2% of full scale.
Xfeed_p source_p drive_p vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1.5 m=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xfeed_n source_n drive_n vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1.5 m=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
* long L so the sinks' output conductance adds little to the resistor's
Xsink_p source_p prop_gate vss vss sky130_fd_pr__nfet_01v8 w=26 l=4 nf=2 ad=3.77 as=7.54 pd=28.58 ps=57.16 $ 0.52 Iband
Xsink_n source_n prop_gate vss vss sky130_fd_pr__nfet_01v8 w=26 l=4 nf=2 ad=3.77 as=7.54 pd=28.58 ps=57.16
* same type and width as the loop filter resistor, so the gain is their ratio
Xdegen source_p source_n vss sky130_fd_pr__res_high_po w=1 l=9.8 $ 4.3 kOhm at tt
Xprop_out vbn drive_p vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1.5 m=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ same as feed pfet

* FAST TAIL REFERENCE
* Same device as each ring fast tail. It takes the integral DAC's output and the proportional current.
Xref_diode vbn vbn vss vss sky130_fd_pr__nfet_01v8 w=19.5 l=3 nf=2 ad=2.8275 as=5.655 pd=20.08 ps=40.16

* WIRE ESTIMATES
Cw_iband iband vss 3f
Cw_icopy icopy vss 3f
Cw_icp icp vss 3f
Cw_band_d band_d vss 3f
Cw_vbb vbb vss 20f
Cw_hold_b hold_b vss 2f
Cw_prop_bias prop_bias vss 2f
Cw_prop_gate prop_gate vss 10f
Cw_follow_bias follow_bias vss 2f
Cw_drive_p drive_p vss 3f
Cw_drive_n drive_n vss 3f
Cw_source_p source_p vss 3f
Cw_source_n source_n vss 3f
Cw_vbn vbn vss 10f
.ends

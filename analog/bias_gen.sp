.subckt bias_gen en iband_ref iprop_ref idbl0 idbl1 itap0 itap1 itap2 itap3 ibuf irep vdd vss

* ENABLE
Xinv_en en vss vss vdd vdd enb sky130_fd_sc_hd__inv_1
Xoff_vp vp en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xoff_vn vn enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xoff_cb cb enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xoff_vc vc en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xoff_ns ns enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xoff_vg vg en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* START-UP
* Two L = 10 devices in series: a single L = 20 device has no valid model at ss and -40 C.
Xsu_pull_a su enb su_mid vdd sky130_fd_pr__pfet_01v8 w=0.42 l=10 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak pull-up, under 1 uA
Xsu_pull_b su_mid enb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=10 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xsu_sense su vn vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xsu_kick vp su vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xsu_off su enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* CONSTANT-GM CORE
Xcore_p1 vn vp vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ long L for flicker
Xcore_p2 vp vp vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ long L for flicker
Xcore_n1 vn vn vss vss sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
Xcore_n2 vp vn vs vss sky130_fd_pr__nfet_01v8 w=8 l=4 m=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ K = 4
Xcore_rs vs vss vss sky130_fd_pr__res_high_po w=1 l=36 $ sets gm of core_n1

* VGS OVER R
Xvr_feed cb vp vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58
Xvr_sense cb ca vss vss sky130_fd_pr__nfet_01v8_lvt w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ low Vt, weak inversion
Xvr_follow vc cb ca vss sky130_fd_pr__nfet_01v8_lvt w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
Xvr_r ca vss vss sky130_fd_pr__res_high_po w=0.35 l=92 $ sets the CTAT current
Xvr_comp cb vss sky130_fd_pr__cap_mim_m3_1 w=20 l=25 $ loop compensation, 1 pF

* The follower drain must stay above ca, so this diode is wide to sit close to one threshold below vdd.
Xvr_diode vc vc vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=1 m=8 ad=2.9 as=2.9 pd=20.58 ps=20.58

* CURRENT MIX
Xmix_ctat ns vc vdd vdd sky130_fd_pr__pfet_01v8 w=8.2 l=1 m=8 ad=2.378 as=2.378 pd=16.98 ps=16.98 $ CTAT share
Xmix_core ns vp vdd vdd sky130_fd_pr__pfet_01v8 w=14.5 l=4 ad=4.205 as=4.205 pd=29.58 ps=29.58 $ PTAT share
Xmix_diode ns ns vss vss sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
Xmix_sink vg ns vss vss sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
Xmix_out vg vg vdd vdd sky130_fd_pr__pfet_01v8 w=15 l=4 ad=4.35 as=4.35 pd=30.58 ps=30.58 $ trims the outputs to 20 uA
Xdecap_vg vg vdd sky130_fd_pr__cap_mim_m3_1 w=20 l=25 $ mirror gate decoupling, 1 pF

* OUTPUT SOURCES
* iband_ref adds a share of the core current to its copy of the mix, because at a fixed band current the
* ring runs 11 to 13% slower at 125 C than at -40 C, more than the mix's own rise makes up.
Xout_iband_ref iband_ref vg vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=4 m=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
Xout_iband_core iband_ref vp vdd vdd sky130_fd_pr__pfet_01v8 w=6.8 l=4 ad=1.972 as=1.972 pd=14.18 ps=14.18 $ sized for the flattest ring at ss_hot and ff_cold
Xout_iprop_ref iprop_ref vg vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=4 m=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
Xout_idbl0 idbl0 vg vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=4 m=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
Xout_idbl1 idbl1 vg vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=4 m=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
Xout_itap0 itap0 vg vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=4 m=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
Xout_itap1 itap1 vg vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=4 m=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
Xout_itap2 itap2 vg vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=4 m=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
Xout_itap3 itap3 vg vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=4 m=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
Xout_ibuf ibuf vg vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=4 m=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
Xout_irep irep vg vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=4 m=2 ad=4.64 as=4.64 pd=32.58 ps=32.58

* WIRE ESTIMATES
Cw_enb enb vss 1f
Cw_su su vss 1f
Cw_su_mid su_mid vss 0.5f
Cw_vp vp vss 10f
Cw_vn vn vss 3f
Cw_vs vs vss 1f
Cw_cb cb vss 2f
Cw_ca ca vss 2f
Cw_vc vc vss 3f
Cw_ns ns vss 3f
Cw_vg vg vss 10f
Cw_iband_ref iband_ref vss 20f
Cw_iprop_ref iprop_ref vss 20f
Cw_idbl0 idbl0 vss 20f
Cw_idbl1 idbl1 vss 20f
Cw_itap0 itap0 vss 20f
Cw_itap1 itap1 vss 20f
Cw_itap2 itap2 vss 20f
Cw_itap3 itap3 vss 20f
Cw_ibuf ibuf vss 20f
Cw_irep irep vss 20f
.ends

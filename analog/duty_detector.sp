.subckt duty_detector clk_out clk chop high vdd vss

* CLK_OUT AVERAGE
Xr_avg_1 clk_out avg_1 vss sky130_fd_pr__res_high_po_0p35 l=100 $ 100 kOhm, about 2 fF on clk_out
Xc_avg_1 avg_1 vss sky130_fd_pr__cap_mim_m3_1 w=14 l=14 $ 0.4 pF, 40 ns
Xr_avg_2 avg_1 avg vss sky130_fd_pr__res_high_po_0p35 l=100
Xc_avg_2 avg vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ 0.2 pF, 20 ns

* MID-RAIL REFERENCE
* Each divider arm is two filter units, so the reference sees the same
* 100 kOhm source as the clk_out path and both filters settle alike.
* The bottom units are 1.62 um shorter than the top ones, which puts the reference at 49.60% of vdd
* and leaves the divider's total and source resistance as they were. The loop trims the clk_out mean
* to the reference, and the duty at vdd/2 of the loaded clk_out sits up to about 0.5% above its mean.
Xr_top_1 vdd top_mid vss sky130_fd_pr__res_high_po_0p35 l=100.81
Xr_top_2 top_mid mid vss sky130_fd_pr__res_high_po_0p35 l=100.81
Xr_bottom_1 mid bottom_mid vss sky130_fd_pr__res_high_po_0p35 l=99.19
Xr_bottom_2 bottom_mid vss vss sky130_fd_pr__res_high_po_0p35 l=99.19
Xc_mid mid vss sky130_fd_pr__cap_mim_m3_1 w=14 l=14 $ as Xc_avg_1
Xr_ref mid ref vss sky130_fd_pr__res_high_po_0p35 l=100
Xc_ref ref vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ as Xc_avg_2

* INPUT CHOPPER
* Wide gates, because each decision's kickback pulls the comparator inputs about 100 mV down through
* them, and with 1 um gates their mismatch left up to 3% of duty uncancelled by the chop. The
* switches are lvt, because at ss, -40 C and 1.71 V regular ones barely conduct at mid-rail, and the
* large input pair's gates then kept the last decision's kickback into the next.
Xchop_inv chop vss vss vdd vdd chop_b sky130_fd_sc_hd__inv_1
Xpass_avg_n avg chop_b cmp_p vss sky130_fd_pr__nfet_01v8_lvt W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xpass_avg_p avg chop cmp_p vdd sky130_fd_pr__pfet_01v8_lvt W=4 L=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xpass_ref_n ref chop_b cmp_n vss sky130_fd_pr__nfet_01v8_lvt W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xpass_ref_p ref chop cmp_n vdd sky130_fd_pr__pfet_01v8_lvt W=4 L=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xswap_avg_n avg chop cmp_n vss sky130_fd_pr__nfet_01v8_lvt W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xswap_avg_p avg chop_b cmp_n vdd sky130_fd_pr__pfet_01v8_lvt W=4 L=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xswap_ref_n ref chop cmp_p vss sky130_fd_pr__nfet_01v8_lvt W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xswap_ref_p ref chop_b cmp_p vdd sky130_fd_pr__pfet_01v8_lvt W=4 L=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58

* CLOCK BUFFER
Xclk_in clk vss vss vdd vdd clk_b sky130_fd_sc_hd__inv_1
Xclk_out clk_b vss vss vdd vdd clk_buf sky130_fd_sc_hd__inv_2

* STRONGARM COMPARATOR
Xtail tail clk_buf vss vss sky130_fd_pr__nfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xin_p xp cmp_p tail vss sky130_fd_pr__nfet_01v8_lvt W=32 L=1 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ 32 um2, the pair sets the offset
Xin_n xn cmp_n tail vss sky130_fd_pr__nfet_01v8_lvt W=32 L=1 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ 32 um2, the pair sets the offset
Xcross_np out_m out_p xp vss sky130_fd_pr__nfet_01v8 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 1 um2 for latch matching
Xcross_nn out_p out_m xn vss sky130_fd_pr__nfet_01v8 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 1 um2 for latch matching
Xcross_pp out_m out_p vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 1 um2 for latch matching
Xcross_pn out_p out_m vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 1 um2 for latch matching
Xpre_om out_m clk_buf vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xpre_op out_p clk_buf vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xpre_xp xp clk_buf vdd vdd sky130_fd_pr__pfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xpre_xn xn clk_buf vdd vdd sky130_fd_pr__pfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* SR LATCH
* Buffers isolate the comparator outputs from the NAND inputs. Driven directly, the NAND whose other
* input is high loaded its side more, and decisions started from a set latch state favoured that
* state by about 8 mV.
Xbuf_m out_m vss vss vdd vdd set_n sky130_fd_sc_hd__buf_1
Xbuf_p out_p vss vss vdd vdd reset_n sky130_fd_sc_hd__buf_1
Xset set_n q_n vss vss vdd vdd q sky130_fd_sc_hd__nand2_1
Xreset reset_n q vss vss vdd vdd q_n sky130_fd_sc_hd__nand2_1

* CHOP DECODE AND RETIMING
Xunchop q chop vss vss vdd vdd decision sky130_fd_sc_hd__xor2_1
Xretime clk_b decision vss vss vdd vdd high sky130_fd_sc_hd__dfxtp_1

* WIRE ESTIMATES
Cw_avg_1 avg_1 vss 2f $ wire estimate
Cw_avg avg vss 2f $ wire estimate
Cw_top_mid top_mid vss 1f $ wire estimate
Cw_mid mid vss 2f $ wire estimate
Cw_bottom_mid bottom_mid vss 1f $ wire estimate
Cw_ref ref vss 2f $ wire estimate
Cw_chop_b chop_b vss 1f $ wire estimate
Cw_cmp_p cmp_p vss 1f $ wire estimate
Cw_cmp_n cmp_n vss 1f $ wire estimate
Cw_clk_b clk_b vss 1f $ wire estimate
Cw_clk_buf clk_buf vss 2f $ wire estimate
Cw_tail tail vss 1f $ wire estimate
Cw_xp xp vss 0.5f $ wire estimate
Cw_xn xn vss 0.5f $ wire estimate
Cw_out_m out_m vss 1f $ wire estimate
Cw_out_p out_p vss 1f $ wire estimate
Cw_set_n set_n vss 1f $ wire estimate
Cw_reset_n reset_n vss 1f $ wire estimate
Cw_q q vss 1f $ wire estimate
Cw_q_n q_n vss 1f $ wire estimate
Cw_decision decision vss 1f $ wire estimate
Cw_high high vss 2f $ wire estimate

.ends duty_detector

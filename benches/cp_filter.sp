Proportional path (pfd and cp_filter) phase gain and hold; the pump currents are in the cp_pump deck
.include ../analog/pfd.sp
.include ../analog/cp_filter.sp

.option method=trap

* SUPPLY
Vdd vdd 0 {vdd}

* REFERENCE CURRENTS
XMp_ref_diode nref nref vdd vdd sky130_fd_pr__pfet_01v8 w=32 l=1 ad=9.28 as=9.28 pd=64.58 ps=64.58
Xr_ref nref 0 0 sky130_fd_pr__res_high_po w=1 l=100
XMp_icp_lead icp_lead nref vdd vdd sky130_fd_pr__pfet_01v8 w=32 l=1 ad=9.28 as=9.28 pd=64.58 ps=64.58
XMp_iprop_lead iprop_lead nref vdd vdd sky130_fd_pr__pfet_01v8 w=32 l=1 ad=9.28 as=9.28 pd=64.58 ps=64.58
XMp_icp_lag icp_lag nref vdd vdd sky130_fd_pr__pfet_01v8 w=32 l=1 ad=9.28 as=9.28 pd=64.58 ps=64.58
XMp_iprop_lag iprop_lag nref vdd vdd sky130_fd_pr__pfet_01v8 w=32 l=1 ad=9.28 as=9.28 pd=64.58 ps=64.58
XMp_icp_lock icp_lock nref vdd vdd sky130_fd_pr__pfet_01v8 w=32 l=1 ad=9.28 as=9.28 pd=64.58 ps=64.58
XMp_iprop_lock iprop_lock nref vdd vdd sky130_fd_pr__pfet_01v8 w=32 l=1 ad=9.28 as=9.28 pd=64.58 ps=64.58
XMp_icp_hold icp_hold nref vdd vdd sky130_fd_pr__pfet_01v8 w=32 l=1 ad=9.28 as=9.28 pd=64.58 ps=64.58
XMp_iprop_hold iprop_hold nref vdd vdd sky130_fd_pr__pfet_01v8 w=32 l=1 ad=9.28 as=9.28 pd=64.58 ps=64.58
XMp_icp_release icp_release nref vdd vdd sky130_fd_pr__pfet_01v8 w=32 l=1 ad=9.28 as=9.28 pd=64.58 ps=64.58
XMp_iprop_release iprop_release nref vdd vdd sky130_fd_pr__pfet_01v8 w=32 l=1 ad=9.28 as=9.28 pd=64.58 ps=64.58

* CLOCK SOURCES
* The drivers invert, so each rising clock edge comes from a falling source edge at 10 ns plus the offset
.param period=20n
Vref_src ref_src 0 PULSE({vdd} 0 10n 100p 100p {period/2-100p} {period})
Vfb_lag_src fb_lag_src 0 PULSE({vdd} 0 10.2n 100p 100p {period/2-100p} {period})
Vfb_lead_src fb_lead_src 0 PULSE({vdd} 0 9.8n 100p 100p {period/2-100p} {period})
Vfb_slow_src fb_slow_src 0 PULSE({vdd} 0 10n 100p 100p {1.1*period/2-100p} {1.1*period})
Vlow_src low_src 0 {vdd}
Vhigh_src high_src 0 0
* hold falls at 500.5 ns, between two aligned clock edges
Vrelease_src release_src 0 PWL(0 0 500.5n 0 500.6n {vdd})

* DRIVERS
Xdrv_ref_lead ref_src 0 0 vdd vdd ref_lead sky130_fd_sc_hd__inv_2
Xdrv_ref_lag ref_src 0 0 vdd vdd ref_lag sky130_fd_sc_hd__inv_2
Xdrv_ref_lock ref_src 0 0 vdd vdd ref_lock sky130_fd_sc_hd__inv_2
Xdrv_ref_hold ref_src 0 0 vdd vdd ref_hold sky130_fd_sc_hd__inv_2
Xdrv_fb_lead fb_lag_src 0 0 vdd vdd fb_lead sky130_fd_sc_hd__inv_2
Xdrv_fb_lag fb_lead_src 0 0 vdd vdd fb_lag sky130_fd_sc_hd__inv_2
Xdrv_fb_lock ref_src 0 0 vdd vdd fb_lock sky130_fd_sc_hd__inv_2
Xdrv_fb_hold fb_slow_src 0 0 vdd vdd fb_hold sky130_fd_sc_hd__inv_2
Xdrv_hold_low low_src 0 0 vdd vdd hold_low sky130_fd_sc_hd__inv_2
Xdrv_hold_high high_src 0 0 vdd vdd hold_high sky130_fd_sc_hd__inv_2
Xdrv_ref_release ref_src 0 0 vdd vdd ref_release sky130_fd_sc_hd__inv_2
Xdrv_fb_release ref_src 0 0 vdd vdd fb_release sky130_fd_sc_hd__inv_2
Xdrv_hold_release release_src 0 0 vdd vdd hold_release sky130_fd_sc_hd__inv_2

* PHASE PATHS
* ref leads fb by 200 ps (lead), fb leads ref by 200 ps (lag), aligned (lock), fb 10% slow with hold set,
* and aligned with hold released half way through the run
Xpfd_lead ref_lead fb_lead hold_low up_lead dn_lead vdd 0 pfd
Xcp_lead up_lead dn_lead hold_low icp_lead iprop_lead vprop_lead vref_lead vdd 0 cp_filter
Xpfd_lag ref_lag fb_lag hold_low up_lag dn_lag vdd 0 pfd
Xcp_lag up_lag dn_lag hold_low icp_lag iprop_lag vprop_lag vref_lag vdd 0 cp_filter
Xpfd_lock ref_lock fb_lock hold_low up_lock dn_lock vdd 0 pfd
Xcp_lock up_lock dn_lock hold_low icp_lock iprop_lock vprop_lock vref_lock vdd 0 cp_filter
Xpfd_hold ref_hold fb_hold hold_high up_hold dn_hold vdd 0 pfd
Xcp_hold up_hold dn_hold hold_high icp_hold iprop_hold vprop_hold vref_hold vdd 0 cp_filter
Xpfd_release ref_release fb_release hold_release up_release dn_release vdd 0 pfd
Xcp_release up_release dn_release hold_release icp_release iprop_release vprop_release vref_release vdd 0 cp_filter

* VTOI INPUT PAIR LOADS
XMn_load_vprop_lead 0 vprop_lead 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMn_load_vref_lead 0 vref_lead 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMn_load_vprop_lag 0 vprop_lag 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMn_load_vref_lag 0 vref_lag 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMn_load_vprop_lock 0 vprop_lock 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMn_load_vref_lock 0 vref_lock 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMn_load_vprop_hold 0 vprop_hold 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMn_load_vref_hold 0 vref_hold 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMn_load_vprop_release 0 vprop_release 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMn_load_vref_release 0 vref_release 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

.control
set num_threads=1

* PHASE GAIN AND HOLD
tran 100p 1u
let d_lead = v(vprop_lead) - v(vref_lead)
let d_lag = v(vprop_lag) - v(vref_lag)
let d_lock = v(vprop_lock) - v(vref_lock)
let d_hold = v(vprop_hold) - v(vref_hold)
let d_release = v(vprop_release) - v(vref_release)
let vprop_ref_v = -1
let dev_lead = -1
let dev_lag = -1
let dev_lock = -1
let hold_max = -1
let hold_min = -1
let release_max = -1
let release_min = -1
meas tran vprop_ref_v avg v(vref_lock) from=500n to=1u
meas tran dev_lead avg d_lead from=500n to=1u
meas tran dev_lag avg d_lag from=500n to=1u
meas tran dev_lock avg d_lock from=500n to=1u
meas tran hold_max max d_hold from=0 to=1u
meas tran hold_min min d_hold from=0 to=1u
* The switch's channel charge lands on vprop as hold falls
meas tran release_max max d_release from=500n to=1u
meas tran release_min min d_release from=500n to=1u

let vprop_dev_lead_mv = dev_lead*1e3
let vprop_dev_lag_mv = dev_lag*1e3
let vprop_dev_lock_mv = dev_lock*1e3
let hold_offset_mv = abs(hold_max)*1e3
if abs(hold_min) gt abs(hold_max)
  let hold_offset_mv = abs(hold_min)*1e3
end
let hold_release_mv = max(abs(release_max), abs(release_min))*1e3

echo "vprop_ref_v = $&vprop_ref_v"
echo "vprop_dev_lead_mv = $&vprop_dev_lead_mv"
echo "vprop_dev_lag_mv = $&vprop_dev_lag_mv"
echo "vprop_dev_lock_mv = $&vprop_dev_lock_mv"
echo "hold_offset_mv = $&hold_offset_mv"
echo "hold_release_mv = $&hold_release_mv"
.endc
.end

PFD pulse widths with fb late, early and aligned, and hold
.include ../analog/pfd.sp

.option method=trap

* SUPPLY
Vdd vdd 0 {vdd}

* CLOCK SOURCES
* The drivers invert, so each rising clock edge comes from a falling source edge at 10 ns plus the offset
.param period=20n
Vref_src ref_src 0 PULSE({vdd} 0 10n 100p 100p {period/2-100p} {period})
Vfb_late_src fb_late_src 0 PULSE({vdd} 0 10.5n 100p 100p {period/2-100p} {period})
Vfb_early_src fb_early_src 0 PULSE({vdd} 0 9.5n 100p 100p {period/2-100p} {period})
Vhold_low_src hold_low_src 0 {vdd}
Vhold_high_src hold_high_src 0 0
* The reference stops low after its falling edge at 40 ns, so the fb edge at 50 ns sets dn, and hold rises at 60 ns
Vref_stop_src ref_stop_src 0 PWL(0 {vdd} 10n {vdd} 10.1n 0 20n 0 20.1n {vdd} 30n {vdd} 30.1n 0 40n 0 40.1n {vdd})
Vhold_rise_src hold_rise_src 0 PWL(0 {vdd} 60n {vdd} 60.1n 0)

* DRIVERS
Xdrv_ref_late ref_src 0 0 vdd vdd ref_late sky130_fd_sc_hd__inv_2
Xdrv_ref_early ref_src 0 0 vdd vdd ref_early sky130_fd_sc_hd__inv_2
Xdrv_ref_lock ref_src 0 0 vdd vdd ref_lock sky130_fd_sc_hd__inv_2
Xdrv_ref_hold ref_src 0 0 vdd vdd ref_hold sky130_fd_sc_hd__inv_2
Xdrv_fb_late fb_late_src 0 0 vdd vdd fb_late sky130_fd_sc_hd__inv_2
Xdrv_fb_early fb_early_src 0 0 vdd vdd fb_early sky130_fd_sc_hd__inv_2
Xdrv_fb_lock ref_src 0 0 vdd vdd fb_lock sky130_fd_sc_hd__inv_2
Xdrv_fb_hold fb_late_src 0 0 vdd vdd fb_hold sky130_fd_sc_hd__inv_2
Xdrv_hold_low hold_low_src 0 0 vdd vdd hold_low sky130_fd_sc_hd__inv_2
Xdrv_hold_high hold_high_src 0 0 vdd vdd hold_high sky130_fd_sc_hd__inv_2
Xdrv_ref_stop ref_stop_src 0 0 vdd vdd ref_stop sky130_fd_sc_hd__inv_2
Xdrv_fb_stop ref_src 0 0 vdd vdd fb_stop sky130_fd_sc_hd__inv_2
Xdrv_hold_rise hold_rise_src 0 0 vdd vdd hold_rise sky130_fd_sc_hd__inv_2

* DEVICES UNDER TEST
Xpfd_late ref_late fb_late hold_low up_late dn_late vdd 0 pfd
Xpfd_early ref_early fb_early hold_low up_early dn_early vdd 0 pfd
Xpfd_lock ref_lock fb_lock hold_low up_lock dn_lock vdd 0 pfd
Xpfd_hold ref_hold fb_hold hold_high up_hold dn_hold vdd 0 pfd
Xpfd_stop ref_stop fb_stop hold_rise up_stop dn_stop vdd 0 pfd

* PUMP INPUT LOADS
Xload_up_late up_late 0 0 vdd vdd load1 sky130_fd_sc_hd__inv_1
Xload_dn_late dn_late 0 0 vdd vdd load2 sky130_fd_sc_hd__inv_1
Xload_up_early up_early 0 0 vdd vdd load3 sky130_fd_sc_hd__inv_1
Xload_dn_early dn_early 0 0 vdd vdd load4 sky130_fd_sc_hd__inv_1
Xload_up_lock up_lock 0 0 vdd vdd load5 sky130_fd_sc_hd__inv_1
Xload_dn_lock dn_lock 0 0 vdd vdd load6 sky130_fd_sc_hd__inv_1
Xload_up_hold up_hold 0 0 vdd vdd load7 sky130_fd_sc_hd__inv_1
Xload_dn_hold dn_hold 0 0 vdd vdd load8 sky130_fd_sc_hd__inv_1
Xload_up_stop up_stop 0 0 vdd vdd load9 sky130_fd_sc_hd__inv_1
Xload_dn_stop dn_stop 0 0 vdd vdd load10 sky130_fd_sc_hd__inv_1

.control
set num_threads=1
tran 10p 72n

* Widths are taken on the third ref cycle, after the flip-flops leave their power-up state
let vsup = v(vdd)[0]
let half = vsup/2
let t_up_late = -1
let t_dn_late = -1
let t_up_early = -1
let t_dn_early = -1
let t_up_lock = -1
let t_dn_lock = -1
meas tran t_up_late trig v(up_late) val=$&half rise=3 targ v(up_late) val=$&half fall=3
meas tran t_dn_late trig v(dn_late) val=$&half rise=3 targ v(dn_late) val=$&half fall=3
meas tran t_up_early trig v(up_early) val=$&half rise=3 targ v(up_early) val=$&half fall=3
meas tran t_dn_early trig v(dn_early) val=$&half rise=3 targ v(dn_early) val=$&half fall=3
meas tran t_up_lock trig v(up_lock) val=$&half rise=3 targ v(up_lock) val=$&half fall=3
meas tran t_dn_lock trig v(dn_lock) val=$&half rise=3 targ v(dn_lock) val=$&half fall=3

* Hold runs from time zero, so both outputs must stay low for the whole run
let up_hold_max = -1
let dn_hold_max = -1
meas tran up_hold_max max v(up_hold) from=1n to=72n
meas tran dn_hold_max max v(dn_hold) from=1n to=72n

* hold must clear a dn left set by the stopped reference, with no reference edge, within 1 ns
let dn_stop_set = -1
let up_stop_max = -1
let dn_stop_max = -1
meas tran dn_stop_set min v(dn_stop) from=51n to=60n
meas tran up_stop_max max v(up_stop) from=61n to=72n
meas tran dn_stop_max max v(dn_stop) from=61n to=72n

let up_width_late_ps = t_up_late*1e12
let dn_width_late_ps = t_dn_late*1e12
let up_width_early_ps = t_up_early*1e12
let dn_width_early_ps = t_dn_early*1e12
let up_width_lock_ps = t_up_lock*1e12
let dn_width_lock_ps = t_dn_lock*1e12
let reset_width_ps = (t_up_lock+t_dn_lock)/2*1e12
let up_hold_max_mv = up_hold_max*1e3
let dn_hold_max_mv = dn_hold_max*1e3
let hold_ok = (up_hold_max lt 0.1*vsup) and (dn_hold_max lt 0.1*vsup)
echo "up_width_late_ps = $&up_width_late_ps"
echo "dn_width_late_ps = $&dn_width_late_ps"
echo "up_width_early_ps = $&up_width_early_ps"
echo "dn_width_early_ps = $&dn_width_early_ps"
echo "up_width_lock_ps = $&up_width_lock_ps"
echo "dn_width_lock_ps = $&dn_width_lock_ps"
echo "reset_width_ps = $&reset_width_ps"
echo "up_hold_max_mv = $&up_hold_max_mv"
echo "dn_hold_max_mv = $&dn_hold_max_mv"
echo "hold_ok = $&hold_ok"
let stop_hold_max_mv = max(up_stop_max, dn_stop_max)*1e3
let hold_from_set_ok = (dn_stop_set gt 0.9*vsup) and (up_stop_max lt 0.1*vsup) and (dn_stop_max lt 0.1*vsup)
echo "stop_hold_max_mv = $&stop_hold_max_mv"
echo "hold_from_set_ok = $&hold_from_set_ok"
.endc
.end

out_buffer duty trim, edges and supply current at 1.2 GHz
.include ../analog/out_buffer.sp

.param code=15
.param period=833.333p
.option method=trap

* SUPPLY AND BIAS
Vsup vdd 0 {vdd}
Iref vdd ibias 20u

* DOUBLER-LIKE INPUTS
Vsrc_p src_p 0 PULSE({vdd-0.4} {vdd} 100p 50p 50p {period/2-50p} {period})
Vsrc_n src_n 0 PULSE({vdd} {vdd-0.4} 100p 50p 50p {period/2-50p} {period})
* The 1.9 um long res_high_po is 1 kOhm
XRsrc_p src_p pin_p 0 sky130_fd_pr__res_high_po w=1 l=1.9
XRsrc_n src_n pin_n 0 sky130_fd_pr__res_high_po w=1 l=1.9
Vsense_p pin_p inp 0
Vsense_n pin_n inn 0

* TRIM CODE
Vt0 t0 0 {(code > 0) ? vdd : 0}
Vt1 t1 0 {(code > 1) ? vdd : 0}
Vt2 t2 0 {(code > 2) ? vdd : 0}
Vt3 t3 0 {(code > 3) ? vdd : 0}
Vt4 t4 0 {(code > 4) ? vdd : 0}
Vt5 t5 0 {(code > 5) ? vdd : 0}
Vt6 t6 0 {(code > 6) ? vdd : 0}
Vt7 t7 0 {(code > 7) ? vdd : 0}
Vt8 t8 0 {(code > 8) ? vdd : 0}
Vt9 t9 0 {(code > 9) ? vdd : 0}
Vt10 t10 0 {(code > 10) ? vdd : 0}
Vt11 t11 0 {(code > 11) ? vdd : 0}
Vt12 t12 0 {(code > 12) ? vdd : 0}
Vt13 t13 0 {(code > 13) ? vdd : 0}
Vt14 t14 0 {(code > 14) ? vdd : 0}
Vt15 t15 0 {(code > 15) ? vdd : 0}
Vt16 t16 0 {(code > 16) ? vdd : 0}
Vt17 t17 0 {(code > 17) ? vdd : 0}
Vt18 t18 0 {(code > 18) ? vdd : 0}
Vt19 t19 0 {(code > 19) ? vdd : 0}
Vt20 t20 0 {(code > 20) ? vdd : 0}
Vt21 t21 0 {(code > 21) ? vdd : 0}
Vt22 t22 0 {(code > 22) ? vdd : 0}
Vt23 t23 0 {(code > 23) ? vdd : 0}
Vt24 t24 0 {(code > 24) ? vdd : 0}
Vt25 t25 0 {(code > 25) ? vdd : 0}
Vt26 t26 0 {(code > 26) ? vdd : 0}
Vt27 t27 0 {(code > 27) ? vdd : 0}
Vt28 t28 0 {(code > 28) ? vdd : 0}
Vt29 t29 0 {(code > 29) ? vdd : 0}
Vt30 t30 0 {(code > 30) ? vdd : 0}

* BUFFER AND SPINE
Xbuffer inp inn t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 ibias clk_out vdd 0 out_buffer
* The MIM model adds 0.15 um to each side at 2 fF/um2, so 9.85 um square gives 200 fF
XCspine clk_out 0 sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85

.control
set num_threads=1
let codes = vector(4)
let codes[1] = 31
let codes[2] = 16
let codes[3] = 15
let duties = vector(4)
let valid = 1
let index = 0
while index < 4
  let value = codes[index]
  alterparam code = $&value
  reset
  * The coupling caps start from the operating point, which is not the running one, so the measures
  * wait 10 ns, 12 cycles, for the inputs' DC level to settle. A 5 ps step moves the duty by under
  * 0.01% against 1 ps, at a quarter of the CPU time.
  tran 5p 14n
  let vhalf = v(vdd)[0]/2
  let vlow = v(vdd)[0]*0.1
  let vhigh = v(vdd)[0]*0.9

  * DUTY
  let t_rise = -1
  let t_fall = -1
  let t_next = -1
  meas tran t_rise when v(clk_out)=$&vhalf rise=1 td=10n
  meas tran t_fall when v(clk_out)=$&vhalf fall=1 td=$&t_rise
  meas tran t_next when v(clk_out)=$&vhalf rise=1 td=$&t_fall
  if t_rise < 0 or t_fall < 0 or t_next < 0
    echo "error: duty not measured at code $&value"
    let valid = 0
  end
  let duties[index] = 100*(t_fall - t_rise)/(t_next - t_rise)

  * EDGES, SUPPLY AND INPUT CHARGE AT MID-CODE
  if index = 3
    let tr_s = -1
    let tf_s = -1
    let qin = 0
    let isup = 0
    meas tran tr_s trig v(clk_out) val=$&vlow rise=1 td=$&t_fall targ v(clk_out) val=$&vhigh rise=1 td=$&t_fall
    meas tran tf_s trig v(clk_out) val=$&vhigh fall=1 td=$&t_rise targ v(clk_out) val=$&vlow fall=1 td=$&t_rise
    meas tran isup avg i(vsup) from=10n to=13.33333n
    * Input capacitance is the charge into inp over one rising half period divided by the step, so it includes
    * the Miller effect of the self-biased inverter.
    meas tran qin integ i(vsense_p) from=10.91667n to=11.33333n
    meas tran vin_start find v(inp) at=10.91667n
    meas tran vin_end find v(inp) at=11.33333n
    if tr_s < 0 or tf_s < 0 or qin = 0 or isup = 0
      echo "error: edges, supply or input charge not measured"
      let valid = 0
    end
  end
  let index = index + 1
end

* REPORT
if valid = 1
  let duty0 = duties[0]
  let duty15 = duties[3]
  let duty16 = duties[2]
  let duty31 = duties[1]
  let step = (duty31 - duty0)/31
  let step_mid = duty16 - duty15
  let rise_ps = tr_s*1e12
  let fall_ps = tf_s*1e12
  let isup_ma = -isup*1e3
  let power_mw = -isup*v(vdd)[0]*1e3
  let cin_ff = qin/(vin_end - vin_start)*1e15
  echo "duty_code0_pct = $&duty0"
  echo "duty_code15_pct = $&duty15"
  echo "duty_code16_pct = $&duty16"
  echo "duty_code31_pct = $&duty31"
  echo "duty_step_avg_pct = $&step"
  echo "duty_step_15_16_pct = $&step_mid"
  * ROOM ABOUT 50%
  let room = 50 - duty0
  if duty31 - 50 < room
    let room = duty31 - 50
  end
  echo "trim_room_pct = $&room"
  echo "rise_ps = $&rise_ps"
  echo "fall_ps = $&fall_ps"
  echo "isup_ma = $&isup_ma"
  echo "power_mw = $&power_mw"
  echo "cin_ff = $&cin_ff"
end
.endc
.end

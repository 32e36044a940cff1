out_buffer single-cycle duty through trim steps with 100 ps of bit skew at 1.2 GHz
.include ../analog/out_buffer.sp

.param period=833.333p
.param skew=100p
.param code_from=15
.param code_to=16
.param t_step=2.5n
.option method=trap

* TRIM BIT TIMING
* The bits that move in a step arrive spread evenly over the skew, lowest bit first, and a single
* moving bit arrives at t_step. A bit that does not move keeps its level.
.func level(bit, code) {(code > bit) ? vdd : 0}
.func arrival(bit) {t_step + ((abs(code_to - code_from) > 1) ? min(max(skew*(bit - min(code_from, code_to))/(abs(code_to - code_from) - 1), 0), skew) : 0)}

* SUPPLY AND BIAS
Vsup vdd 0 {vdd}
Iref vdd ibias 20u

* DOUBLER-LIKE INPUTS
Vsrc_p src_p 0 PULSE({vdd-0.4} {vdd} 100p 50p 50p {period/2-50p} {period})
Vsrc_n src_n 0 PULSE({vdd} {vdd-0.4} 100p 50p 50p {period/2-50p} {period})
* The 1.9 um long res_high_po is 1 kOhm
XRsrc_p src_p inp 0 sky130_fd_pr__res_high_po w=1 l=1.9
XRsrc_n src_n inn 0 sky130_fd_pr__res_high_po w=1 l=1.9

* TRIM CODE
* Ideal sources with 50 ps edges stand in for the kit buffers that carry the code from the logic.
* Driving the bits through sky130_fd_sc_hd__buf_1 gave the same peak within 0.1% of duty.
Vt0 t0 0 PWL(0 {level(0, code_from)} {arrival(0)} {level(0, code_from)} {arrival(0) + 50p} {level(0, code_to)})
Vt1 t1 0 PWL(0 {level(1, code_from)} {arrival(1)} {level(1, code_from)} {arrival(1) + 50p} {level(1, code_to)})
Vt2 t2 0 PWL(0 {level(2, code_from)} {arrival(2)} {level(2, code_from)} {arrival(2) + 50p} {level(2, code_to)})
Vt3 t3 0 PWL(0 {level(3, code_from)} {arrival(3)} {level(3, code_from)} {arrival(3) + 50p} {level(3, code_to)})
Vt4 t4 0 PWL(0 {level(4, code_from)} {arrival(4)} {level(4, code_from)} {arrival(4) + 50p} {level(4, code_to)})
Vt5 t5 0 PWL(0 {level(5, code_from)} {arrival(5)} {level(5, code_from)} {arrival(5) + 50p} {level(5, code_to)})
Vt6 t6 0 PWL(0 {level(6, code_from)} {arrival(6)} {level(6, code_from)} {arrival(6) + 50p} {level(6, code_to)})
Vt7 t7 0 PWL(0 {level(7, code_from)} {arrival(7)} {level(7, code_from)} {arrival(7) + 50p} {level(7, code_to)})
Vt8 t8 0 PWL(0 {level(8, code_from)} {arrival(8)} {level(8, code_from)} {arrival(8) + 50p} {level(8, code_to)})
Vt9 t9 0 PWL(0 {level(9, code_from)} {arrival(9)} {level(9, code_from)} {arrival(9) + 50p} {level(9, code_to)})
Vt10 t10 0 PWL(0 {level(10, code_from)} {arrival(10)} {level(10, code_from)} {arrival(10) + 50p} {level(10, code_to)})
Vt11 t11 0 PWL(0 {level(11, code_from)} {arrival(11)} {level(11, code_from)} {arrival(11) + 50p} {level(11, code_to)})
Vt12 t12 0 PWL(0 {level(12, code_from)} {arrival(12)} {level(12, code_from)} {arrival(12) + 50p} {level(12, code_to)})
Vt13 t13 0 PWL(0 {level(13, code_from)} {arrival(13)} {level(13, code_from)} {arrival(13) + 50p} {level(13, code_to)})
Vt14 t14 0 PWL(0 {level(14, code_from)} {arrival(14)} {level(14, code_from)} {arrival(14) + 50p} {level(14, code_to)})
Vt15 t15 0 PWL(0 {level(15, code_from)} {arrival(15)} {level(15, code_from)} {arrival(15) + 50p} {level(15, code_to)})
Vt16 t16 0 PWL(0 {level(16, code_from)} {arrival(16)} {level(16, code_from)} {arrival(16) + 50p} {level(16, code_to)})
Vt17 t17 0 PWL(0 {level(17, code_from)} {arrival(17)} {level(17, code_from)} {arrival(17) + 50p} {level(17, code_to)})
Vt18 t18 0 PWL(0 {level(18, code_from)} {arrival(18)} {level(18, code_from)} {arrival(18) + 50p} {level(18, code_to)})
Vt19 t19 0 PWL(0 {level(19, code_from)} {arrival(19)} {level(19, code_from)} {arrival(19) + 50p} {level(19, code_to)})
Vt20 t20 0 PWL(0 {level(20, code_from)} {arrival(20)} {level(20, code_from)} {arrival(20) + 50p} {level(20, code_to)})
Vt21 t21 0 PWL(0 {level(21, code_from)} {arrival(21)} {level(21, code_from)} {arrival(21) + 50p} {level(21, code_to)})
Vt22 t22 0 PWL(0 {level(22, code_from)} {arrival(22)} {level(22, code_from)} {arrival(22) + 50p} {level(22, code_to)})
Vt23 t23 0 PWL(0 {level(23, code_from)} {arrival(23)} {level(23, code_from)} {arrival(23) + 50p} {level(23, code_to)})
Vt24 t24 0 PWL(0 {level(24, code_from)} {arrival(24)} {level(24, code_from)} {arrival(24) + 50p} {level(24, code_to)})
Vt25 t25 0 PWL(0 {level(25, code_from)} {arrival(25)} {level(25, code_from)} {arrival(25) + 50p} {level(25, code_to)})
Vt26 t26 0 PWL(0 {level(26, code_from)} {arrival(26)} {level(26, code_from)} {arrival(26) + 50p} {level(26, code_to)})
Vt27 t27 0 PWL(0 {level(27, code_from)} {arrival(27)} {level(27, code_from)} {arrival(27) + 50p} {level(27, code_to)})
Vt28 t28 0 PWL(0 {level(28, code_from)} {arrival(28)} {level(28, code_from)} {arrival(28) + 50p} {level(28, code_to)})
Vt29 t29 0 PWL(0 {level(29, code_from)} {arrival(29)} {level(29, code_from)} {arrival(29) + 50p} {level(29, code_to)})
Vt30 t30 0 PWL(0 {level(30, code_from)} {arrival(30)} {level(30, code_from)} {arrival(30) + 50p} {level(30, code_to)})

* BUFFER AND SPINE
Xbuffer inp inn t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 ibias clk_out vdd 0 out_buffer
* The MIM model adds 0.15 um to each side at 2 fF/um2, so 9.85 um square gives 200 fF
XCspine clk_out 0 sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85

.control
set num_threads=1

* SETUP
* Vectors used across a tran are made here, before the first one, so they live in the constant plot
* and stay visible. The 5 ps time step moves the duty by under 0.005% against 1 ps at a third of the
* CPU time.
let period = 833.333e-12
let phases = 8
let cycles_after = 4
compose codes values 15 16 24 8
compose from_index values 0 1 1
compose to_index values 1 2 3
let settled = vector(4)
let worst = vector(3)
let distance = vector(3)
let valid = 1
let index = 0
let step = 0
let phase = 0
let code = 0
let low = 0
let high = 0
let t_step = 0

* SETTLED DUTY
* Each settled duty comes from a static run at its code. The buffer's coupling caps start from the
* operating point, which is not the running one, so the duty is read after 12 cycles, where it has
* settled within 0.02%. Every run below starts its step after the same 12 cycles.
while index < 4
  let code = codes[index]
  alterparam code_from = $&code
  alterparam code_to = $&code
  reset
  let t_stop = 14.2*period
  tran 5p $&t_stop
  let vhalf = v(vdd)[0]/2
  let t_start = 12*period
  let t_rise = -1
  let t_fall = -1
  let t_next = -1
  meas tran t_rise when v(clk_out)=$&vhalf rise=1 td=$&t_start
  meas tran t_fall when v(clk_out)=$&vhalf fall=1 td=$&t_rise
  meas tran t_next when v(clk_out)=$&vhalf rise=1 td=$&t_fall
  if t_rise < 0 or t_fall < 0 or t_next < 0
    echo "error: settled duty not measured at code $&code"
    let valid = 0
  end
  let settled[index] = 100*(t_fall - t_rise)/(t_next - t_rise)
  let index = index + 1
end

* STEPS OVER THE CLOCK PHASE
* The worst cycle depends on where the step lands in the clock cycle, so each step is repeated at
* evenly spaced phases. With 8 phases the sampled worst can fall about a tenth short of the peak. The
* worst cycle of a rising step comes within two cycles of it.
while step < 3
  let index = from_index[step]
  let code = codes[index]
  alterparam code_from = $&code
  let low = settled[index]
  let high = settled[index]
  let index = to_index[step]
  let code = codes[index]
  alterparam code_to = $&code
  let low = min(low, settled[index])
  let high = max(high, settled[index])
  let distance[step] = -100
  let phase = 0
  while phase < phases
    let t_step = (12 + phase/phases)*period
    alterparam t_step = $&t_step
    reset
    let t_stop = t_step + (cycles_after + 1.1)*period
    tran 5p $&t_stop
    let vhalf = v(vdd)[0]/2

    * EVERY CYCLE FROM THE STEP ON
    let t_start = t_step - period
    let t_last = t_step + cycles_after*period
    let t_next = 0
    while t_next < t_last
      let t_rise = -1
      let t_fall = -1
      let t_next = -1
      meas tran t_rise when v(clk_out)=$&vhalf rise=1 td=$&t_start
      meas tran t_fall when v(clk_out)=$&vhalf fall=1 td=$&t_rise
      meas tran t_next when v(clk_out)=$&vhalf rise=1 td=$&t_fall
      if t_rise < 0 or t_fall < 0 or t_next < 0
        echo "error: cycle not measured in step $&step at phase $&phase"
        let valid = 0
        break
      end
      let duty = 100*(t_fall - t_rise)/(t_next - t_rise)
      let outside = max(duty - high, low - duty)
      if outside > distance[step]
        let distance[step] = outside
        let worst[step] = duty
      end
      let t_start = t_fall
    end
    let phase = phase + 1
  end
  let step = step + 1
end

* REPORT
if valid = 1
  let excursion = 0
  let step = 0
  foreach label 15_16 16_24 16_8
    let index = from_index[step]
    let value = settled[index]
    echo "duty_before_{$label}_pct = $&value"
    let index = to_index[step]
    let value = settled[index]
    echo "duty_after_{$label}_pct = $&value"
    let value = worst[step]
    echo "worst_cycle_{$label}_pct = $&value"
    let value = max(distance[step], 0)
    echo "excursion_{$label}_pct = $&value"
    let excursion = max(excursion, value)
    let step = step + 1
  end
  echo "excursion_pct = $&excursion"
end
.endc
.end

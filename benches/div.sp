div release of the feedback dividers on a reference edge, N = 12 at 600 MHz
.include ../analog/div2.sp
.include ../analog/div456.sp

.param fring=600e6
.param tring={1/fring}
.param phase=0
.param tref={5n+phase*tring}

* SUPPLY
Vdd vdd 0 {vdd}

* RING CLOCK
* The tap's kit inverter drives tap_out in the quadrature core, so one stands in for it here.
Vring ring_drive 0 PULSE(0 {vdd} 0 30p 30p {tring/2-30p} {tring})
Xtap_out ring_drive 0 0 vdd vdd tap_out sky130_fd_sc_hd__inv_2
Cw_tap_core tap_out 0 3f
Cw_tap_out tap_out 0 3f

* REFERENCE
* One rising edge on ref at tref, which moves across a ring period with phase.
Vref ref_drive 0 PWL(0 {vdd} {tref-100p} {vdd} {tref} 0)
Xref ref_drive 0 0 vdd vdd ref sky130_fd_sc_hd__inv_2
Cw_ref_clk ref 0 15f

* LOAD
* The logic's flip-flop starts set and takes a low input on the reference edge, then load passes the
* top's kit buffer.
Xhold ref 0 0 0 vdd vdd load sky130_fd_sc_hd__dfxtp_1
Cw_load load 0 5f
Xbuf_load load 0 0 vdd vdd load_q sky130_fd_sc_hd__buf_1
Cw_load_q load_q 0 5f
.ic v(xhold.a_891_413#)={vdd} v(xhold.a_1059_315#)=0

* MODE PINS
* mode 2, divide by 12
Xbuf_m0 0 0 0 vdd vdd m0_q sky130_fd_sc_hd__buf_1
Xbuf_m1 vdd 0 0 vdd vdd m1_q sky130_fd_sc_hd__buf_1

* DIVIDERS
Xdiv2 tap_out load_q div2_out vdd 0 div2
Xdiv456 div2_out m0_q m1_q load_q fb vdd 0 div456
Cw_div2_out div2_out 0 3f

* PFD AND SAMPLER INPUTS AS LOAD
Xff_dn fb vdd vdd 0 0 vdd vdd dn sky130_fd_sc_hd__dfrtp_1
Xfb_in fb 0 0 vdd vdd fb_b sky130_fd_sc_hd__inv_1
Cw_fb fb 0 15f

.option method=trap
.tran 33p 30n

.control
set num_threads=1

let delays = vector(8)
let failed = 0
let k = 0
foreach value 0 0.125 0.25 0.375 0.5 0.625 0.75 0.875
  alterparam phase=$value
  reset
  * the first run goes on to the second fb edge for the duty
  if k = 0
    tran 33p 50n
  else
    run
  end
  let vhalf = v(vdd)[0]/2
  let t_ref = 0
  let t_first = 0
  let t_ring = 0
  meas tran t_ref when v(ref)=$&vhalf rise=1
  meas tran t_first when v(fb)=$&vhalf rise=1 td=$&t_ref
  meas tran t_ring trig v(tap_out) val=$&vhalf rise=2 targ v(tap_out) val=$&vhalf rise=14

  * EDGES BETWEEN THE REFERENCE AND THE FIRST FB EDGE
  * Exactly one fall and one rise of fb, and six rising edges of div2_out, or the release took an
  * extra or a missing count.
  let window = (time gt t_ref) and (time lt t_first + 200p)
  let fb_high = v(fb) gt vhalf
  let div2_high = v(div2_out) gt vhalf
  let last = length(time) - 1
  let before = last - 1
  let fb_step = window[1,$&last]*(fb_high[1,$&last] - fb_high[0,$&before])
  let div2_step = window[1,$&last]*(div2_high[1,$&last] - div2_high[0,$&before])
  let fb_rises = nint(mean(fb_step gt 0)*length(fb_step))
  let fb_falls = nint(mean(fb_step lt 0)*length(fb_step))
  let div2_rises = nint(mean(div2_step gt 0)*length(div2_step))

  if t_ref > 0 and t_first > t_ref and t_ring > 0 and fb_rises = 1 and fb_falls = 1 and div2_rises = 6
    let delay_ps = (t_first - t_ref)*1e12
    let cycles = (t_first - t_ref)/(t_ring/12)
    echo "delay_ps_p$&k = $&delay_ps"
    echo "ring_cycles_p$&k = $&cycles"
    let delays[k] = delay_ps
  else
    echo "div release at phase $value: reference or fb edge missing, or $&fb_rises fb rises, $&fb_falls fb falls, $&div2_rises div2 edges"
    let failed = 1
  end

  * DUTY AFTER RELEASE
  if k = 0
    let t_fall = 0
    let t_second = 0
    meas tran t_fall when v(fb)=$&vhalf fall=1 td=$&t_first
    meas tran t_second when v(fb)=$&vhalf rise=2 td=$&t_ref
    if t_first > t_ref and t_fall > t_first and t_second > t_fall and t_ring > 0
      let duty_pct = 100*(t_fall - t_first)/(t_second - t_first)
      let period_cycles = (t_second - t_first)/(t_ring/12)
      echo "release_duty_pct = $&duty_pct"
      echo "release_period_cycles = $&period_cycles"
    else
      echo "div duty: fb edges missing after the release"
      let failed = 1
    end
  end
  let k = k + 1
end

if failed = 0
  let spread_ps = vecmax(delays) - vecmin(delays)
  let delay_ps = mean(delays)
  echo "release_spread_ps = $&spread_ps"
  echo "release_delay_ps = $&delay_ps"
else
  echo "div: a release failed, so no spread is given"
end
.endc
.end

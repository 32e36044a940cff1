Bang-bang sampler decision point and resolution
.include ../analog/bb_sampler.sp
.include ../analog/pfd.sp

.param fb_delay=0
.option method=trap

* SUPPLIES
Vdd vdd 0 {vdd}
Vdrv vdrv 0 {vdd}

* DRIVERS
Vref_src ref_src 0 PULSE({vdd} 0 2n 100p 100p 9.9n 20n)
Vfb_src fb_src 0 PULSE({vdd} 0 {2n+fb_delay} 100p 100p 9.9n 20n)
Xref_drv ref_src 0 0 vdrv vdrv ref sky130_fd_sc_hd__inv_2
Xfb_drv fb_src 0 0 vdrv vdrv fb sky130_fd_sc_hd__inv_2

* DEVICE UNDER TEST
Xdut ref fb early vdd 0 bb_sampler

* ACCUMULATOR INPUT LOAD
Xacc 0 early 0 0 vdrv vdrv acc_q sky130_fd_sc_hd__dfxtp_1

* PIN LOADS AS IN THE ANALOG TOP
* ref_clk also drives the PFD, the register clock inverter with its 15 flip-flops, and the duty
* detector's clock inverter; fb also drives the PFD. Wire estimates as in almquad_analog. The loads
* run from the driver supply, so the supply figure stays the sampler's.
Vhold hold 0 0
Xpfd ref fb hold up dn vdrv 0 pfd
Xreg_clock ref 0 0 vdrv vdrv reg_clk sky130_fd_sc_hd__inv_2
Xreg0 reg_clk 0 0 0 vdrv vdrv reg_q0 sky130_fd_sc_hd__dfxtp_1
Xreg1 reg_clk 0 0 0 vdrv vdrv reg_q1 sky130_fd_sc_hd__dfxtp_1
Xreg2 reg_clk 0 0 0 vdrv vdrv reg_q2 sky130_fd_sc_hd__dfxtp_1
Xreg3 reg_clk 0 0 0 vdrv vdrv reg_q3 sky130_fd_sc_hd__dfxtp_1
Xreg4 reg_clk 0 0 0 vdrv vdrv reg_q4 sky130_fd_sc_hd__dfxtp_1
Xreg5 reg_clk 0 0 0 vdrv vdrv reg_q5 sky130_fd_sc_hd__dfxtp_1
Xreg6 reg_clk 0 0 0 vdrv vdrv reg_q6 sky130_fd_sc_hd__dfxtp_1
Xreg7 reg_clk 0 0 0 vdrv vdrv reg_q7 sky130_fd_sc_hd__dfxtp_1
Xreg8 reg_clk 0 0 0 vdrv vdrv reg_q8 sky130_fd_sc_hd__dfxtp_1
Xreg9 reg_clk 0 0 0 vdrv vdrv reg_q9 sky130_fd_sc_hd__dfxtp_1
Xreg10 reg_clk 0 0 0 vdrv vdrv reg_q10 sky130_fd_sc_hd__dfxtp_1
Xreg11 reg_clk 0 0 0 vdrv vdrv reg_q11 sky130_fd_sc_hd__dfxtp_1
Xreg12 reg_clk 0 0 0 vdrv vdrv reg_q12 sky130_fd_sc_hd__dfxtp_1
Xreg13 reg_clk 0 0 0 vdrv vdrv reg_q13 sky130_fd_sc_hd__dfxtp_1
Xreg14 reg_clk 0 0 0 vdrv vdrv reg_q14 sky130_fd_sc_hd__dfxtp_1
Xduty_clock ref 0 0 vdrv vdrv duty_clk_b sky130_fd_sc_hd__inv_1
Cw_reg_clk reg_clk 0 20f
Cw_ref ref 0 15f
Cw_fb fb 0 15f

.control
set num_threads=1

* FIXED OFFSETS
set labels = ( minus50ps minus10ps plus10ps plus50ps )
let offsets = vector(4)
let offsets[0] = -50e-12
let offsets[1] = -10e-12
let offsets[2] = 10e-12
let offsets[3] = 50e-12
let index = 0
foreach name $labels
  let delay = offsets[index]
  let index = index + 1
  alterparam fb_delay = $&delay
  reset
  tran 5p 21.2n 0 20p
  let v_early = -1
  let v_supply = -1
  meas tran v_early find v(early) at=21n
  meas tran v_supply find v(vdd) at=21n
  let vhalf = v_supply/2
  * -1 stays only when the measure failed; a settled low output can read a few nV below zero
  if v_early < -0.5
    echo "early_fb_$name = -1"
  else
    if v_early > vhalf
      echo "early_fb_$name = 1"
    else
      echo "early_fb_$name = 0"
    end
  end

  * resolution from the latch clock to half-rail output split
  let split = abs(v(xdut.out_p) - v(xdut.out_m))
  let t_clock = -1
  let t_split = -1
  meas tran t_clock when v(xdut.ref_buf)=$&vhalf rise=1
  meas tran t_split when split=$&vhalf rise=1
  if t_clock > 0 and t_split > 0
    let resolve_ps = (t_split - t_clock)*1e12
    echo "resolve_ps_fb_$name = $&resolve_ps"
  else
    echo "resolve_ps_fb_$name = -1"
  end

  * pin skew and supply current at this offset
  let t_ref = -1
  let t_fb = -1
  meas tran t_ref when v(ref)=$&vhalf rise=1
  meas tran t_fb when v(fb)=$&vhalf rise=1
  let skew_ps = (t_fb - t_ref)*1e12
  echo "pin_skew_ps_fb_$name = $&skew_ps"
  let i_avg = 0
  meas tran i_avg avg i(vdd) from=1.2n to=21.2n
  let i_ua = -i_avg*1e6
  echo "supply_ua_fb_$name = $&i_ua"
  destroy all
end

* DECISION POINT SEARCH
let low = -100e-12
let high = 100e-12
let count = 0
while count < 10
  let mid = (low + high)/2
  alterparam fb_delay = $&mid
  reset
  tran 5p 21.2n 0 20p
  let v_early = -1
  let v_supply = -1
  meas tran v_early find v(early) at=21n
  meas tran v_supply find v(vdd) at=21n
  let is_early = v_early gt v_supply/2
  set early_flag = "$&is_early"
  let t_ref = -1
  let t_fb = -1
  let vhalf = v_supply/2
  meas tran t_ref when v(ref)=$&vhalf rise=1
  meas tran t_fb when v(fb)=$&vhalf rise=1
  let pin_skew = (t_fb - t_ref)*1e12
  set skew_value = "$&pin_skew"
  destroy all
  if $early_flag > 0
    let low = mid
  else
    let high = mid
  end
  let count = count + 1
end
let decision_ps = (low + high)/2*1e12
echo "decision_ps = $&decision_ps"
* the same point as fb's delay after ref at the pins, which the PFD also sees
echo "decision_pin_ps = $skew_value"
.endc

.end

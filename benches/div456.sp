div456 divide by 4, 5 and 6 at 300 MHz, hold and release on load
.include ../analog/div456.sp

.param fclk=300e6
.param tclk={1/fclk}
.param m0=0
.param m1=0
.param held=0

* SUPPLIES
Vdd vdd 0 {vdd}
Vdut vdd_dut 0 {vdd}

* CLOCK SOURCE
* The pulse starts high so that clk_p is low at t=0 and the slave latches hold their initial state.
Vpulse drive 0 PULSE({vdd} 0 0 30p 30p {tclk/2-30p} {tclk})
Xdrive drive 0 0 vdd vdd clk sky130_fd_sc_hd__inv_2
Cw_clk clk 0 3f

* MODE PINS
Vm0 m0_drive 0 {vdd*(1-m0)}
Vm1 m1_drive 0 {vdd*(1-m1)}
Xdrive_m0 m0_drive 0 0 vdd vdd m0_pin sky130_fd_sc_hd__inv_2
Xdrive_m1 m1_drive 0 0 vdd vdd m1_pin sky130_fd_sc_hd__inv_2

* LOAD
* Low in the divide runs. In the hold runs it is high until 15.5 ns and falls through the kit buffer
* that drives it in the analog top. The clock runs here while load is high, which div2 does not allow
* in the top, so load falls early in a low phase of the clock to meet the flops' recovery time.
Vload load_drive 0 PWL(0 {vdd*held} 15.5n {vdd*held} 15.53n 0)
Xload_buf load_drive 0 0 vdd vdd load sky130_fd_sc_hd__buf_1
Cw_load load 0 5f

* DEVICE UNDER TEST
Xdut clk m0_pin m1_pin load fb vdd_dut 0 div456

* PFD AND SAMPLER INPUTS AS LOAD
Xload_pfd fb 0 0 vdd vdd load_pfd sky130_fd_sc_hd__inv_2
Xload_bb fb 0 0 vdd vdd load_bb sky130_fd_sc_hd__inv_2
Cload fb 0 5f

* START STATE
* Every run starts in the 010 state of the divide-by-6 count, which is a closed loop for a plain Johnson counter, with the mode latches at 10. The runs in modes 00 and 01 therefore also take a mode change.
.ic v(xdut.xq1.a_1032_413#)=0 v(xdut.xq1.a_1602_47#)={vdd}
.ic v(xdut.xq2.a_1032_413#)={vdd} v(xdut.xq2.a_1602_47#)=0
.ic v(xdut.xq3.a_1108_47#)=0 v(xdut.xq3.a_1283_21#)={vdd}
.ic v(xdut.xmode0.a_560_47#)=0 v(xdut.xmode0.a_713_21#)={vdd}
.ic v(xdut.xmode1.a_560_47#)={vdd} v(xdut.xmode1.a_713_21#)=0

.option method=trap
.tran 5p 100n

.control
set num_threads=1

foreach mode 0 1 2
  if $mode = 1
    alterparam m0=1
    alterparam m1=0
  end
  if $mode = 2
    alterparam m0=0
    alterparam m1=1
  end
  reset
  run
  let vhalf = v(vdd)[0]/2
  let t_first = 0
  let t_rise2 = 0
  let t_rise4 = 0
  let t_fall = 0
  let tclk_in = 0
  meas tran t_first when v(fb)=$&vhalf rise=1
  meas tran t_rise2 when v(fb)=$&vhalf rise=2
  meas tran t_rise4 when v(fb)=$&vhalf rise=4
  meas tran t_fall when v(fb)=$&vhalf fall=1 td=$&t_rise2
  meas tran tclk_in trig v(clk) val=$&vhalf rise=5 targ v(clk) val=$&vhalf rise=15
  meas tran idd avg i(Vdut) from=$&t_rise2 to=$&t_rise4
  if t_rise4 > t_rise2 and t_fall > t_rise2 and tclk_in > 0
    let ratio = (t_rise4 - t_rise2)/2/(tclk_in/10)
    let duty_pct = 100*(t_fall - t_rise2)/((t_rise4 - t_rise2)/2)
    let fb_mhz = 2/(t_rise4 - t_rise2)/1e6
    let first_ns = t_first*1e9
    let idd_ua = -idd*1e6
    echo "ratio_m$mode = $&ratio"
    echo "duty_pct_m$mode = $&duty_pct"
    echo "fb_mhz_m$mode = $&fb_mhz"
    echo "first_edge_ns_m$mode = $&first_ns"
    echo "idd_ua_m$mode = $&idd_ua"
  else
    echo "div456 mode $mode: fb did not toggle"
  end
end

* HOLD AND RELEASE
* In each mode fb must stay high while load is high, and its first rising edge after load falls must
* come from the 4th, 5th or 6th clock edge, a whole count.
alterparam held=1
foreach mode 0 1 2
  if $mode = 0
    alterparam m0=0
    alterparam m1=0
  end
  if $mode = 1
    alterparam m0=1
    alterparam m1=0
  end
  if $mode = 2
    alterparam m0=0
    alterparam m1=1
  end
  reset
  tran 10p 56n
  let vhalf = v(vdd)[0]/2
  let held_min = 0
  let t_release = 0
  let t_clk = 0
  let t_first = 0
  let t_second = 0
  meas tran held_min min v(fb) from=2n to=15n
  meas tran t_release when v(load)=$&vhalf fall=1
  meas tran t_clk when v(clk)=$&vhalf rise=1 td=$&t_release
  meas tran t_first when v(fb)=$&vhalf rise=1 td=$&t_release
  meas tran t_second when v(fb)=$&vhalf rise=2 td=$&t_release
  if t_release > 0 and t_clk > t_release and t_first > t_clk and t_second > t_first
    let release_periods = (t_first - t_clk)*300e6 + 1
    let released_ratio = (t_second - t_first)*300e6
    echo "held_fb_min_v_m$mode = $&held_min"
    echo "release_periods_m$mode = $&release_periods"
    echo "released_ratio_m$mode = $&released_ratio"
  else
    echo "div456 hold run in mode $mode: no release or no fb edge after it"
  end
end
.endc
.end

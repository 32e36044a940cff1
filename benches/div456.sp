div456 divide by 4, 5 and 6 at 300 MHz
.include ../analog/div456.sp

.param fclk=300e6
.param tclk={1/fclk}
.param m0=0
.param m1=0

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

* DEVICE UNDER TEST
Xdut clk m0_pin m1_pin fb vdd_dut 0 div456

* PFD AND SAMPLER INPUTS AS LOAD
Xload_pfd fb 0 0 vdd vdd load_pfd sky130_fd_sc_hd__inv_2
Xload_bb fb 0 0 vdd vdd load_bb sky130_fd_sc_hd__inv_2
Cload fb 0 5f

* START STATE
* Every run starts in the 010 state of the divide-by-6 count, which is a closed loop for a plain Johnson counter, with the mode registers at 10. The runs in modes 00 and 01 therefore also take a mode change.
.ic v(xdut.xq1.a_891_413#)=0 v(xdut.xq1.a_1059_315#)={vdd}
.ic v(xdut.xq2.a_891_413#)={vdd} v(xdut.xq2.a_1059_315#)=0
.ic v(xdut.xq3.a_891_413#)=0 v(xdut.xq3.a_1059_315#)={vdd}
.ic v(xdut.xmode0.a_1591_413#)={vdd} v(xdut.xmode0.a_791_264#)=0
.ic v(xdut.xmode1.a_1591_413#)=0 v(xdut.xmode1.a_791_264#)={vdd}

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
.endc
.end

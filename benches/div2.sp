div2 divide-by-2 at 600 and 800 MHz
.include ../analog/div2.sp

.param fclk=600e6
.param tclk={1/fclk}

* SUPPLIES
Vdd vdd 0 {vdd}
Vdut vdd_dut 0 {vdd}

* CLOCK SOURCE
Vpulse drive 0 PULSE(0 {vdd} 0 30p 30p {tclk/2-30p} {tclk})
Xdrive drive 0 0 vdd vdd clk sky130_fd_sc_hd__inv_2
Cw_clk clk 0 3f

* DEVICE UNDER TEST
Xdut clk out vdd_dut 0 div2

* DIV456 CLOCK INPUT AS LOAD
Xload out 0 0 vdd vdd load_n sky130_fd_sc_hd__clkinv_2
Cload load_n 0 12f

.option method=trap
.tran 2p 40n

.control
set num_threads=1

foreach fmhz 600 800
  if $fmhz = 800
    alterparam fclk=800e6
  end
  reset
  run
  let vhalf = v(vdd)[0]/2
  let tclk_in = 0
  let tout = 0
  meas tran tclk_in trig v(clk) val=$&vhalf rise=5 targ v(clk) val=$&vhalf rise=21
  meas tran tout trig v(out) val=$&vhalf rise=3 targ v(out) val=$&vhalf rise=11
  meas tran out_max max v(out) from=10n to=40n
  meas tran out_min min v(out) from=10n to=40n
  meas tran idd avg i(Vdut) from=10n to=40n
  if tclk_in > 0 and tout > 0
    let fin_mhz = 16/tclk_in/1e6
    let fout_mhz = 8/tout/1e6
    let ratio = fin_mhz/fout_mhz
    echo "fin_mhz_$fmhz = $&fin_mhz"
    echo "fout_mhz_$fmhz = $&fout_mhz"
    echo "ratio_$fmhz = $&ratio"
    let idd_ua = -idd*1e6
    echo "idd_ua_$fmhz = $&idd_ua"
  else
    echo "div2 at $fmhz MHz: no output edges"
  end
  echo "out_high_v_$fmhz = $&out_max"
  echo "out_low_v_$fmhz = $&out_min"
end
.endc
.end

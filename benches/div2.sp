div2 divide-by-2 at 600 and 800 MHz, hold and release on load
.include ../analog/div2.sp

.param fclk=600e6
.param tclk={1/fclk}
.param held=0

* SUPPLIES
Vdd vdd 0 {vdd}
Vdut vdd_dut 0 {vdd}

* CLOCK SOURCE
Vpulse drive 0 PULSE(0 {vdd} 0 30p 30p {tclk/2-30p} {tclk})
Xdrive drive 0 0 vdd vdd clk sky130_fd_sc_hd__inv_2
Cw_clk clk 0 3f

* LOAD
* Low in the divide runs. In the hold run it is high until 20.3 ns, a third of the way into a clock
* period, and falls through the kit buffer that drives it in the analog top.
Vload load_drive 0 PWL(0 {vdd*held} 20.3n {vdd*held} 20.33n 0)
Xload_buf load_drive 0 0 vdd vdd load sky130_fd_sc_hd__buf_1
Cw_load load 0 5f

* DEVICE UNDER TEST
Xdut clk load out vdd_dut 0 div2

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

* HOLD AND RELEASE AT 600 MHZ
* out must stay low while load is high and rise on the second clock edge after load falls.
alterparam fclk=600e6
alterparam held=1
reset
run
let vhalf = v(vdd)[0]/2
let t_release = 0
let t_first = 0
let t_third = 0
meas tran held_max max v(out) from=5n to=20n
meas tran t_release when v(load)=$&vhalf fall=1
meas tran t_first when v(out)=$&vhalf rise=1 td=$&t_release
meas tran t_third when v(out)=$&vhalf rise=3 td=$&t_release
if t_release > 0 and t_first > t_release and t_third > t_first
  let release_cycles = (t_first - t_release)*600e6
  let released_ratio = (t_third - t_first)/2*600e6
  echo "held_out_max_v = $&held_max"
  echo "release_cycles = $&release_cycles"
  echo "released_ratio = $&released_ratio"
else
  echo "div2 hold run: no release or no output edge after it"
end
.endc
.end

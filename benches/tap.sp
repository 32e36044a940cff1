tap: CML-to-CMOS divider tap at 600 and 400 MHz
.include ../analog/tap.sp

.param fin=600e6
.param per={1/fin}
.param tedge=60p
.param vhi={vdd}
.param vlo={vdd-0.45}

* SUPPLIES
Vdd vdd 0 {vdd}
Vload vload 0 {vdd}
Ibias vload ibias 20u

* CML DRIVE
Vinp inp_src 0 PULSE({vlo} {vhi} 0 {tedge} {tedge} {per/2-tedge} {per}) ac 1
Vinn inn_src 0 PULSE({vhi} {vlo} 0 {tedge} {tedge} {per/2-tedge} {per})
Xrinp inp_src inp_r 0 sky130_fd_pr__res_high_po_1p41 l=3.2
Xrinn inn_src inn_r 0 sky130_fd_pr__res_high_po_1p41 l=3.2

* Zero-volt sources sense the pin current for the input capacitance
Vsinp inp_r inp 0
Vsinn inn_r inn 0

Xdut inp inn ibias out vdd 0 tap

* DIV2 CLOCK STAND-IN
Xdiv_clk out 0 0 vload vload div_clk sky130_fd_sc_hd__inv_2
Cdiv_clk div_clk 0 2f

.option method=trap
.control
set num_threads=1

* INPUT CAPACITANCE
* Both pins are measured with inp low and inn high.
op
let idd_static = -i(Vdd)*1e6
set idd_static_ua = $&idd_static
ac lin 1 100e6 100e6
let cin_inp = imag(i(Vsinp))/(2*pi*100e6)*1e15
set cin_inp_ff = $&cin_inp
alter @Vinp[acmag]=0
alter @Vinn[acmag]=1
ac lin 1 100e6 100e6
let cin_inn = imag(i(Vsinn))/(2*pi*100e6)*1e15
set cin_inn_ff = $&cin_inn

* 600 MHZ
tran 2p 12n 0 2p
let vin = v(inp)-v(inn)
meas tran vsup avg v(vdd) from=4n to=10n
let vmid = vsup/2
meas tran t_in when vin=0 rise=1 td=4.5n
meas tran t_rise when v(out)=vmid rise=1 td=4.5n
meas tran t_fall when v(out)=vmid fall=1 td=4.5n
meas tran t_rise2 when v(out)=vmid rise=4 td=4.5n
meas tran ivdd avg i(Vdd) from=4n to=10n
meas tran vmax max v(out) from=4n to=10n
meas tran vmin min v(out) from=4n to=10n
let period = (t_rise2-t_rise)/3
if t_fall > t_rise
  let high_time = t_fall-t_rise
else
  let high_time = t_fall-t_rise+period
end
let duty = 100*high_time/period
let delay = 1e12*(t_rise-t_in)
let fout = 1e-6/period
let idd = -1e6*ivdd
let power = -1e3*ivdd*vsup
let swing = vmax-vmin
set duty_600_pct = $&duty
set delay_600_ps = $&delay
set fout_600_mhz = $&fout
set idd_600_ua = $&idd
set power_600_mw = $&power
set swing_600_v = $&swing

* 400 MHZ
alterparam fin=400e6
reset
tran 2p 13n 0 2p
let vin = v(inp)-v(inn)
meas tran vsup avg v(vdd) from=4n to=13n
let vmid = vsup/2
meas tran t_in when vin=0 rise=1 td=4.5n
meas tran t_rise when v(out)=vmid rise=1 td=4.5n
meas tran t_fall when v(out)=vmid fall=1 td=4.5n
meas tran t_rise2 when v(out)=vmid rise=3 td=4.5n
let period = (t_rise2-t_rise)/2
if t_fall > t_rise
  let high_time = t_fall-t_rise
else
  let high_time = t_fall-t_rise+period
end
let duty = 100*high_time/period
let delay = 1e12*(t_rise-t_in)
let fout = 1e-6/period

echo "fout_600_mhz = $fout_600_mhz"
echo "duty_600_pct = $duty_600_pct"
echo "delay_600_ps = $delay_600_ps"
echo "swing_600_v = $swing_600_v"
echo "idd_600_ua = $idd_600_ua"
echo "power_600_mw = $power_600_mw"
echo "fout_400_mhz = $&fout"
echo "duty_400_pct = $&duty"
echo "delay_400_ps = $&delay"
echo "idd_static_ua = $idd_static_ua"
echo "cin_inp_ff = $cin_inp_ff"
echo "cin_inn_ff = $cin_inn_ff"
.endc
.end

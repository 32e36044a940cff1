doubler: I/Q XOR doubler at 600 MHz ring input
.include ../analog/doubler.sp

.param fin=600e6
.param per={1/fin}
.param tedge=60p
.param vhi={vdd}
.param vlo={vdd-0.45}
.param qshift=0
.param tq={per/4 + qshift/360*per}

* SUPPLIES
Vdd vdd 0 {vdd}
Vload vload 0 {vdd}
Ibias vload ibias 20u

* I AND Q DRIVE
Vip ip_src 0 PULSE({vlo} {vhi} 0 {tedge} {tedge} {per/2-tedge} {per}) ac 1
Vin in_src 0 PULSE({vhi} {vlo} 0 {tedge} {tedge} {per/2-tedge} {per})
Vqp qp_src 0 PULSE({vlo} {vhi} {tq} {tedge} {tedge} {per/2-tedge} {per})
Vqn qn_src 0 PULSE({vhi} {vlo} {tq} {tedge} {tedge} {per/2-tedge} {per}) ac 0
Xrip ip_src ip_r 0 sky130_fd_pr__res_high_po_1p41 l=3.2
Xrin in_src in_r 0 sky130_fd_pr__res_high_po_1p41 l=3.2
Xrqp qp_src qp_r 0 sky130_fd_pr__res_high_po_1p41 l=3.2
Xrqn qn_src qn_r 0 sky130_fd_pr__res_high_po_1p41 l=3.2

* Zero-volt sources sense the pin current for the input capacitance
Vsip ip_r ip 0
Vsin in_r in 0
Vsqp qp_r qp 0
Vsqn qn_r qn 0

Xdut ip in qp qn ibias outp outn vdd 0 doubler

* STAND-IN OUT_BUFFER PAIR
Xbuf_p vload outp buf_tail 0 sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xbuf_n vload outn buf_tail 0 sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xbuf_tail buf_tail 0 0 sky130_fd_pr__res_high_po_1p41 l=20

.option method=trap
.control
set num_threads=1

* INPUT CAPACITANCE
* The operating point has ip low and qn high, so the two figures cover both input states.
op
let idd_static = -i(Vdd)*1e6
set idd_static_ua = $&idd_static
ac lin 1 100e6 100e6
let cin_low = imag(i(Vsip))/(2*pi*100e6)*1e15
set cin_low_ff = $&cin_low
alter @Vip[acmag]=0
alter @Vqn[acmag]=1
ac lin 1 100e6 100e6
let cin_high = imag(i(Vsqn))/(2*pi*100e6)*1e15
set cin_high_ff = $&cin_high

* NOMINAL QUADRATURE
tran 2p 14n 0 2p
let od = v(outp)-v(outn)
meas tran t_rise1 when od=0 rise=6
meas tran t_fall1 when od=0 fall=6
meas tran t_rise2 when od=0 rise=10
meas tran ivdd avg i(Vdd) from=4n to=12n
meas tran vsup avg v(vdd) from=4n to=12n
meas tran vmax max v(outp) from=4n to=12n
meas tran vmin min v(outp) from=4n to=12n
meas tran t_20 when od=-0.24 rise=6
meas tran t_80 when od=0.24 rise=6
let period = (t_rise2-t_rise1)/4
let fout_mhz = 1e-6/period
if t_fall1 > t_rise1
  let high_time = t_fall1-t_rise1
else
  let high_time = t_fall1-t_rise1+period
end
let duty_pct = 100*high_time/period
let swing_mv = 1000*(vmax-vmin)
let idd_ua = -1e6*ivdd
let power_mw = -1e3*ivdd*vsup
let rise_ps = 1e12*(t_80-t_20)
set fout_mhz = $&fout_mhz
set duty_pct = $&duty_pct
set swing_mv = $&swing_mv
set rise_20_80_ps = $&rise_ps
set idd_ua = $&idd_ua
set power_mw = $&power_mw

* Q LATE BY 3 DEGREES
alterparam qshift=3
reset
tran 2p 14n 0 2p
let od = v(outp)-v(outn)
meas tran s_rise1 when od=0 rise=6
meas tran s_fall1 when od=0 fall=6
meas tran s_rise2 when od=0 rise=10
let speriod = (s_rise2-s_rise1)/4
if s_fall1 > s_rise1
  let shigh_time = s_fall1-s_rise1
else
  let shigh_time = s_fall1-s_rise1+speriod
end
let duty_q3_pct = 100*shigh_time/speriod

echo "fout_mhz = $fout_mhz"
echo "duty_pct = $duty_pct"
echo "duty_q3_pct = $&duty_q3_pct"
echo "swing_mv = $swing_mv"
echo "rise_20_80_ps = $rise_20_80_ps"
echo "idd_ua = $idd_ua"
echo "idd_static_ua = $idd_static_ua"
echo "power_mw = $power_mw"
echo "cin_low_ff = $cin_low_ff"
echo "cin_high_ff = $cin_high_ff"
.endc
.end

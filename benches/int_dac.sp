int_dac output current against code, and its gate filter
.include ../analog/int_dac.sp

.option method=trap
.param iband=50u

* SUPPLY
Vdd vdd 0 {vdd}

* BAND CURRENT COPY
* A sink of iband (50 uA unless swept) sets a pfet diode, and its mirror plays the vtoi copy output.
Vhold hold_drive 0 0
Xr_hold hold_drive hold 0 sky130_fd_pr__res_high_po w=1 l=10
Iset pset 0 dc {iband} ac 1
Xset_diode pset pset vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
Xset_out set_out pset vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
Vm_iband set_out iband_copy 0

* CODE BITS
Vc0 c0_drive 0 0
Vc1 c1_drive 0 0
Vc2 c2_drive 0 0
Vc3 c3_drive 0 0
Vc4 c4_drive 0 0
Vc5 c5_drive 0 0
Vc6 c6_drive 0 0
Vu0 u0_drive 0 0
Vu1 u1_drive 0 0
Vu2 u2_drive 0 0
Vu3 u3_drive 0 0
Vu4 u4_drive 0 0
Vu5 u5_drive 0 0
Vu6 u6_drive 0 0
Xr_c0 c0_drive c0 0 sky130_fd_pr__res_high_po w=1 l=10
Xr_c1 c1_drive c1 0 sky130_fd_pr__res_high_po w=1 l=10
Xr_c2 c2_drive c2 0 sky130_fd_pr__res_high_po w=1 l=10
Xr_c3 c3_drive c3 0 sky130_fd_pr__res_high_po w=1 l=10
Xr_c4 c4_drive c4 0 sky130_fd_pr__res_high_po w=1 l=10
Xr_c5 c5_drive c5 0 sky130_fd_pr__res_high_po w=1 l=10
Xr_c6 c6_drive c6 0 sky130_fd_pr__res_high_po w=1 l=10
Xr_u0 u0_drive u0 0 sky130_fd_pr__res_high_po w=1 l=10
Xr_u1 u1_drive u1 0 sky130_fd_pr__res_high_po w=1 l=10
Xr_u2 u2_drive u2 0 sky130_fd_pr__res_high_po w=1 l=10
Xr_u3 u3_drive u3 0 sky130_fd_pr__res_high_po w=1 l=10
Xr_u4 u4_drive u4 0 sky130_fd_pr__res_high_po w=1 l=10
Xr_u5 u5_drive u5 0 sky130_fd_pr__res_high_po w=1 l=10
Xr_u6 u6_drive u6 0 sky130_fd_pr__res_high_po w=1 l=10

Xdut c0 c1 c2 c3 c4 c5 c6 u0 u1 u2 u3 u4 u5 u6 hold iband_copy iout vdd_dut 0 int_dac
Vm_dut vdd vdd_dut 0

* LOAD
* vtoi fast tail diode, with the proportional pair's share at balance
Vm_iout iout load 0
Iprop vdd load 22u
Xload load load 0 0 sky130_fd_pr__nfet_01v8 w=19.5 l=3 nf=2 ad=2.8275 as=5.655 pd=20.08 ps=40.16

.control
set num_threads=1

* CODE 0
op
let supply_v = v(vdd)
set high = $&supply_v
let iband_ua = i(vm_iband)*1e6
let copy_v = v(iband_copy)
let iint_code0_ua = i(vm_iout)*1e6
set code0 = $&iint_code0_ua
echo "iband_ua = $&iband_ua"
echo "iband_copy_node_v = $&copy_v"
echo "iint_code0_ua = $&iint_code0_ua"

* CODE 1
alter vc0 dc = $high
alter vc1 dc = 0
alter vc2 dc = 0
alter vc3 dc = 0
alter vc4 dc = 0
alter vc5 dc = 0
alter vc6 dc = 0
alter vu0 dc = 0
alter vu1 dc = 0
alter vu2 dc = 0
alter vu3 dc = 0
alter vu4 dc = 0
alter vu5 dc = 0
alter vu6 dc = 0
op
let iint_code1_ua = i(vm_iout)*1e6
set code1 = $&iint_code1_ua
echo "iint_code1_ua = $&iint_code1_ua"

* CODE 127
alter vc0 dc = $high
alter vc1 dc = $high
alter vc2 dc = $high
alter vc3 dc = $high
alter vc4 dc = $high
alter vc5 dc = $high
alter vc6 dc = $high
alter vu0 dc = 0
alter vu1 dc = 0
alter vu2 dc = 0
alter vu3 dc = 0
alter vu4 dc = 0
alter vu5 dc = 0
alter vu6 dc = 0
op
let iint_code127_ua = i(vm_iout)*1e6
set code127 = $&iint_code127_ua
echo "iint_code127_ua = $&iint_code127_ua"

* CODE 128
alter vc0 dc = 0
alter vc1 dc = 0
alter vc2 dc = 0
alter vc3 dc = 0
alter vc4 dc = 0
alter vc5 dc = 0
alter vc6 dc = 0
alter vu0 dc = $high
alter vu1 dc = 0
alter vu2 dc = 0
alter vu3 dc = 0
alter vu4 dc = 0
alter vu5 dc = 0
alter vu6 dc = 0
op
let iint_code128_ua = i(vm_iout)*1e6
set code128 = $&iint_code128_ua
echo "iint_code128_ua = $&iint_code128_ua"

* CODE 512
alter vc0 dc = 0
alter vc1 dc = 0
alter vc2 dc = 0
alter vc3 dc = 0
alter vc4 dc = 0
alter vc5 dc = 0
alter vc6 dc = 0
alter vu0 dc = $high
alter vu1 dc = $high
alter vu2 dc = $high
alter vu3 dc = $high
alter vu4 dc = 0
alter vu5 dc = 0
alter vu6 dc = 0
op
let iint_code512_ua = i(vm_iout)*1e6
set code512 = $&iint_code512_ua
echo "iint_code512_ua = $&iint_code512_ua"

* CODE 1023
alter vc0 dc = $high
alter vc1 dc = $high
alter vc2 dc = $high
alter vc3 dc = $high
alter vc4 dc = $high
alter vc5 dc = $high
alter vc6 dc = $high
alter vu0 dc = $high
alter vu1 dc = $high
alter vu2 dc = $high
alter vu3 dc = $high
alter vu4 dc = $high
alter vu5 dc = $high
alter vu6 dc = $high
op
let iint_code1023_ua = i(vm_iout)*1e6
let iband_full_ua = i(vm_iband)*1e6
let iout_v = v(iout)
let supply_ua = i(vm_dut)*1e6
set code1023 = $&iint_code1023_ua
set band1023 = $&iband_full_ua
echo "iint_code1023_ua = $&iint_code1023_ua"
echo "iout_code1023_node_v = $&iout_v"
echo "idd_dut_code1023_ua = $&supply_ua"

* LINEARITY
let lsb_ua = ($code1023 - $code0)/1023
let gain_pct = ($code1023/(1.12*$band1023) - 1)*100
let dnl_127_128_lsb = ($code128 - $code127)/lsb_ua - 1
let dnl_0_1_lsb = ($code1 - $code0)/lsb_ua - 1
let inl_512_lsb = ($code512 - $code0)/lsb_ua - 512
let lsb_na = lsb_ua*1000
echo "lsb_na = $&lsb_na"
echo "full_scale_error_pct = $&gain_pct"
echo "dnl_127_128_lsb = $&dnl_127_128_lsb"
echo "dnl_0_1_lsb = $&dnl_0_1_lsb"
echo "inl_512_lsb = $&inl_512_lsb"

* GATE FILTER, HELD AND BYPASSED
ac dec 40 10 100meg
let gain = mag(i(vm_iout))
meas ac gain_low find gain at=10
let target = gain_low/sqrt(2)
meas ac pole_hz when gain=target fall=1
let filter_pole_khz = pole_hz/1e3
echo "filter_pole_khz = $&filter_pole_khz"
alter vhold dc = $high
ac dec 40 10 100meg
let gain_bypass = mag(i(vm_iout))
meas ac bypass_low find gain_bypass at=10
let target_bypass = bypass_low/sqrt(2)
meas ac bypass_hz when gain_bypass=target_bypass fall=1
let bypass_pole_mhz = bypass_hz/1e6
echo "bypass_pole_mhz = $&bypass_pole_mhz"
.endc
.end

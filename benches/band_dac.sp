band_dac output current against code
.include ../analog/band_dac.sp

.option method=trap

* SUPPLY
Vdd vdd 0 {vdd}

* REFERENCE CURRENT
* A 20 uA sink sets a pfet diode, and its mirror plays the bias_gen output.
Iset pref 0 20u
Xref_diode pref pref vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=4 m=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
Xref_out ref_out pref vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=4 m=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
Vm_iref ref_out iref 0

* CODE BITS
Vb0 b0_drive 0 0
Vb1 b1_drive 0 0
Vb2 b2_drive 0 0
Vb3 b3_drive 0 0
Vb4 b4_drive 0 0
Xr_b0 b0_drive b0 0 sky130_fd_pr__res_high_po w=1 l=10
Xr_b1 b1_drive b1 0 sky130_fd_pr__res_high_po w=1 l=10
Xr_b2 b2_drive b2 0 sky130_fd_pr__res_high_po w=1 l=10
Xr_b3 b3_drive b3 0 sky130_fd_pr__res_high_po w=1 l=10
Xr_b4 b4_drive b4 0 sky130_fd_pr__res_high_po w=1 l=10

Xdut b0 b1 b2 b3 b4 iref iout vdd 0 band_dac

* LOAD
* vtoi band diode
Vm_iout load iout 0
Xload load load vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58

.control
set num_threads=1

* CODE 0
op
let supply_v = v(vdd)
set high = $&supply_v
let iref_ua = i(vm_iref)*1e6
let iband_code0_ua = i(vm_iout)*1e6
let iout_v = v(iout)
let ref_v = v(iref)
let vov = @m.xdut.xref.msky130_fd_pr__nfet_01v8[vgs] - @m.xdut.xref.msky130_fd_pr__nfet_01v8[vth]
let ref_area_fom = 10*5*20*vov*vov
let out_area_fom = 11*5*20*vov*vov
set code0 = $&iband_code0_ua
echo "iref_ua = $&iref_ua"
echo "iref_node_v = $&ref_v"
echo "iref_vov_v = $&vov"
echo "ref_wlvov2_um2v2 = $&ref_area_fom"
echo "out_code0_wlvov2_um2v2 = $&out_area_fom"
echo "iout_code0_node_v = $&iout_v"
echo "iband_code0_ua = $&iband_code0_ua"

* CODE 1
alter vb0 dc = $high
op
let iband_code1_ua = i(vm_iout)*1e6
set code1 = $&iband_code1_ua
echo "iband_code1_ua = $&iband_code1_ua"

* CODE 15
alter vb1 dc = $high
alter vb2 dc = $high
alter vb3 dc = $high
op
let iband_code15_ua = i(vm_iout)*1e6
set code15 = $&iband_code15_ua
echo "iband_code15_ua = $&iband_code15_ua"

* CODE 16
alter vb0 dc = 0
alter vb1 dc = 0
alter vb2 dc = 0
alter vb3 dc = 0
alter vb4 dc = $high
op
let iband_code16_ua = i(vm_iout)*1e6
set code16 = $&iband_code16_ua
echo "iband_code16_ua = $&iband_code16_ua"

* CODE 31
alter vb0 dc = $high
alter vb1 dc = $high
alter vb2 dc = $high
alter vb3 dc = $high
op
let iband_code31_ua = i(vm_iout)*1e6
let iout_v = v(iout)
echo "iband_code31_ua = $&iband_code31_ua"
echo "iout_code31_node_v = $&iout_v"

* STEPS
let step_0_1_pct = ($code1 - $code0)/$code0*100
let step_15_16_pct = ($code16 - $code15)/$code15*100
let step_avg_ua = (iband_code31_ua - $code0)/31
let dnl_15_16_lsb = ($code16 - $code15)/step_avg_ua - 1
let unit_ua = $code0/11
echo "step_0_1_pct = $&step_0_1_pct"
echo "step_15_16_pct = $&step_15_16_pct"
echo "step_avg_ua = $&step_avg_ua"
echo "unit_from_code0_ua = $&unit_ua"
echo "dnl_15_16_lsb = $&dnl_15_16_lsb"
.endc
.end

bias_gen outputs, supply current, temperature drift and start-up
.include ../analog/bias_gen.sp

.option method=trap

* SUPPLY AND ENABLE
Vdd vdd 0 dc {vdd} pwl(0 0 2u {vdd})
Ven en_drive 0 dc {vdd} pwl(0 0 2u {vdd})
Xr_en en_drive en 0 sky130_fd_pr__res_high_po w=1 l=30

Xdut en iband_ref iprop_ref idbl0 idbl1 itap0 itap1 itap2 itap3 ibuf irep vdd 0 bias_gen

* RECEIVING DIODES
Vm_iband_ref iband_ref r_iband_ref 0
Vm_iprop_ref iprop_ref r_iprop_ref 0
Vm_idbl0 idbl0 r_idbl0 0
Vm_idbl1 idbl1 r_idbl1 0
Vm_itap0 itap0 r_itap0 0
Vm_itap1 itap1 r_itap1 0
Vm_itap2 itap2 r_itap2 0
Vm_itap3 itap3 r_itap3 0
Vm_ibuf ibuf r_ibuf 0
Vm_irep irep r_irep 0
Xd_iband_ref r_iband_ref r_iband_ref 0 0 sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xd_iprop_ref r_iprop_ref r_iprop_ref 0 0 sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xd_idbl0 r_idbl0 r_idbl0 0 0 sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xd_idbl1 r_idbl1 r_idbl1 0 0 sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xd_itap0 r_itap0 r_itap0 0 0 sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xd_itap1 r_itap1 r_itap1 0 0 sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xd_itap2 r_itap2 r_itap2 0 0 sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xd_itap3 r_itap3 r_itap3 0 0 sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xd_ibuf r_ibuf r_ibuf 0 0 sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xd_irep r_irep r_irep 0 0 sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

.control
set num_threads=1

* OPERATING POINT
op
let iband_ref_ua = i(vm_iband_ref)*1e6
let iprop_ref_ua = i(vm_iprop_ref)*1e6
let idbl0_ua = i(vm_idbl0)*1e6
let idbl1_ua = i(vm_idbl1)*1e6
let itap0_ua = i(vm_itap0)*1e6
let itap1_ua = i(vm_itap1)*1e6
let itap2_ua = i(vm_itap2)*1e6
let itap3_ua = i(vm_itap3)*1e6
let ibuf_ua = i(vm_ibuf)*1e6
let irep_ua = i(vm_irep)*1e6
let idd_ua = -i(vdd)*1e6
let v_iband_ref = v(iband_ref)
let v_core_n = v(xdut.vn)
let v_mirror_gate = v(xdut.vg)
let v_startup = v(xdut.su)
let follower_vds = v(xdut.vc) - v(xdut.ca)
let supply_v = v(vdd)
set supply = $&supply_v
echo "iband_ref_ua = $&iband_ref_ua"
echo "iprop_ref_ua = $&iprop_ref_ua"
echo "idbl0_ua = $&idbl0_ua"
echo "idbl1_ua = $&idbl1_ua"
echo "itap0_ua = $&itap0_ua"
echo "itap1_ua = $&itap1_ua"
echo "itap2_ua = $&itap2_ua"
echo "itap3_ua = $&itap3_ua"
echo "ibuf_ua = $&ibuf_ua"
echo "irep_ua = $&irep_ua"
echo "idd_ua = $&idd_ua"
echo "iband_ref_node_v = $&v_iband_ref"
echo "core_gate_v = $&v_core_n"
echo "mirror_gate_v = $&v_mirror_gate"
echo "startup_node_v = $&v_startup"
echo "ctat_follower_vds_v = $&follower_vds"

* OUTPUT COMPLIANCE
* The receiving diodes in the blocks sit between 0.5 and 0.9 V, so the output current is compared at both ends.
alter vm_iband_ref dc = -0.35
op
let iband_low_ua = i(vm_iband_ref)*1e6
let v_low = v(iband_ref)
echo "iband_ref_low_node_v = $&v_low"
echo "iband_ref_low_node_ua = $&iband_low_ua"
alter vm_iband_ref dc = 0.05
op
let iband_high_ua = i(vm_iband_ref)*1e6
let v_high = v(iband_ref)
echo "iband_ref_high_node_v = $&v_high"
echo "iband_ref_high_node_ua = $&iband_high_ua"
alter vm_iband_ref dc = 0

* DISABLED
alter ven dc = 0
op
let idd_off_ua = -i(vdd)*1e6
let iband_off_na = i(vm_iband_ref)*1e9
let ibuf_off_na = i(vm_ibuf)*1e9
echo "idd_off_ua = $&idd_off_ua"
echo "iband_ref_off_na = $&iband_off_na"
echo "ibuf_off_na = $&ibuf_off_na"
alter ven dc = $supply

* TEMPERATURE DRIFT
dc temp -40 125 5
let iband_t = i(vm_iband_ref)*1e6
meas dc iband_ref_m40c_ua find iband_t at=-40
meas dc iband_ref_27c_ua find iband_t at=27
meas dc iband_ref_125c_ua find iband_t at=125
let tc_ppm = (iband_ref_125c_ua - iband_ref_m40c_ua)/iband_ref_27c_ua/165*1e6
echo "iband_ref_tc_ppm_per_k = $&tc_ppm"

* START-UP FROM SUPPLY RAMP
tran 20n 20u
let iband_tr = i(vm_iband_ref)*1e6
meas tran startup_iband_ref_ua find iband_tr at=19.5u
let target = 0.9*startup_iband_ref_ua
meas tran startup_time when iband_tr=target rise=1
let startup_us = startup_time*1e6
echo "startup_time_us = $&startup_us"
.endc
.end

delay_cell stage delay and swing
.include ../analog/ring_tail.sp
.include ../analog/delay_cell.sp
.include ../analog/replica_bias.sp
.include ../analog/vtoi.sp

.option method=trap

* SUPPLIES
Vdd vdd 0 {vdd}
Vdut vdd_dut 0 {vdd}

* BIAS
* Band current of code 16 at mid integral code, and the replica's fixed bias
Iband iband 0 56u
Iint vdd vbn 30u
Irep vdd irep 20u
Vhold hold 0 0
Xvtoi iband icopy icp vprop vprop_ref hold vbb vbn vdd 0 vtoi
Xcopy icopy icopy 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xpump icp icp 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xref_top vdd vprop_ref 0 sky130_fd_pr__res_high_po_0p35 l=20
Xref_bottom vprop_ref 0 0 sky130_fd_pr__res_high_po_0p35 l=20
Xprop vprop_ref vprop 0 sky130_fd_pr__res_high_po_0p35 l=10
Xreplica vbb vbn irep vbp vdd 0 replica_bias

* DIFFERENTIAL DRIVE
* 600 MHz, vdd down to vdd - 0.45 V, 60 ps edges, through 1 kOhm
Vsrc_p src_p 0 PULSE({vdd} {vdd-0.45} 0.2n 60p 60p 773p 1.667n)
Vsrc_n src_n 0 PULSE({vdd-0.45} {vdd} 0.2n 60p 60p 773p 1.667n)
Xsrc_p src_p inp 0 sky130_fd_pr__res_high_po_0p35 l=1
Xsrc_n src_n inn 0 sky130_fd_pr__res_high_po_0p35 l=1

* DEVICE UNDER TEST AND LOAD STAGE
Xdut inp inn outp outn vbp vbb vbn vdd_dut 0 delay_cell
Xload outp outn loadp loadn vbp vbb vbn vdd 0 delay_cell
Cw_loadp loadp 0 10f
Cw_loadn loadn 0 10f

.control
set num_threads=1
tran 2p 8n
let din = v(inp) - v(inn)
let dout = v(outp) - v(outn)
let tin = -1
let tout = -1
let high = -1
let low = -1
let itail = -1
meas tran tin when din=0 rise=3
meas tran tout when dout=0 rise=3
meas tran high max v(outp) from=4n to=8n
meas tran low min v(outp) from=4n to=8n
meas tran itail avg i(Vdut) from=4n to=8n
let delay_ps = (tout - tin)*1e12
let swing_mv = (high - low)*1e3
let tail_ua = -itail*1e6
let vbp_v = v(vbp)[length(v(vbp))-1]
let vbn_v = v(vbn)[length(v(vbn))-1]
echo "delay_ps = $&delay_ps"
echo "swing_mv = $&swing_mv"
echo "tail_ua = $&tail_ua"
echo "vbp_v = $&vbp_v"
echo "vbn_v = $&vbn_v"
.endc
.end

Charge pump currents, up and down matching, loop resistor and gain from icp_ref
.include ../analog/cp_filter.sp

.option method=trap

* SUPPLY
Vdd vdd 0 {vdd}

* REFERENCE CURRENTS
XMp_ref_diode nref nref vdd vdd sky130_fd_pr__pfet_01v8 w=32 l=1 ad=9.28 as=9.28 pd=64.58 ps=64.58
Xr_ref nref 0 0 sky130_fd_pr__res_high_po w=1 l=100
* the up and down pumps' icp_ref currents are sensed, for the pump's gain from icp_ref
XMp_icp_up icp_up_src nref vdd vdd sky130_fd_pr__pfet_01v8 w=32 l=1 ad=9.28 as=9.28 pd=64.58 ps=64.58
Vsense_icp_up icp_up_src icp_up 0
XMp_iprop_up iprop_up nref vdd vdd sky130_fd_pr__pfet_01v8 w=32 l=1 ad=9.28 as=9.28 pd=64.58 ps=64.58
XMp_icp_dn icp_dn_src nref vdd vdd sky130_fd_pr__pfet_01v8 w=32 l=1 ad=9.28 as=9.28 pd=64.58 ps=64.58
Vsense_icp_dn icp_dn_src icp_dn 0
XMp_iprop_dn iprop_dn nref vdd vdd sky130_fd_pr__pfet_01v8 w=32 l=1 ad=9.28 as=9.28 pd=64.58 ps=64.58
XMp_icp_off icp_off nref vdd vdd sky130_fd_pr__pfet_01v8 w=32 l=1 ad=9.28 as=9.28 pd=64.58 ps=64.58
XMp_iprop_off iprop_off nref vdd vdd sky130_fd_pr__pfet_01v8 w=32 l=1 ad=9.28 as=9.28 pd=64.58 ps=64.58

* STATIC LEVELS
Vlow_src low_src 0 {vdd}
Vhigh_src high_src 0 0
Xdrv_static_high high_src 0 0 vdd vdd static_high sky130_fd_sc_hd__inv_2
Xdrv_static_low low_src 0 0 vdd vdd static_low sky130_fd_sc_hd__inv_2

* STATIC PUMPS
* vprop of each is forced to the same voltage, so the resistor current is common and cancels
* vprop_ref is forced too because the buffer output moves with the dump current, which would shift
* the resistor current between instances
Xcp_up static_high static_low static_low icp_up iprop_up vprop_up ref_force vdd 0 cp_filter
Xcp_dn static_low static_high static_low icp_dn iprop_dn vprop_dn ref_force vdd 0 cp_filter
Xcp_off static_low static_low static_low icp_off iprop_off vprop_off ref_force vdd 0 cp_filter
Vref_force ref_force 0 {vdd/2}
Vforce force_mid 0 {vdd/2}
Vstep force force_mid 0
Vsense_up force vprop_up 0
Vsense_dn force vprop_dn 0
Vsense_off force vprop_off 0

.control
set num_threads=1

* PUMP CURRENTS
* Currents into each vprop pin at mid-rail and at 0.2 V either side. The pump has one ratio for every
* mode, so the row's N = 12 figure is the gain at any N.
dc Vstep -0.2 0.2 0.2
let i_up = -i(Vsense_up) + i(Vsense_off)
let i_dn = i(Vsense_dn) - i(Vsense_off)
let mismatch = (i_up - i_dn)/((i_up + i_dn)/2)*100
let r_prop = 0.4/(i(Vsense_off)[2] - i(Vsense_off)[0])
let iup_ua = i_up[1]*1e6
let idn_ua = i_dn[1]*1e6
let mismatch_pct = mismatch[1]
let mismatch_low_pct = mismatch[0]
let mismatch_high_pct = mismatch[2]
let r_prop_kohm = r_prop/1e3
* The pump's gain from icp_ref is the mirror ratio of its units, the mean of the up and down pumps'
let pump_gain_n12 = (i_up[1]/i(Vsense_icp_up)[1] + i_dn[1]/i(Vsense_icp_dn)[1])/2
echo "pump_gain_n12 = $&pump_gain_n12"
echo "iup_ua = $&iup_ua"
echo "idn_ua = $&idn_ua"
echo "mismatch_pct = $&mismatch_pct"
echo "mismatch_low_pct = $&mismatch_low_pct"
echo "mismatch_high_pct = $&mismatch_high_pct"
echo "r_prop_kohm = $&r_prop_kohm"

.endc
.end

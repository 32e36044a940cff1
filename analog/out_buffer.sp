.subckt out_buffer inp inn t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 ibias clk_out vdd vss

* BIAS
XMbias ibias ibias vss vss sky130_fd_pr__nfet_01v8 W=10 L=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ long L for matching

* AC COUPLING
* The MIM model adds 0.15 um to each side at 2 fF/um2, so 9 um square gives about 170 fF. The DC loop
* through the feedback resistor settles the inputs after a code step with a time constant near 1.4 ns
* at tt. With smaller caps it settled faster but overshot, by 1.5% of duty for one cycle at 105 fF.
XCcouple_p inp in_p sky130_fd_pr__cap_mim_m3_1 w=9 l=9 $ about 170 fF, no overshoot after a trim step
XCcouple_n inn in_n sky130_fd_pr__cap_mim_m3_1 w=9 l=9 $ as XCcouple_p

* SELF-BIASED INVERTERS
* Each inverter holds its input at its own threshold through the feedback resistor, so its threshold
* mismatch does not reach the duty. The mean of convert equals the DC level at in_p, so a current
* drawn from in_p lowers the mean of convert by that current times the resistor, and the duty with it.
XMself_p_n convert in_p vss vss sky130_fd_pr__nfet_01v8_lvt W=3 L=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ lvt for gain at ss, -40 C, 1.71 V
XMself_p_p convert in_p vdd vdd sky130_fd_pr__pfet_01v8_lvt W=7.5 L=0.35 ad=2.175 as=2.175 pd=15.58 ps=15.58 $ lvt minimum L
XMself_n_n convert_b in_n vss vss sky130_fd_pr__nfet_01v8_lvt W=3 L=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ as XMself_p_n
XMself_n_p convert_b in_n vdd vdd sky130_fd_pr__pfet_01v8_lvt W=7.5 L=0.35 ad=2.175 as=2.175 pd=15.58 ps=15.58 $ as XMself_p_p
XRfeedback_p convert in_p vss sky130_fd_pr__res_high_po w=0.35 l=30 $ about 31 kOhm, sets the trim step with the unit current
XRfeedback_n convert_b in_n vss sky130_fd_pr__res_high_po w=0.35 l=30 $ as XRfeedback_p

* DUTY TRIM UNITS
* Each unit draws its current from in_n while its bit is high and from in_p while it is low, so no unit
* ever stops, the common current on the two inputs stays at 31 units, and only the difference moves
* the duty. A higher code lengthens the high time of clk_out. Both sides switch through nfets, the in_p
* side from a local inverse of the bit, so the two gate edges kick the unit node in opposite directions.
* With a pfet on the in_p side the unit node fell on a falling bit, and its recharge from in_p put one
* cycle 5% of duty out on an 8-unit step. Each bit and its inverse also drive an nfet with
* drain and source on the other input, so the gate charge on in_n and in_p matches.
* The units are 4.8 um long, 0.64 of the 3 um units' current, so a code moves the duty by about 0.5%
* with the doubler driving at tt. Half the current took the room under 3.1% at every corner, and an
* 8-unit step then overshot by 1.17% of duty, because the inputs' first-cycle jump keeps its size.
XMswitch0 in_n t0 unit0 vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum switch
XMsteer0 in_p bar0 unit0 vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XMswitch0
XMinvert0_n bar0 t0 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, local inverse of t0
XMinvert0_p bar0 t0 vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMcancel0_n in_n bar0 in_n vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XMswitch0, gate charge to match XMsteer0
XMcancel0_p in_p t0 in_p vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XMswitch0, gate charge to match XMswitch0
XMunit0 unit0 ibias vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=4.8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ about 0.24 uA, 0.36% of duty at tt, for 3.1% room at ff_cold
XMswitch1 in_n t1 unit1 vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMsteer1 in_p bar1 unit1 vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMinvert1_n bar1 t1 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMinvert1_p bar1 t1 vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMcancel1_n in_n bar1 in_n vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMcancel1_p in_p t1 in_p vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMunit1 unit1 ibias vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=4.8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMswitch2 in_n t2 unit2 vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMsteer2 in_p bar2 unit2 vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMinvert2_n bar2 t2 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMinvert2_p bar2 t2 vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMcancel2_n in_n bar2 in_n vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMcancel2_p in_p t2 in_p vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMunit2 unit2 ibias vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=4.8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMswitch3 in_n t3 unit3 vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMsteer3 in_p bar3 unit3 vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMinvert3_n bar3 t3 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMinvert3_p bar3 t3 vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMcancel3_n in_n bar3 in_n vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMcancel3_p in_p t3 in_p vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMunit3 unit3 ibias vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=4.8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMswitch4 in_n t4 unit4 vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMsteer4 in_p bar4 unit4 vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMinvert4_n bar4 t4 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMinvert4_p bar4 t4 vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMcancel4_n in_n bar4 in_n vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMcancel4_p in_p t4 in_p vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMunit4 unit4 ibias vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=4.8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMswitch5 in_n t5 unit5 vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMsteer5 in_p bar5 unit5 vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMinvert5_n bar5 t5 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMinvert5_p bar5 t5 vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMcancel5_n in_n bar5 in_n vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMcancel5_p in_p t5 in_p vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMunit5 unit5 ibias vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=4.8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMswitch6 in_n t6 unit6 vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMsteer6 in_p bar6 unit6 vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMinvert6_n bar6 t6 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMinvert6_p bar6 t6 vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMcancel6_n in_n bar6 in_n vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMcancel6_p in_p t6 in_p vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMunit6 unit6 ibias vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=4.8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMswitch7 in_n t7 unit7 vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMsteer7 in_p bar7 unit7 vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMinvert7_n bar7 t7 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMinvert7_p bar7 t7 vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMcancel7_n in_n bar7 in_n vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMcancel7_p in_p t7 in_p vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMunit7 unit7 ibias vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=4.8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMswitch8 in_n t8 unit8 vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMsteer8 in_p bar8 unit8 vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMinvert8_n bar8 t8 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMinvert8_p bar8 t8 vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMcancel8_n in_n bar8 in_n vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMcancel8_p in_p t8 in_p vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMunit8 unit8 ibias vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=4.8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMswitch9 in_n t9 unit9 vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMsteer9 in_p bar9 unit9 vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMinvert9_n bar9 t9 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMinvert9_p bar9 t9 vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMcancel9_n in_n bar9 in_n vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMcancel9_p in_p t9 in_p vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMunit9 unit9 ibias vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=4.8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMswitch10 in_n t10 unit10 vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMsteer10 in_p bar10 unit10 vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMinvert10_n bar10 t10 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMinvert10_p bar10 t10 vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMcancel10_n in_n bar10 in_n vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMcancel10_p in_p t10 in_p vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMunit10 unit10 ibias vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=4.8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMswitch11 in_n t11 unit11 vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMsteer11 in_p bar11 unit11 vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMinvert11_n bar11 t11 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMinvert11_p bar11 t11 vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMcancel11_n in_n bar11 in_n vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMcancel11_p in_p t11 in_p vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMunit11 unit11 ibias vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=4.8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMswitch12 in_n t12 unit12 vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMsteer12 in_p bar12 unit12 vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMinvert12_n bar12 t12 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMinvert12_p bar12 t12 vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMcancel12_n in_n bar12 in_n vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMcancel12_p in_p t12 in_p vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMunit12 unit12 ibias vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=4.8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMswitch13 in_n t13 unit13 vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMsteer13 in_p bar13 unit13 vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMinvert13_n bar13 t13 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMinvert13_p bar13 t13 vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMcancel13_n in_n bar13 in_n vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMcancel13_p in_p t13 in_p vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMunit13 unit13 ibias vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=4.8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMswitch14 in_n t14 unit14 vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMsteer14 in_p bar14 unit14 vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMinvert14_n bar14 t14 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMinvert14_p bar14 t14 vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMcancel14_n in_n bar14 in_n vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMcancel14_p in_p t14 in_p vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMunit14 unit14 ibias vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=4.8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMswitch15 in_n t15 unit15 vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMsteer15 in_p bar15 unit15 vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMinvert15_n bar15 t15 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMinvert15_p bar15 t15 vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMcancel15_n in_n bar15 in_n vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMcancel15_p in_p t15 in_p vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMunit15 unit15 ibias vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=4.8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMswitch16 in_n t16 unit16 vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMsteer16 in_p bar16 unit16 vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMinvert16_n bar16 t16 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMinvert16_p bar16 t16 vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMcancel16_n in_n bar16 in_n vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMcancel16_p in_p t16 in_p vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMunit16 unit16 ibias vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=4.8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMswitch17 in_n t17 unit17 vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMsteer17 in_p bar17 unit17 vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMinvert17_n bar17 t17 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMinvert17_p bar17 t17 vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMcancel17_n in_n bar17 in_n vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMcancel17_p in_p t17 in_p vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMunit17 unit17 ibias vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=4.8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMswitch18 in_n t18 unit18 vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMsteer18 in_p bar18 unit18 vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMinvert18_n bar18 t18 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMinvert18_p bar18 t18 vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMcancel18_n in_n bar18 in_n vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMcancel18_p in_p t18 in_p vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMunit18 unit18 ibias vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=4.8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMswitch19 in_n t19 unit19 vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMsteer19 in_p bar19 unit19 vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMinvert19_n bar19 t19 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMinvert19_p bar19 t19 vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMcancel19_n in_n bar19 in_n vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMcancel19_p in_p t19 in_p vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMunit19 unit19 ibias vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=4.8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMswitch20 in_n t20 unit20 vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMsteer20 in_p bar20 unit20 vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMinvert20_n bar20 t20 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMinvert20_p bar20 t20 vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMcancel20_n in_n bar20 in_n vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMcancel20_p in_p t20 in_p vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMunit20 unit20 ibias vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=4.8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMswitch21 in_n t21 unit21 vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMsteer21 in_p bar21 unit21 vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMinvert21_n bar21 t21 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMinvert21_p bar21 t21 vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMcancel21_n in_n bar21 in_n vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMcancel21_p in_p t21 in_p vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMunit21 unit21 ibias vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=4.8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMswitch22 in_n t22 unit22 vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMsteer22 in_p bar22 unit22 vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMinvert22_n bar22 t22 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMinvert22_p bar22 t22 vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMcancel22_n in_n bar22 in_n vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMcancel22_p in_p t22 in_p vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMunit22 unit22 ibias vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=4.8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMswitch23 in_n t23 unit23 vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMsteer23 in_p bar23 unit23 vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMinvert23_n bar23 t23 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMinvert23_p bar23 t23 vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMcancel23_n in_n bar23 in_n vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMcancel23_p in_p t23 in_p vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMunit23 unit23 ibias vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=4.8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMswitch24 in_n t24 unit24 vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMsteer24 in_p bar24 unit24 vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMinvert24_n bar24 t24 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMinvert24_p bar24 t24 vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMcancel24_n in_n bar24 in_n vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMcancel24_p in_p t24 in_p vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMunit24 unit24 ibias vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=4.8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMswitch25 in_n t25 unit25 vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMsteer25 in_p bar25 unit25 vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMinvert25_n bar25 t25 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMinvert25_p bar25 t25 vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMcancel25_n in_n bar25 in_n vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMcancel25_p in_p t25 in_p vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMunit25 unit25 ibias vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=4.8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMswitch26 in_n t26 unit26 vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMsteer26 in_p bar26 unit26 vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMinvert26_n bar26 t26 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMinvert26_p bar26 t26 vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMcancel26_n in_n bar26 in_n vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMcancel26_p in_p t26 in_p vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMunit26 unit26 ibias vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=4.8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMswitch27 in_n t27 unit27 vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMsteer27 in_p bar27 unit27 vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMinvert27_n bar27 t27 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMinvert27_p bar27 t27 vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMcancel27_n in_n bar27 in_n vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMcancel27_p in_p t27 in_p vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMunit27 unit27 ibias vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=4.8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMswitch28 in_n t28 unit28 vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMsteer28 in_p bar28 unit28 vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMinvert28_n bar28 t28 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMinvert28_p bar28 t28 vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMcancel28_n in_n bar28 in_n vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMcancel28_p in_p t28 in_p vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMunit28 unit28 ibias vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=4.8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMswitch29 in_n t29 unit29 vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMsteer29 in_p bar29 unit29 vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMinvert29_n bar29 t29 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMinvert29_p bar29 t29 vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMcancel29_n in_n bar29 in_n vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMcancel29_p in_p t29 in_p vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMunit29 unit29 ibias vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=4.8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMswitch30 in_n t30 unit30 vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMsteer30 in_p bar30 unit30 vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMinvert30_n bar30 t30 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMinvert30_p bar30 t30 vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMcancel30_n in_n bar30 in_n vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMcancel30_p in_p t30 in_p vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMunit30 unit30 ibias vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=4.8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* FIXED UNITS
XMswitch_fixed in_n vdd fixed_on vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 m=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ matches code switches
XMunit_fixed fixed_on ibias vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=4.8 m=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ two units centre the range, as six did at L=3

* TAPERED DRIVER
* The cross-coupled pair holds drive1 and drive1_b complementary, so each crossing falls between the two
* polarities' threshold errors, which have opposite signs.
XMinv1_n drive1 convert vss vss sky130_fd_pr__nfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ twice the minimum, for matching
XMinv1_p drive1 convert vdd vdd sky130_fd_pr__pfet_01v8 W=4.2 L=0.15 ad=1.218 as=1.218 pd=8.98 ps=8.98
XMinv1b_n drive1_b convert_b vss vss sky130_fd_pr__nfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as XMinv1_n
XMinv1b_p drive1_b convert_b vdd vdd sky130_fd_pr__pfet_01v8 W=4.2 L=0.15 ad=1.218 as=1.218 pd=8.98 ps=8.98 $ as XMinv1_p
XMcross_n drive1_b drive1 vss vss sky130_fd_pr__nfet_01v8 W=1.5 L=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ three quarters of inv1, or it holds at code 0
XMcross_p drive1_b drive1 vdd vdd sky130_fd_pr__pfet_01v8 W=3 L=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMcrossb_n drive1 drive1_b vss vss sky130_fd_pr__nfet_01v8 W=1.5 L=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMcrossb_p drive1 drive1_b vdd vdd sky130_fd_pr__pfet_01v8 W=3 L=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMinv2b_n drive2_b drive1_b vss vss sky130_fd_pr__nfet_01v8 W=4.5 L=0.15 ad=1.305 as=1.305 pd=9.58 ps=9.58 $ loads drive1_b as inv2 loads drive1
XMinv2b_p drive2_b drive1_b vdd vdd sky130_fd_pr__pfet_01v8 W=4.5 L=0.15 m=2 ad=1.305 as=1.305 pd=9.58 ps=9.58
XMinv2_n drive2 drive1 vss vss sky130_fd_pr__nfet_01v8 W=4.5 L=0.15 ad=1.305 as=1.305 pd=9.58 ps=9.58 $ fan-out 4
XMinv2_p drive2 drive1 vdd vdd sky130_fd_pr__pfet_01v8 W=4.5 L=0.15 m=2 ad=1.305 as=1.305 pd=9.58 ps=9.58 $ fan-out 4
XMinv3_n clk_out drive2 vss vss sky130_fd_pr__nfet_01v8 W=6 L=0.15 m=2 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ 200 fF spine
XMinv3_p clk_out drive2 vdd vdd sky130_fd_pr__pfet_01v8 W=6 L=0.15 m=6 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ rise matched to fall

* WIRE ESTIMATES
Cw_in_p in_p vss 2f $ wire estimate
Cw_in_n in_n vss 2f $ wire estimate
Cw_convert convert vss 3f $ wire estimate
Cw_convert_b convert_b vss 3f $ wire estimate
Cw_drive1_b drive1_b vss 2f $ wire estimate
Cw_drive2_b drive2_b vss 2f $ wire estimate
Cw_drive1 drive1 vss 2f $ wire estimate
Cw_drive2 drive2 vss 4f $ wire estimate
Cw_clk_out clk_out vss 5f $ wire estimate
Cw_fixed_on fixed_on vss 0.3f $ wire estimate
Cw_bar0 bar0 vss 0.3f $ wire estimate
Cw_bar1 bar1 vss 0.3f $ wire estimate
Cw_bar2 bar2 vss 0.3f $ wire estimate
Cw_bar3 bar3 vss 0.3f $ wire estimate
Cw_bar4 bar4 vss 0.3f $ wire estimate
Cw_bar5 bar5 vss 0.3f $ wire estimate
Cw_bar6 bar6 vss 0.3f $ wire estimate
Cw_bar7 bar7 vss 0.3f $ wire estimate
Cw_bar8 bar8 vss 0.3f $ wire estimate
Cw_bar9 bar9 vss 0.3f $ wire estimate
Cw_bar10 bar10 vss 0.3f $ wire estimate
Cw_bar11 bar11 vss 0.3f $ wire estimate
Cw_bar12 bar12 vss 0.3f $ wire estimate
Cw_bar13 bar13 vss 0.3f $ wire estimate
Cw_bar14 bar14 vss 0.3f $ wire estimate
Cw_bar15 bar15 vss 0.3f $ wire estimate
Cw_bar16 bar16 vss 0.3f $ wire estimate
Cw_bar17 bar17 vss 0.3f $ wire estimate
Cw_bar18 bar18 vss 0.3f $ wire estimate
Cw_bar19 bar19 vss 0.3f $ wire estimate
Cw_bar20 bar20 vss 0.3f $ wire estimate
Cw_bar21 bar21 vss 0.3f $ wire estimate
Cw_bar22 bar22 vss 0.3f $ wire estimate
Cw_bar23 bar23 vss 0.3f $ wire estimate
Cw_bar24 bar24 vss 0.3f $ wire estimate
Cw_bar25 bar25 vss 0.3f $ wire estimate
Cw_bar26 bar26 vss 0.3f $ wire estimate
Cw_bar27 bar27 vss 0.3f $ wire estimate
Cw_bar28 bar28 vss 0.3f $ wire estimate
Cw_bar29 bar29 vss 0.3f $ wire estimate
Cw_bar30 bar30 vss 0.3f $ wire estimate
Cw_unit0 unit0 vss 0.3f $ wire estimate
Cw_unit1 unit1 vss 0.3f $ wire estimate
Cw_unit2 unit2 vss 0.3f $ wire estimate
Cw_unit3 unit3 vss 0.3f $ wire estimate
Cw_unit4 unit4 vss 0.3f $ wire estimate
Cw_unit5 unit5 vss 0.3f $ wire estimate
Cw_unit6 unit6 vss 0.3f $ wire estimate
Cw_unit7 unit7 vss 0.3f $ wire estimate
Cw_unit8 unit8 vss 0.3f $ wire estimate
Cw_unit9 unit9 vss 0.3f $ wire estimate
Cw_unit10 unit10 vss 0.3f $ wire estimate
Cw_unit11 unit11 vss 0.3f $ wire estimate
Cw_unit12 unit12 vss 0.3f $ wire estimate
Cw_unit13 unit13 vss 0.3f $ wire estimate
Cw_unit14 unit14 vss 0.3f $ wire estimate
Cw_unit15 unit15 vss 0.3f $ wire estimate
Cw_unit16 unit16 vss 0.3f $ wire estimate
Cw_unit17 unit17 vss 0.3f $ wire estimate
Cw_unit18 unit18 vss 0.3f $ wire estimate
Cw_unit19 unit19 vss 0.3f $ wire estimate
Cw_unit20 unit20 vss 0.3f $ wire estimate
Cw_unit21 unit21 vss 0.3f $ wire estimate
Cw_unit22 unit22 vss 0.3f $ wire estimate
Cw_unit23 unit23 vss 0.3f $ wire estimate
Cw_unit24 unit24 vss 0.3f $ wire estimate
Cw_unit25 unit25 vss 0.3f $ wire estimate
Cw_unit26 unit26 vss 0.3f $ wire estimate
Cw_unit27 unit27 vss 0.3f $ wire estimate
Cw_unit28 unit28 vss 0.3f $ wire estimate
Cw_unit29 unit29 vss 0.3f $ wire estimate
Cw_unit30 unit30 vss 0.3f $ wire estimate
.ends

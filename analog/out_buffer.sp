.subckt out_buffer inp inn t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 ibias clk_out vdd vss

* BIAS MIRRORS
XMbias ibias ibias vss vss sky130_fd_pr__nfet_01v8 W=10 L=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ long L for matching
XMtail tail ibias vss vss sky130_fd_pr__nfet_01v8 W=10 L=1 m=10 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 200 uA pair tail
XMsink_p shift_p ibias vss vss sky130_fd_pr__nfet_01v8 W=10 L=1 m=3 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 60 uA follower bias
XMsink_n shift_n ibias vss vss sky130_fd_pr__nfet_01v8 W=10 L=1 m=3 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 60 uA follower bias

* LEVEL SHIFT
* The followers drop the input common mode by about 0.7 V. A pair driven at 1.6 V leaves its drains below
* the pfet diode voltage and the tail in triode.
XMfollow_p vdd inp shift_p vss sky130_fd_pr__nfet_01v8_lvt W=8 L=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ small input load
XMfollow_n vdd inn shift_n vss sky130_fd_pr__nfet_01v8_lvt W=8 L=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ small input load

* INPUT PAIR AND DIODE LOADS
XMpair_p diode_p shift_p tail vss sky130_fd_pr__nfet_01v8_lvt W=10 L=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ low Vgs for tail headroom
XMpair_n diode_n shift_n tail vss sky130_fd_pr__nfet_01v8_lvt W=10 L=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ low Vgs for tail headroom
XMload_p diode_p diode_p vdd vdd sky130_fd_pr__pfet_01v8 W=5 L=0.15 m=2 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ low Vsg for pair headroom
XMload_n diode_n diode_n vdd vdd sky130_fd_pr__pfet_01v8 W=5 L=0.15 m=2 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ low Vsg for pair headroom

* SINGLE-ENDED CONVERSION, BOTH POLARITIES
* convert_b is convert's mirror image, so each output edge has a twin of the other polarity that
* comes through the other mirror path and meets the opposite inverter threshold.
XMcopy_p fold diode_p vdd vdd sky130_fd_pr__pfet_01v8 W=5 L=0.15 m=2 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ unity mirror
XMfold fold fold vss vss sky130_fd_pr__nfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ fast diode
XMpull_down convert fold vss vss sky130_fd_pr__nfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unity mirror
XMpull_up convert diode_n vdd vdd sky130_fd_pr__pfet_01v8 W=5 L=0.15 m=2 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ unity mirror
XMcopy_n fold_b diode_n vdd vdd sky130_fd_pr__pfet_01v8 W=5 L=0.15 m=2 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ as XMcopy_p
XMfold_b fold_b fold_b vss vss sky130_fd_pr__nfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as XMfold
XMpull_down_b convert_b fold_b vss vss sky130_fd_pr__nfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as XMpull_down
XMpull_up_b convert_b diode_p vdd vdd sky130_fd_pr__pfet_01v8 W=5 L=0.15 m=2 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ as XMpull_up

* DUTY TRIM UNITS
* Each unit adds about 0.9 uA to diode_p, so convert falls faster and convert_b rises faster, and both keep
* clk_out high longer. The fixed units on diode_n set the duty near 50% at code 15.
* An off unit steers its current into dump rather than stopping, so its node stays near diode_p and a code
* step does not kick ibias. Units that stopped pulled their nodes to ground, and an 8-unit step then put one
* cycle 9% of duty out. The steering pfets sit in their own well on dump, because with the well on vdd an
* off unit starves and falls to about 0.2 V.
XMswitch0 diode_p t0 unit0 vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum switch
XMsteer0 dump t0 unit0 dump sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum switch, in the dump well
XMunit0 unit0 ibias vss vss sky130_fd_pr__nfet_01v8 W=1 L=2.2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ long L sets the small unit, about 0.36% of duty at tt
XMswitch1 diode_p t1 unit1 vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMsteer1 dump t1 unit1 dump sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMunit1 unit1 ibias vss vss sky130_fd_pr__nfet_01v8 W=1 L=2.2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMswitch2 diode_p t2 unit2 vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMsteer2 dump t2 unit2 dump sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMunit2 unit2 ibias vss vss sky130_fd_pr__nfet_01v8 W=1 L=2.2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMswitch3 diode_p t3 unit3 vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMsteer3 dump t3 unit3 dump sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMunit3 unit3 ibias vss vss sky130_fd_pr__nfet_01v8 W=1 L=2.2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMswitch4 diode_p t4 unit4 vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMsteer4 dump t4 unit4 dump sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMunit4 unit4 ibias vss vss sky130_fd_pr__nfet_01v8 W=1 L=2.2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMswitch5 diode_p t5 unit5 vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMsteer5 dump t5 unit5 dump sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMunit5 unit5 ibias vss vss sky130_fd_pr__nfet_01v8 W=1 L=2.2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMswitch6 diode_p t6 unit6 vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMsteer6 dump t6 unit6 dump sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMunit6 unit6 ibias vss vss sky130_fd_pr__nfet_01v8 W=1 L=2.2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMswitch7 diode_p t7 unit7 vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMsteer7 dump t7 unit7 dump sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMunit7 unit7 ibias vss vss sky130_fd_pr__nfet_01v8 W=1 L=2.2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMswitch8 diode_p t8 unit8 vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMsteer8 dump t8 unit8 dump sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMunit8 unit8 ibias vss vss sky130_fd_pr__nfet_01v8 W=1 L=2.2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMswitch9 diode_p t9 unit9 vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMsteer9 dump t9 unit9 dump sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMunit9 unit9 ibias vss vss sky130_fd_pr__nfet_01v8 W=1 L=2.2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMswitch10 diode_p t10 unit10 vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMsteer10 dump t10 unit10 dump sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMunit10 unit10 ibias vss vss sky130_fd_pr__nfet_01v8 W=1 L=2.2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMswitch11 diode_p t11 unit11 vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMsteer11 dump t11 unit11 dump sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMunit11 unit11 ibias vss vss sky130_fd_pr__nfet_01v8 W=1 L=2.2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMswitch12 diode_p t12 unit12 vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMsteer12 dump t12 unit12 dump sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMunit12 unit12 ibias vss vss sky130_fd_pr__nfet_01v8 W=1 L=2.2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMswitch13 diode_p t13 unit13 vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMsteer13 dump t13 unit13 dump sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMunit13 unit13 ibias vss vss sky130_fd_pr__nfet_01v8 W=1 L=2.2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMswitch14 diode_p t14 unit14 vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMsteer14 dump t14 unit14 dump sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMunit14 unit14 ibias vss vss sky130_fd_pr__nfet_01v8 W=1 L=2.2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMswitch15 diode_p t15 unit15 vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMsteer15 dump t15 unit15 dump sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMunit15 unit15 ibias vss vss sky130_fd_pr__nfet_01v8 W=1 L=2.2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMswitch16 diode_p t16 unit16 vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMsteer16 dump t16 unit16 dump sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMunit16 unit16 ibias vss vss sky130_fd_pr__nfet_01v8 W=1 L=2.2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMswitch17 diode_p t17 unit17 vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMsteer17 dump t17 unit17 dump sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMunit17 unit17 ibias vss vss sky130_fd_pr__nfet_01v8 W=1 L=2.2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMswitch18 diode_p t18 unit18 vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMsteer18 dump t18 unit18 dump sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMunit18 unit18 ibias vss vss sky130_fd_pr__nfet_01v8 W=1 L=2.2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMswitch19 diode_p t19 unit19 vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMsteer19 dump t19 unit19 dump sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMunit19 unit19 ibias vss vss sky130_fd_pr__nfet_01v8 W=1 L=2.2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMswitch20 diode_p t20 unit20 vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMsteer20 dump t20 unit20 dump sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMunit20 unit20 ibias vss vss sky130_fd_pr__nfet_01v8 W=1 L=2.2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMswitch21 diode_p t21 unit21 vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMsteer21 dump t21 unit21 dump sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMunit21 unit21 ibias vss vss sky130_fd_pr__nfet_01v8 W=1 L=2.2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMswitch22 diode_p t22 unit22 vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMsteer22 dump t22 unit22 dump sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMunit22 unit22 ibias vss vss sky130_fd_pr__nfet_01v8 W=1 L=2.2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMswitch23 diode_p t23 unit23 vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMsteer23 dump t23 unit23 dump sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMunit23 unit23 ibias vss vss sky130_fd_pr__nfet_01v8 W=1 L=2.2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMswitch24 diode_p t24 unit24 vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMsteer24 dump t24 unit24 dump sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMunit24 unit24 ibias vss vss sky130_fd_pr__nfet_01v8 W=1 L=2.2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMswitch25 diode_p t25 unit25 vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMsteer25 dump t25 unit25 dump sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMunit25 unit25 ibias vss vss sky130_fd_pr__nfet_01v8 W=1 L=2.2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMswitch26 diode_p t26 unit26 vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMsteer26 dump t26 unit26 dump sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMunit26 unit26 ibias vss vss sky130_fd_pr__nfet_01v8 W=1 L=2.2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMswitch27 diode_p t27 unit27 vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMsteer27 dump t27 unit27 dump sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMunit27 unit27 ibias vss vss sky130_fd_pr__nfet_01v8 W=1 L=2.2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMswitch28 diode_p t28 unit28 vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMsteer28 dump t28 unit28 dump sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMunit28 unit28 ibias vss vss sky130_fd_pr__nfet_01v8 W=1 L=2.2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMswitch29 diode_p t29 unit29 vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMsteer29 dump t29 unit29 dump sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMunit29 unit29 ibias vss vss sky130_fd_pr__nfet_01v8 W=1 L=2.2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMswitch30 diode_p t30 unit30 vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMsteer30 dump t30 unit30 dump sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMunit30 unit30 ibias vss vss sky130_fd_pr__nfet_01v8 W=1 L=2.2 ad=0.29 as=0.29 pd=2.58 ps=2.58

* FIXED AND DUMMY UNITS
XMswitch_fixed diode_n vdd fixed_on vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 m=19 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ matches code switches
XMsteer_fixed dump vdd fixed_on dump sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 m=19 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ matches code steering
XMunit_fixed fixed_on ibias vss vss sky130_fd_pr__nfet_01v8 W=1 L=2.2 m=19 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ four over the balance of code 15 centre the range over the corners
XMswitch_dummy diode_n vss fixed_off vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 m=12 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 31 units on each diode
XMsteer_dummy dump vss fixed_off dump sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 m=12 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ matches code steering
XMunit_dummy fixed_off ibias vss vss sky130_fd_pr__nfet_01v8 W=1 L=2.2 m=12 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 31 units on each diode

* FEEDTHROUGH CANCEL
* Each code bit also drives a pfet on diode_n, so the charge its switch and steering pfet put on diode_p
* is matched on the other diode. Without them a step of 8 bits leaves a one-cycle dip of up to 1.4% of duty.
XMcancel0 diode_n t0 diode_n vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XMsteer0, measured to cancel
XMcancel1 diode_n t1 diode_n vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMcancel2 diode_n t2 diode_n vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMcancel3 diode_n t3 diode_n vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMcancel4 diode_n t4 diode_n vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMcancel5 diode_n t5 diode_n vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMcancel6 diode_n t6 diode_n vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMcancel7 diode_n t7 diode_n vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMcancel8 diode_n t8 diode_n vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMcancel9 diode_n t9 diode_n vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMcancel10 diode_n t10 diode_n vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMcancel11 diode_n t11 diode_n vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMcancel12 diode_n t12 diode_n vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMcancel13 diode_n t13 diode_n vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMcancel14 diode_n t14 diode_n vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMcancel15 diode_n t15 diode_n vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMcancel16 diode_n t16 diode_n vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMcancel17 diode_n t17 diode_n vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMcancel18 diode_n t18 diode_n vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMcancel19 diode_n t19 diode_n vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMcancel20 diode_n t20 diode_n vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMcancel21 diode_n t21 diode_n vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMcancel22 diode_n t22 diode_n vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMcancel23 diode_n t23 diode_n vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMcancel24 diode_n t24 diode_n vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMcancel25 diode_n t25 diode_n vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMcancel26 diode_n t26 diode_n vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMcancel27 diode_n t27 diode_n vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMcancel28 diode_n t28 diode_n vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMcancel29 diode_n t29 diode_n vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMcancel30 diode_n t30 diode_n vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* DUMP
XMload_dump dump dump vdd vdd sky130_fd_pr__pfet_01v8 W=2.2 L=0.15 ad=0.638 as=0.638 pd=4.98 ps=4.98 $ density of XMload_p at code 15

* TAPERED DRIVER
* The first inverters' threshold sits on the slow convert edges, and alone it moved the mid-code duty from 43%
* to 54% over the corners. The cross-coupled pair holds drive1 and drive1_b complementary, so each crossing
* falls between the two polarities' threshold errors, which have opposite signs.
XMinv1_n drive1 convert vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ light load on convert
XMinv1_p drive1 convert vdd vdd sky130_fd_pr__pfet_01v8 W=2.1 L=0.15 ad=0.609 as=0.609 pd=4.78 ps=4.78
XMinv1b_n drive1_b convert_b vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as XMinv1_n
XMinv1b_p drive1_b convert_b vdd vdd sky130_fd_pr__pfet_01v8 W=2.1 L=0.15 ad=0.609 as=0.609 pd=4.78 ps=4.78 $ as XMinv1_p
XMcross_n drive1_b drive1 vss vss sky130_fd_pr__nfet_01v8 W=0.75 L=0.15 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 $ weaker than inv1, or it holds at code 0
XMcross_p drive1_b drive1 vdd vdd sky130_fd_pr__pfet_01v8 W=1.5 L=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMcrossb_n drive1 drive1_b vss vss sky130_fd_pr__nfet_01v8 W=0.75 L=0.15 ad=0.2175 as=0.2175 pd=2.08 ps=2.08
XMcrossb_p drive1 drive1_b vdd vdd sky130_fd_pr__pfet_01v8 W=1.5 L=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMinv2b_n drive2_b drive1_b vss vss sky130_fd_pr__nfet_01v8 W=4.5 L=0.15 ad=1.305 as=1.305 pd=9.58 ps=9.58 $ loads drive1_b as inv2 loads drive1
XMinv2b_p drive2_b drive1_b vdd vdd sky130_fd_pr__pfet_01v8 W=4.5 L=0.15 m=2 ad=1.305 as=1.305 pd=9.58 ps=9.58
XMinv2_n drive2 drive1 vss vss sky130_fd_pr__nfet_01v8 W=4.5 L=0.15 ad=1.305 as=1.305 pd=9.58 ps=9.58 $ fan-out 4
XMinv2_p drive2 drive1 vdd vdd sky130_fd_pr__pfet_01v8 W=4.5 L=0.15 m=2 ad=1.305 as=1.305 pd=9.58 ps=9.58 $ fan-out 4
XMinv3_n clk_out drive2 vss vss sky130_fd_pr__nfet_01v8 W=6 L=0.15 m=2 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ 200 fF spine
XMinv3_p clk_out drive2 vdd vdd sky130_fd_pr__pfet_01v8 W=6 L=0.15 m=6 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ rise matched to fall

* WIRE ESTIMATES
Cw_tail tail vss 2f $ wire estimate
Cw_shift_p shift_p vss 2f $ wire estimate
Cw_shift_n shift_n vss 2f $ wire estimate
Cw_diode_p diode_p vss 4f $ wire estimate
Cw_diode_n diode_n vss 4f $ wire estimate
Cw_fold fold vss 2f $ wire estimate
Cw_convert convert vss 3f $ wire estimate
Cw_fold_b fold_b vss 2f $ wire estimate
Cw_convert_b convert_b vss 3f $ wire estimate
Cw_drive1_b drive1_b vss 2f $ wire estimate
Cw_drive2_b drive2_b vss 2f $ wire estimate
Cw_drive1 drive1 vss 2f $ wire estimate
Cw_drive2 drive2 vss 4f $ wire estimate
Cw_clk_out clk_out vss 5f $ wire estimate
Cw_dump dump vss 2f $ wire estimate
Cw_fixed_on fixed_on vss 1f $ wire estimate
Cw_fixed_off fixed_off vss 1f $ wire estimate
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

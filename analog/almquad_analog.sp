.subckt almquad_analog ref_clk en hold m0 m1 b0 b1 b2 b3 b4 c0 c1 c2 c3 c4 c5 c6 u0 u1 u2 u3 u4 u5 u6 t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 chop clk_out fb early duty_high vdd vss

* CODE REGISTERS
* The codes are taken on the falling reference edge, half a period away from the logic's own edge.
Xreg_clock ref_clk vss vss vdd vdd reg_clk sky130_fd_sc_hd__inv_4 $ drives 55 flop clocks
Xreg_en reg_clk en en_q vdd vss code_regs
Xreg_hold reg_clk hold hold_q vdd vss code_regs
Xreg_m0 reg_clk m0 m0_q vdd vss code_regs
Xreg_m1 reg_clk m1 m1_q vdd vss code_regs
Xreg_b0 reg_clk b0 b0_q vdd vss code_regs
Xreg_b1 reg_clk b1 b1_q vdd vss code_regs
Xreg_b2 reg_clk b2 b2_q vdd vss code_regs
Xreg_b3 reg_clk b3 b3_q vdd vss code_regs
Xreg_b4 reg_clk b4 b4_q vdd vss code_regs
Xreg_c0 reg_clk c0 c0_q vdd vss code_regs
Xreg_c1 reg_clk c1 c1_q vdd vss code_regs
Xreg_c2 reg_clk c2 c2_q vdd vss code_regs
Xreg_c3 reg_clk c3 c3_q vdd vss code_regs
Xreg_c4 reg_clk c4 c4_q vdd vss code_regs
Xreg_c5 reg_clk c5 c5_q vdd vss code_regs
Xreg_c6 reg_clk c6 c6_q vdd vss code_regs
Xreg_u0 reg_clk u0 u0_q vdd vss code_regs
Xreg_u1 reg_clk u1 u1_q vdd vss code_regs
Xreg_u2 reg_clk u2 u2_q vdd vss code_regs
Xreg_u3 reg_clk u3 u3_q vdd vss code_regs
Xreg_u4 reg_clk u4 u4_q vdd vss code_regs
Xreg_u5 reg_clk u5 u5_q vdd vss code_regs
Xreg_u6 reg_clk u6 u6_q vdd vss code_regs
Xreg_t0 reg_clk t0 t0_q vdd vss code_regs
Xreg_t1 reg_clk t1 t1_q vdd vss code_regs
Xreg_t2 reg_clk t2 t2_q vdd vss code_regs
Xreg_t3 reg_clk t3 t3_q vdd vss code_regs
Xreg_t4 reg_clk t4 t4_q vdd vss code_regs
Xreg_t5 reg_clk t5 t5_q vdd vss code_regs
Xreg_t6 reg_clk t6 t6_q vdd vss code_regs
Xreg_t7 reg_clk t7 t7_q vdd vss code_regs
Xreg_t8 reg_clk t8 t8_q vdd vss code_regs
Xreg_t9 reg_clk t9 t9_q vdd vss code_regs
Xreg_t10 reg_clk t10 t10_q vdd vss code_regs
Xreg_t11 reg_clk t11 t11_q vdd vss code_regs
Xreg_t12 reg_clk t12 t12_q vdd vss code_regs
Xreg_t13 reg_clk t13 t13_q vdd vss code_regs
Xreg_t14 reg_clk t14 t14_q vdd vss code_regs
Xreg_t15 reg_clk t15 t15_q vdd vss code_regs
Xreg_t16 reg_clk t16 t16_q vdd vss code_regs
Xreg_t17 reg_clk t17 t17_q vdd vss code_regs
Xreg_t18 reg_clk t18 t18_q vdd vss code_regs
Xreg_t19 reg_clk t19 t19_q vdd vss code_regs
Xreg_t20 reg_clk t20 t20_q vdd vss code_regs
Xreg_t21 reg_clk t21 t21_q vdd vss code_regs
Xreg_t22 reg_clk t22 t22_q vdd vss code_regs
Xreg_t23 reg_clk t23 t23_q vdd vss code_regs
Xreg_t24 reg_clk t24 t24_q vdd vss code_regs
Xreg_t25 reg_clk t25 t25_q vdd vss code_regs
Xreg_t26 reg_clk t26 t26_q vdd vss code_regs
Xreg_t27 reg_clk t27 t27_q vdd vss code_regs
Xreg_t28 reg_clk t28 t28_q vdd vss code_regs
Xreg_t29 reg_clk t29 t29_q vdd vss code_regs
Xreg_t30 reg_clk t30 t30_q vdd vss code_regs
Xreg_chop reg_clk chop chop_q vdd vss code_regs

* BIAS, BAND AND INTEGRAL CURRENTS
Xbias en_q iband_ref iprop_ref icp_ref idbl0 idbl1 itap0 itap1 itap2 itap3 ibuf vdd vss bias_gen
Xband b0_q b1_q b2_q b3_q b4_q iband_ref iband vdd vss band_dac
Xint c0_q c1_q c2_q c3_q c4_q c5_q c6_q u0_q u1_q u2_q u3_q u4_q u5_q u6_q icopy iint vdd vss int_dac
Xvtoi iband icopy iint vprop vprop_ref vbn vdd vss vtoi

* QUADRATURE CORE
Xcore vbn idbl0 idbl1 itap0 itap1 itap2 itap3 dbl_p dbl_n tap_out vdd vss quad_core

* OUTPUT AND DUTY DETECTOR
Xbuffer dbl_p dbl_n t0_q t1_q t2_q t3_q t4_q t5_q t6_q t7_q t8_q t9_q t10_q t11_q t12_q t13_q t14_q t15_q t16_q t17_q t18_q t19_q t20_q t21_q t22_q t23_q t24_q t25_q t26_q t27_q t28_q t29_q t30_q ibuf clk_out vdd vss out_buffer
Xduty clk_out ref_clk chop_q duty_high vdd vss duty_detector

* FEEDBACK DIVIDER
Xdiv2 tap_out div2_out vdd vss div2
Xdiv456 div2_out m0_q m1_q fb vdd vss div456

* PROPORTIONAL PATH
Xpfd ref_clk fb hold_q up dn vdd vss pfd
Xcp up dn hold_q icp_ref iprop_ref vprop vprop_ref vdd vss cp_filter

* INTEGRAL PATH SAMPLER
Xsampler ref_clk fb early vdd vss bb_sampler

* WIRE ESTIMATES
Cw_reg_clk reg_clk vss 60f
Cw_iband_ref iband_ref vss 5f
Cw_iprop_ref iprop_ref vss 5f
Cw_icp_ref icp_ref vss 5f
Cw_idbl0 idbl0 vss 5f
Cw_idbl1 idbl1 vss 5f
Cw_itap0 itap0 vss 5f
Cw_itap1 itap1 vss 5f
Cw_itap2 itap2 vss 5f
Cw_itap3 itap3 vss 5f
Cw_ibuf ibuf vss 5f
Cw_iband iband vss 5f
Cw_icopy icopy vss 5f
Cw_iint iint vss 5f
Cw_vprop vprop vss 5f
Cw_vprop_ref vprop_ref vss 5f
Cw_vbn vbn vss 20f
Cw_dbl_p dbl_p vss 5f
Cw_dbl_n dbl_n vss 5f
Cw_tap_out tap_out vss 3f
Cw_div2_out div2_out vss 3f
Cw_up up vss 2f
Cw_dn dn vss 2f
Cw_ref_clk ref_clk vss 15f
Cw_fb fb vss 15f
Cw_clk_out clk_out vss 10f
.ends

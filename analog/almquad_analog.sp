.subckt almquad_analog ref_clk en hold load m0 m1 b0 b1 b2 b3 b4 c0 c1 c2 c3 c4 c5 c6 u0 u1 u2 u3 u4 u5 u6 t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 chop clk_out fb early duty_high vdd vss

* RUNNING CODE REGISTERS
* The integral code changes while the loop runs, so it is taken on the falling reference edge beside
* its DAC, half a period away from the logic's own edge, and every bit moves together.
Xreg_clock ref_clk vss vss vdd vdd reg_clk sky130_fd_sc_hd__inv_2 $ drives 14 flop clocks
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

* HOLD AND DIVIDER LOAD
* Not registered again here: hold must take effect with the reference stopped, and load is already
* released on a reference edge by the logic.
Xbuf_hold hold vss vss vdd vdd hold_q sky130_fd_sc_hd__buf_2 $ four blocks' hold inputs
Xbuf_load load vss vss vdd vdd load_q sky130_fd_sc_hd__buf_1

* STATIC CODE BUFFERS
* Enable, mode, band, trim and chop hold still while the loop runs.
Xbuf_en en vss vss vdd vdd en_q sky130_fd_sc_hd__buf_1
Xbuf_m0 m0 vss vss vdd vdd m0_q sky130_fd_sc_hd__buf_1
Xbuf_m1 m1 vss vss vdd vdd m1_q sky130_fd_sc_hd__buf_1
Xbuf_b0 b0 vss vss vdd vdd b0_q sky130_fd_sc_hd__buf_1
Xbuf_b1 b1 vss vss vdd vdd b1_q sky130_fd_sc_hd__buf_1
Xbuf_b2 b2 vss vss vdd vdd b2_q sky130_fd_sc_hd__buf_1
Xbuf_b3 b3 vss vss vdd vdd b3_q sky130_fd_sc_hd__buf_1
Xbuf_b4 b4 vss vss vdd vdd b4_q sky130_fd_sc_hd__buf_1
Xbuf_t0 t0 vss vss vdd vdd t0_q sky130_fd_sc_hd__buf_1
Xbuf_t1 t1 vss vss vdd vdd t1_q sky130_fd_sc_hd__buf_1
Xbuf_t2 t2 vss vss vdd vdd t2_q sky130_fd_sc_hd__buf_1
Xbuf_t3 t3 vss vss vdd vdd t3_q sky130_fd_sc_hd__buf_1
Xbuf_t4 t4 vss vss vdd vdd t4_q sky130_fd_sc_hd__buf_1
Xbuf_t5 t5 vss vss vdd vdd t5_q sky130_fd_sc_hd__buf_1
Xbuf_t6 t6 vss vss vdd vdd t6_q sky130_fd_sc_hd__buf_1
Xbuf_t7 t7 vss vss vdd vdd t7_q sky130_fd_sc_hd__buf_1
Xbuf_t8 t8 vss vss vdd vdd t8_q sky130_fd_sc_hd__buf_1
Xbuf_t9 t9 vss vss vdd vdd t9_q sky130_fd_sc_hd__buf_1
Xbuf_t10 t10 vss vss vdd vdd t10_q sky130_fd_sc_hd__buf_1
Xbuf_t11 t11 vss vss vdd vdd t11_q sky130_fd_sc_hd__buf_1
Xbuf_t12 t12 vss vss vdd vdd t12_q sky130_fd_sc_hd__buf_1
Xbuf_t13 t13 vss vss vdd vdd t13_q sky130_fd_sc_hd__buf_1
Xbuf_t14 t14 vss vss vdd vdd t14_q sky130_fd_sc_hd__buf_1
Xbuf_t15 t15 vss vss vdd vdd t15_q sky130_fd_sc_hd__buf_1
Xbuf_t16 t16 vss vss vdd vdd t16_q sky130_fd_sc_hd__buf_1
Xbuf_t17 t17 vss vss vdd vdd t17_q sky130_fd_sc_hd__buf_1
Xbuf_t18 t18 vss vss vdd vdd t18_q sky130_fd_sc_hd__buf_1
Xbuf_t19 t19 vss vss vdd vdd t19_q sky130_fd_sc_hd__buf_1
Xbuf_t20 t20 vss vss vdd vdd t20_q sky130_fd_sc_hd__buf_1
Xbuf_t21 t21 vss vss vdd vdd t21_q sky130_fd_sc_hd__buf_1
Xbuf_t22 t22 vss vss vdd vdd t22_q sky130_fd_sc_hd__buf_1
Xbuf_t23 t23 vss vss vdd vdd t23_q sky130_fd_sc_hd__buf_1
Xbuf_t24 t24 vss vss vdd vdd t24_q sky130_fd_sc_hd__buf_1
Xbuf_t25 t25 vss vss vdd vdd t25_q sky130_fd_sc_hd__buf_1
Xbuf_t26 t26 vss vss vdd vdd t26_q sky130_fd_sc_hd__buf_1
Xbuf_t27 t27 vss vss vdd vdd t27_q sky130_fd_sc_hd__buf_1
Xbuf_t28 t28 vss vss vdd vdd t28_q sky130_fd_sc_hd__buf_1
Xbuf_t29 t29 vss vss vdd vdd t29_q sky130_fd_sc_hd__buf_1
Xbuf_t30 t30 vss vss vdd vdd t30_q sky130_fd_sc_hd__buf_1
Xbuf_chop chop vss vss vdd vdd chop_q sky130_fd_sc_hd__buf_1

* BIAS, BAND AND INTEGRAL CURRENTS
Xbias en_q iband_ref iprop_ref idbl0 idbl1 itap0 itap1 itap2 itap3 ibuf irep vdd vss bias_gen
Xband b0_q b1_q b2_q b3_q b4_q iband_ref iband vdd vss band_dac
Xint c0_q c1_q c2_q c3_q c4_q c5_q c6_q u0_q u1_q u2_q u3_q u4_q u5_q u6_q hold_q icopy vbn vdd vss int_dac
Xvtoi iband icopy icp_ref vprop vprop_ref hold_q vbb vbn vdd vss vtoi

* OSCILLATOR PATH
* quadrature core, output buffer, duty detector and feedback divider
Xosc ref_clk vbb vbn irep idbl0 idbl1 itap0 itap1 itap2 itap3 ibuf t0_q t1_q t2_q t3_q t4_q t5_q t6_q t7_q t8_q t9_q t10_q t11_q t12_q t13_q t14_q t15_q t16_q t17_q t18_q t19_q t20_q t21_q t22_q t23_q t24_q t25_q t26_q t27_q t28_q t29_q t30_q chop_q m0_q m1_q load_q fb clk_out duty_high vdd vss osc_path

* PROPORTIONAL PATH
Xpfd ref_clk fb hold_q up dn vdd vss pfd
Xcp up dn hold_q icp_ref iprop_ref vprop vprop_ref vdd vss cp_filter

* INTEGRAL PATH SAMPLER
Xsampler ref_clk fb early vdd vss bb_sampler

* WIRE ESTIMATES
Cw_reg_clk reg_clk vss 20f
Cw_hold_q hold_q vss 10f
Cw_load_q load_q vss 5f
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
Cw_irep irep vss 5f
Cw_vbb vbb vss 20f
Cw_vprop vprop vss 5f
Cw_vprop_ref vprop_ref vss 5f
Cw_vbn vbn vss 20f
Cw_up up vss 2f
Cw_dn dn vss 2f
Cw_ref_clk ref_clk vss 15f
Cw_fb fb vss 15f
Cw_clk_out clk_out vss 10f
.ends

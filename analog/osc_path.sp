.subckt osc_path ref_clk vbb vbn irep idbl0 idbl1 itap0 itap1 itap2 itap3 ibuf t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 chop m0 m1 load fb clk_out duty_high vdd vss

* QUADRATURE CORE
Xcore vbb vbn irep idbl0 idbl1 itap0 itap1 itap2 itap3 dbl_p dbl_n tap_out vdd vss quad_core

* OUTPUT AND DUTY DETECTOR
Xbuffer dbl_p dbl_n t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 ibuf clk_out vdd vss out_buffer
Xduty clk_out ref_clk chop duty_high vdd vss duty_detector

* FEEDBACK DIVIDER
Xdiv2 tap_out load div2_out vdd vss div2
Xdiv456 div2_out m0 m1 load fb vdd vss div456

* WIRE ESTIMATES
Cw_dbl_p dbl_p vss 5f
Cw_dbl_n dbl_n vss 5f
Cw_tap_out tap_out vss 3f
Cw_div2_out div2_out vss 3f
.ends

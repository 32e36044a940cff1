.subckt osc_path ref_clk vbb vbn irep idbl0 idbl1 itap0 itap1 itap2 itap3 ibuf t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 chop m0 m1 load fb clk_out duty_high vdd vss

* FITTED OSCILLATOR AND DIVIDER
* The loop bench sets osc_f_a, osc_i_a, osc_k_i, osc_n, osc_t_first and osc_v_tail in the deck from
* its fit runs at the corner, and osc_pole_hz from the model's block fits. The doubler, tap and output buffer currents, the trim, chop and mode
* inputs and ref_clk have nothing behind them here.
Xmodel vbb vbn irep load fb vdd vss osc_model f_a={osc_f_a} i_a={osc_i_a} k_i={osc_k_i} n={osc_n}
+ t_first={osc_t_first} v_tail={osc_v_tail} pole_hz={osc_pole_hz}

* OUTPUTS WITH NO DRIVER
* clk_out and duty_high would otherwise float on their wire and spine capacitance
Rclk_out clk_out vss 1e9
Rduty_high duty_high vss 1e9
.ends

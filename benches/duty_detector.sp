Duty detector decision at 49 and 51 percent duty in both chop states
.include ../analog/duty_detector.sp

.option method=trap

* SUPPLIES
Vdd vdd 0 {vdd}
Vdrv vdrv 0 {vdd}

* CLK_OUT DRIVERS
* The driver inverts and shortens the high time by about 11 ps, so each source
* low time is set from the duty measured at clk_out.
Vsrc_49 src_49 0 PULSE({vdd} 0 0 50p 50p 369p 833.33p)
Vsrc_51 src_51 0 PULSE({vdd} 0 0 50p 50p 387p 833.33p)
Xdrv_49 src_49 0 0 vdrv vdrv clk_out_49 sky130_fd_sc_hd__inv_4
Xdrv_51 src_51 0 0 vdrv vdrv clk_out_51 sky130_fd_sc_hd__inv_4

* COMPARATOR CLOCK AND CHOP
Vclk_src clk_src 0 PULSE({vdd} 0 10n 100p 100p 9.9n 20n)
Xclk_drv clk_src 0 0 vdrv vdrv clk sky130_fd_sc_hd__inv_2
Xchop0_drv vdrv 0 0 vdrv vdrv chop_0 sky130_fd_sc_hd__inv_1
Xchop1_drv 0 0 0 vdrv vdrv chop_1 sky130_fd_sc_hd__inv_1

* DEVICES UNDER TEST
Xd49c0 clk_out_49 clk chop_0 high_49_0 vdd 0 duty_detector
Xd49c1 clk_out_49 clk chop_1 high_49_1 vdd 0 duty_detector
Xd51c0 clk_out_51 clk chop_0 high_51_0 vdd 0 duty_detector
Xd51c1 clk_out_51 clk chop_1 high_51_1 vdd 0 duty_detector

* CODE REGISTER LOADS
Xload_49_0 0 high_49_0 0 0 vdrv vdrv q_49_0 sky130_fd_sc_hd__dfxtp_1
Xload_49_1 0 high_49_1 0 0 vdrv vdrv q_49_1 sky130_fd_sc_hd__dfxtp_1
Xload_51_0 0 high_51_0 0 0 vdrv vdrv q_51_0 sky130_fd_sc_hd__dfxtp_1
Xload_51_1 0 high_51_1 0 0 vdrv vdrv q_51_1 sky130_fd_sc_hd__dfxtp_1

* FILTER PRESET
.ic v(xd49c0.avg_1)={vdd/2} v(xd49c0.avg)={vdd/2} v(xd49c0.mid)={vdd/2} v(xd49c0.ref)={vdd/2}
.ic v(xd49c1.avg_1)={vdd/2} v(xd49c1.avg)={vdd/2} v(xd49c1.mid)={vdd/2} v(xd49c1.ref)={vdd/2}
.ic v(xd51c0.avg_1)={vdd/2} v(xd51c0.avg)={vdd/2} v(xd51c0.mid)={vdd/2} v(xd51c0.ref)={vdd/2}
.ic v(xd51c1.avg_1)={vdd/2} v(xd51c1.avg)={vdd/2} v(xd51c1.mid)={vdd/2} v(xd51c1.ref)={vdd/2}

.control
set num_threads=1
tran 20p 506n uic

* MEASURED DUTY
let vhalf = v(vdd)[0]/2
let t_high_49 = -1
let t_high_51 = -1
meas tran t_high_49 trig v(clk_out_49) val=$&vhalf rise=500 targ v(clk_out_49) val=$&vhalf fall=500
meas tran t_high_51 trig v(clk_out_51) val=$&vhalf rise=500 targ v(clk_out_51) val=$&vhalf fall=500
let duty_49 = t_high_49/833.33e-12*100
let duty_51 = t_high_51/833.33e-12*100
echo "duty_49_pct = $&duty_49"
echo "duty_51_pct = $&duty_51"

* DECISIONS
foreach name 49_0 49_1 51_0 51_1
  let v_high = -1
  meas tran v_high find v(high_$name) at=505n
  if v_high < 0
    echo "high_duty_$name = -1"
  else
    if v_high > vhalf
      echo "high_duty_$name = 1"
    else
      echo "high_duty_$name = 0"
    end
  end
end

* FILTER DIFFERENCE AND OFFSET
let diff_49 = -1
let diff_51 = -1
let split_49 = v(xd49c0.avg) - v(xd49c0.ref)
let split_51 = v(xd51c0.avg) - v(xd51c0.ref)
meas tran diff_49 avg split_49 from=470n to=490n
meas tran diff_51 avg split_51 from=470n to=490n
let diff_49_mv = diff_49*1e3
let diff_51_mv = diff_51*1e3
echo "filter_diff_duty_49_mv = $&diff_49_mv"
echo "filter_diff_duty_51_mv = $&diff_51_mv"
let zero_duty = duty_49 - diff_49*(duty_51 - duty_49)/(diff_51 - diff_49)
let offset_pct = zero_duty - 50
echo "offset_duty_pct = $&offset_pct"

* SUPPLY
let i_avg = 0
meas tran i_avg avg i(vdd) from=466n to=506n
let i_ua = -i_avg*1e6/4
echo "supply_ua = $&i_ua"
.endc

.end

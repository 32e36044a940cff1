Duty detector threshold in each chop state from each latch state, clk_out held at a DC level
.include ../analog/duty_detector.sp

.option method=trap
.option noinit
.param level=0.5 chop_level=0 prior=1

* SUPPLIES
Vdd vdd 0 {vdd}
Vdrv vdrv 0 {vdd}

* CLK_OUT AT A DC LEVEL
* The RC average then equals the level, so one decision from the operating point reads the threshold.
Vclk_out clk_out 0 {level*vdd}

* COMPARATOR CLOCK AND CHOP
Vclk_src clk_src 0 PULSE({vdd} 0 10n 100p 100p 9.9n 20n)
Xclk_drv clk_src 0 0 vdrv vdrv clk sky130_fd_sc_hd__inv_2
Vchop_src chop_src 0 {vdd*(1-chop_level)}
Xchop_drv chop_src 0 0 vdrv vdrv chop sky130_fd_sc_hd__inv_1

* DEVICE UNDER TEST
Xdut clk_out clk chop high vdd 0 duty_detector
Xload 0 high 0 0 vdrv vdrv high_q sky130_fd_sc_hd__dfxtp_1

* LAST DECISION
* The SR latch starts in the state of the decision before, because a comparator that favours its
* last decision widens the band between the chop thresholds that tracking holds the code in.
.ic v(xdut.q)={prior*vdd} v(xdut.q_n)={(1-prior)*vdd}

.control
set num_threads=1

* THRESHOLD SEARCH
* Nine halvings of 45 to 55% of vdd, 0.02% of vdd (0.35 mV) at the end.
foreach state 00 01 10 11
  let state_value = $state
  let chop_value = floor(state_value/10)
  let prior_value = state_value - 10*chop_value
  set chop_now = "$&chop_value"
  set prior_now = "$&prior_value"
  alterparam chop_level = $chop_now
  alterparam prior = $prior_now
  set low = 0.45
  set high = 0.55
  repeat 9
    let trial = ($low + $high)/2
    set trial_now = "$&trial"
    alterparam level = $trial_now
    reset
    tran 10p 22n
    let decided = v(high)[length(time)-1]
    let supply_level = v(vdd)[0]
    set supply = "$&supply_level"
    if decided > supply_level/2
      set high = $trial_now
    else
      set low = $trial_now
    end
    destroy all
  end
  let threshold = ($low + $high)*50
  echo "threshold_$state = $&threshold"
  set threshold_$state = "$&threshold"
end

* OFFSET AND BAND
* The chop's mean cancels the offset, half their difference. Tracking holds the code anywhere
* between the two chop thresholds, so the band is the widest half-gap over the latch states.
let vdd_mv = 1000*$supply
let threshold_00 = $threshold_00
let threshold_01 = $threshold_01
let threshold_10 = $threshold_10
let threshold_11 = $threshold_11
let centre_0 = (threshold_00 + threshold_01)/2
let centre_1 = (threshold_10 + threshold_11)/2
let offset_mv = abs(centre_0 - centre_1)/2*vdd_mv/100
let centre_pct = (centre_0 + centre_1)/2
let gap_a = abs(threshold_00 - threshold_11)
let gap_b = abs(threshold_01 - threshold_10)
let gap_c = abs(threshold_00 - threshold_10)
let gap_d = abs(threshold_01 - threshold_11)
let band_mv = max(max(gap_a, gap_b), max(gap_c, gap_d))/2*vdd_mv/100
echo "offset_mv = $&offset_mv"
echo "band_mv = $&band_mv"
echo "centre_pct = $&centre_pct"
.endc

.end

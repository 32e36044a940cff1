quadrature: I to Q phase error of the quadrature core at 600 MHz
.include ../analog/quad_core.sp
.include ../analog/ring.sp
.include ../analog/delay_cell.sp
.include ../analog/ring_tail.sp
.include ../analog/replica_bias.sp
.include ../analog/doubler.sp
.include ../analog/tap.sp

.param vsw=0.45

* SUPPLY
Vdd vdd 0 {vdd}

* TAIL BIAS
* vtoi's two tail references at mid integral code and a balanced proportional pair: 0.78 Iband into
* the band diode and 0.96 Iband into the fast diode. The control block scales both together.
Ivbb vdd band_d 38.2u
Xband_ref band_d band_d 0 0 sky130_fd_pr__nfet_01v8 w=8.5 l=2 ad=2.465 as=2.465 pd=17.58 ps=17.58
Xfilter_r band_d vbb 0 sky130_fd_pr__res_xhigh_po w=0.35 l=700
Xfilter_c vbb 0 sky130_fd_pr__cap_mim_m3_1 w=40 l=40
Ivbn vdd vbn 47u
Xref_diode vbn vbn 0 0 sky130_fd_pr__nfet_01v8 w=19.5 l=3 nf=2 ad=2.8275 as=5.655 pd=20.08 ps=40.16
Cw_vbn vbn 0 30f $ int_dac output and vtoi wiring

* FIXED BIAS
Irep vdd irep 20u
Idbl0 vdd idbl0 20u
Idbl1 vdd idbl1 20u
Itap0 vdd itap0 20u
Itap1 vdd itap1 20u
Itap2 vdd itap2 20u
Itap3 vdd itap3 20u

Xcore vbb vbn irep idbl0 idbl1 itap0 itap1 itap2 itap3 outp outn tap_out vdd 0 quad_core

* LOADS
* out_buffer input pair and the div2 clock input
Xbuf_p 0 outp 0 0 sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xbuf_n 0 outn 0 0 sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xdiv tap_out 0 0 vdd vdd div_clk sky130_fd_sc_hd__inv_2

* RUNNING START
* Every stage output starts on the limit cycle, each 45 degrees behind the one before, so the ring
* needs only a few cycles to settle.
.ic v(xcore.ip)={vdd-vsw/2+vsw/2*0.38} v(xcore.in)={vdd-vsw/2-vsw/2*0.38}
+ v(xcore.s2p)={vdd-vsw/2-vsw/2*0.38} v(xcore.s2n)={vdd-vsw/2+vsw/2*0.38}
+ v(xcore.qp)={vdd-vsw/2-vsw/2*0.92} v(xcore.qn)={vdd-vsw/2+vsw/2*0.92}
+ v(xcore.s4p)={vdd-vsw/2-vsw/2*0.92} v(xcore.s4n)={vdd-vsw/2+vsw/2*0.92}

.option method=trap noinit
.control
set num_threads=1
let target = 600e6
let period = 1/target

* FREQUENCY SEARCH
* Each run sets both tail references from iband. The first run is short and gives only the frequency.
* After it every run is a whole measurement, and the next current comes from the slope of log
* frequency against log current between the last two runs, until a run lands within 0.5%.
let iband = 49e-6
let kf = 0.9
let f_last = 0
let i_last = 0
let run = 0
let done = 0
while done = 0
  let run = run + 1
  let i_slow = 0.78*iband
  let i_fast = 0.96*iband
  alter ivbb dc = $&i_slow
  alter ivbn dc = $&i_fast
  let tstep = period/50
  if run = 1
    let tstop = period*9
    tran $&tstep $&tstop 0 $&tstep
    let d1 = v(xcore.ip)-v(xcore.in)
    let tfrom = period*2
    let t_start = -1
    let t_end = -1
    meas tran t_start when d1=0 rise=1 td=$&tfrom
    meas tran t_end when d1=0 rise=3 td=$&tfrom
    let f_run = 0
    if t_start > 0 & t_end > t_start
      let f_run = 2/(t_end-t_start)
    end
    set f_text = "$&f_run"
  else

* PHASES
* After a rise of I and after a fall of I the next edge of the same sense on each other stage is
* taken, so a duty error of I cancels. Both are averaged over five cycles.
    let tstop = period*12
    tran $&tstep $&tstop 0 $&tstep
    let d1 = v(xcore.ip)-v(xcore.in)
    let d2 = v(xcore.s2p)-v(xcore.s2n)
    let d3 = v(xcore.qp)-v(xcore.qn)
    let d4 = v(xcore.s4p)-v(xcore.s4n)
    let tset = period*5
    let delay = vector(5)*0
    let t_first = 0
    let t_last = 0
    let cycles = 5
    let missing = 0
    let k = 0
    while k < cycles
      let k = k + 1
      let ti_rise = -1
      let ti_fall = -1
      meas tran ti_rise when d1=0 rise=$&k td=$&tset
      meas tran ti_fall when d1=0 fall=$&k td=$&tset
      if ti_rise < 0 | ti_fall < 0
        let missing = 1
      end
      if k = 1
        let t_first = ti_rise
      end
      let t_last = ti_rise
      let s = 1
      while s < 4
        let s = s + 1
        let ts_rise = -1
        let ts_fall = -1
        meas tran ts_rise when d$&s=0 rise=1 td=$&ti_rise
        meas tran ts_fall when d$&s=0 fall=1 td=$&ti_fall
        if ts_rise < 0 | ts_fall < 0
          let missing = 1
        end
        let delay[s] = delay[s] + ts_rise - ti_rise + ts_fall - ti_fall
      end
    end
    let t_cycle = (t_last - t_first)/(cycles - 1)
    let f_run = 1/t_cycle
    if missing = 1
      let f_run = 0
    end
    let phase = delay/(2*cycles)/t_cycle*360
    let lag = phase[3]
    let error = abs(lag - 90)
    let stage12 = phase[2]
    let stage23 = phase[3] - phase[2]
    let stage34 = phase[4] - phase[3]
    let stage41 = 180 - phase[4]
    set f_text = "$&f_run"
    set error_text = "$&error"
    set lag_text = "$&lag"
    set stage12_text = "$&stage12"
    set stage23_text = "$&stage23"
    set stage34_text = "$&stage34"
    set stage41_text = "$&stage41"
  end
  destroy all

  let f_run = $f_text
  if f_run <= 0
    break
  end
  if run > 1
    let kf = ln(f_run/f_last)/ln(iband/i_last)
    if kf < 0.3
      let kf = 0.3
    end
    if kf > 1.5
      let kf = 1.5
    end
  end
  let f_last = f_run
  let i_last = iband
  let iband = iband*(target/f_run)^(1/kf)
  if run > 1 & abs(f_run/target - 1) < 0.005
    let done = 1
  end
  if run = 6
    let done = 1
  end
end

* FIGURES
* A run that lost an edge or ended more than 1% off the target prints its error as failed.
echo "search_runs = $&run"
if f_run > 0 & run > 1
  let freq_mhz = f_run*1e-6
  let iband_ua = i_last*1e6
  echo "iband_ua = $&iband_ua"
  echo "freq_mhz = $&freq_mhz"
  echo "stage_phase_12_deg = $stage12_text"
  echo "stage_phase_23_deg = $stage23_text"
  echo "stage_phase_34_deg = $stage34_text"
  echo "stage_phase_41_deg = $stage41_text"
  echo "q_lag_deg = $lag_text"
end
if f_run > 0 & run > 1 & abs(f_run/target - 1) <= 0.01
  echo "error_deg = $error_text"
else
  echo "error_deg = failed"
end
.endc
.end

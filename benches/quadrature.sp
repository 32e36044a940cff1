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
Ivbb vdd band_d 54.4u
Xband_ref band_d band_d 0 0 sky130_fd_pr__nfet_01v8 w=8.5 l=2 ad=2.465 as=2.465 pd=17.58 ps=17.58
Xfilter_r band_d vbb 0 sky130_fd_pr__res_xhigh_po w=0.35 l=700
Xfilter_c vbb 0 sky130_fd_pr__cap_mim_m3_1 w=40 l=40
Ivbn vdd vbn 67u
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
* out_buffer input pair, and a kit inv_2 as two devices for the div2 clock input, because the kit's
* standard cell would be simulated from its schematic beside the extracted core
Xbuf_p 0 outp 0 0 sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xbuf_n 0 outn 0 0 sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xdiv_p div_clk tap_out vdd vdd sky130_fd_pr__pfet_01v8_hvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xdiv_n div_clk tap_out 0 0 sky130_fd_pr__nfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18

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
* Each run sets both tail references from iband and reads the frequency from one cycle after a
* three-cycle settle. A run within 1% of the target goes on to the phases; otherwise the next current
* comes from the slope of log frequency against log current between the last two runs. The first
* current is a fit through the nominal extracted core's at the three corners' supplies, which only
* saves runs. The step is 1/40.5 of the target period rather than 1/40, so that the grid moves by
* about half a step from one cycle to the next and its error on the crossings averages out.
let supply = @vdd[dc]
let iband = 69.8e-6 - 87.8e-6*(supply - 1.8) + 432e-6*(supply - 1.8)^2
let kf = 0.85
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
  let tstep = period/40.5
  let tstop = period*8
  let tset = period*3
  let tpause = period*5.5
  let pass = 0
  let f_run = 0
  delete all
  stop when time > $&tpause
  tran $&tstep $&tstop 0 $&tstep

* The run pauses once the first cycle after the settle is over, and goes on only if that cycle is
* within 1% of the target or missing, so most runs of the search end there. ngspice reports each
* pause as "Too many iterations without convergence", and a stop set after a pause as one in the past.
  while pass < 2
    let pass = pass + 1
    let d1 = v(xcore.ip)-v(xcore.in)
    let t_start = -1
    let t_end = -1
    meas tran t_start when d1=0 rise=1 td=$&tset
    meas tran t_end when d1=0 rise=2 td=$&tset
    let f_run = 0
    if t_start > 0 & t_end > t_start
      let f_run = 1/(t_end - t_start)
    end
    if pass = 1 & (f_run = 0 | abs(f_run/target - 1) <= 0.01)
      delete all
      resume
    else
      break
    end
  end
  let measured = 0
  if f_run > 0 & abs(f_run/target - 1) <= 0.01

* PHASES
* After a rise of I and after a fall of I the next edge of the same sense on each other stage is
* taken, so a duty error of I cancels. Both are averaged over three cycles.
    let d2 = v(xcore.s2p)-v(xcore.s2n)
    let d3 = v(xcore.qp)-v(xcore.qn)
    let d4 = v(xcore.s4p)-v(xcore.s4n)
    let delay = vector(5)*0
    let cycles = 3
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
    let t_last = -1
    meas tran t_last when d1=0 rise=4 td=$&tset
    let f_run = 0
    if missing = 0 & t_last > t_start
      let f_run = cycles/(t_last - t_start)
      let measured = 1
      let phase = delay/(2*cycles)*f_run*360
      let lag = phase[3]
      let error = abs(lag - 90)
      let stage12 = phase[2]
      let stage23 = phase[3] - phase[2]
      let stage34 = phase[4] - phase[3]
      let stage41 = 180 - phase[4]
      set error_text = "$&error"
      set lag_text = "$&lag"
      set stage12_text = "$&stage12"
      set stage23_text = "$&stage23"
      set stage34_text = "$&stage34"
      set stage41_text = "$&stage41"
    end
  end
  set f_text = "$&f_run"
  set measured_text = "$&measured"
  destroy all

  let f_run = $f_text
  let measured = $measured_text
  if f_run <= 0
    break
  end
  if measured = 1 & abs(f_run/target - 1) <= 0.01
    let done = 1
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
  if run = 6
    let done = 1
  end
end

* FIGURES
* A run that lost an edge or never came within 1% of the target prints its error as failed.
let iband_ua = i_last*1e6
let freq_mhz = f_run*1e-6
echo "search_runs = $&run"
echo "iband_ua = $&iband_ua"
echo "freq_mhz = $&freq_mhz"
if measured = 1 & abs(f_run/target - 1) <= 0.01
  echo "stage_phase_12_deg = $stage12_text"
  echo "stage_phase_23_deg = $stage23_text"
  echo "stage_phase_34_deg = $stage34_text"
  echo "stage_phase_41_deg = $stage41_text"
  echo "q_lag_deg = $lag_text"
  echo "error_deg = $error_text"
else
  echo "error_deg = failed"
end
.endc
.end

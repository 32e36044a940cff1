# almquad datasheet

almquad is a hybrid PLL for the core clock of a many-core accelerator on SKY130, at 1.8 V ±5% from -40 to 125 °C. It multiplies a 50 MHz reference by N = 8, 10 or 12 to 0.8, 1.0 or 1.2 GHz, with a duty cycle that both clock edges can use.

A four-stage differential CML ring runs at half the output frequency, 400 to 600 MHz, and gives quadrature outputs (I from stage 1, Q from stage 3). A symmetric XOR doubler, two CML XOR cells with swapped inputs summed into one load, turns the 90° spacing into the output edges, so I and Q load the ring equally and both edges of `clk_out` come from matched paths. A CML-to-CMOS buffer drives the 200 fF clock spine, and a 31-unit current DAC in it skews the crossing point as the duty trim, closed by a chopped duty detector.

The loop has two paths into the ring's tails:

- The analog proportional path is a tri-state PFD and a charge pump into a res_high_po resistor with a small ripple capacitor. Its voltage reaches the tails through a degenerated V-to-I (`vtoi`), and the pump's reference is a copy of the band current, so the proportional gain is a current ratio times a resistor ratio and only the ring's K_f moves it.
- The digital integral path is a bang-bang sampler, an accumulator with first-order sigma-delta in the logic, and a 10-bit current DAC spanning ±14% of the tail current. There is no large loop capacitor.

A 5-bit DAC sets the band, which a five-step search picks at start-up. The logic is synthesised to sky130_fd_sc_hd and holds the sequencer, band search, integral path, lock detection, reference monitor, duty trim and an APB register block.

## Block diagram

```
 ref_clk ──┬────────────► pfd ──► cp_filter ──► vprop ──────────────┐
           │                                                      vtoi ──► vbb (filtered) ─┐
           └──► bb_sampler ──► integral_path (RTL) ──► int_dac ───┤    └─► vbn (fast) ─────┤
                   ▲ fb                                band_dac ───┘                        ▼
                   │                                                          ring (4 delay_cells, two tails each)
                   └──── div456 ◄── div2 ◄── tap ◄──── I ◄───────────────────────┘   │ I, Q
                                                                     doubler ◄───────┘
                                                     clk_out (200 fF) ◄── out_buffer ◄──┘
                                                         duty_detector ◄──┘
```

Each ring stage has two tails, whose pair is the leaf `ring_tail`. The band tail carries 3.12 `Iband` from a gate that sits behind a filter near 4 kHz, because the band current is static once the search is done, and the flicker of `bias_gen` and `band_dac` must not reach the ring. The fast tail takes the integral DAC's output and the V-to-I's proportional current from `vbn` 1:1, so the proportional path stays fast. `hold` bypasses every gate filter while the band moves. It reaches `int_dac`, `vtoi`, `pfd` and `cp_filter` through one kit buffer and no register, so it takes effect with the reference stopped, and every block it gates starts held at power-up. `int_dac` steers each of its pfet units between `vbn` and a dump node held near `vbn` by a replica of the tail diode, so no cell turns off when the code moves.

Every block is a hand-written SPICE subcircuit under `analog/`, one a file, on the kit's devices, with the reason for each size beside the device. The composites are `ring`, `quad_core` (ring, replica bias, doubler, divider tap and the dummies that load stages 2 and 4 like stages 1 and 3), `osc_path` (quadrature core, output buffer, duty detector and the dividers, which the loop bench's settling run replaces by a fitted model) and `almquad_analog` (the analog top). Only the integral code passes through `code_regs` kit flip-flops on the falling reference edge; `hold`, the dividers' `load` and the static codes pass through kit buffers. `load` holds both dividers in the state after their terminal count, so that released on a reference edge the divider runs one whole count and its first `fb` edge comes N ring cycles later. In the closed-loop deck the logic's top, `almquad_ctrl`, runs as the real RTL inside ngspice through d_cosim and Verilator, behind `sim/loop_host.sv`, which writes the deck's start codes over APB before it releases the logic's reset. The loop bench reads the levels that the RTL drives at hold release, and the count of reference edges it takes to get there, from the same RTL in Icarus (`sim/preset_levels.sv`).

## Pins

| Pin | Direction | Description |
|---|---|---|
| `ref_clk` | in | 50 MHz reference |
| `clk_out` | out | Core clock, 0.8, 1.0 or 1.2 GHz, into a 200 fF spine |
| `rst_n` | in | Reset of the logic, asserted low, released synchronously in each clock domain |
| `lock` | out | Lock indicator. `clk_out` is valid only while it is high |
| `pclk` | in | APB clock, timed at 100 MHz in the logic's SDC. It must keep running for the load watch. The power row holds with `pclk` at 50 MHz. At 100 MHz an earlier logic drew 0.88 mW more (see Power), which would put the IP over 16 mW |
| `presetn` | in | APB reset, asserted low. It has no synchroniser, so it must be released on a `pclk` edge |
| `psel`, `penable`, `pwrite` | in | APB control |
| `paddr[5:0]` | in | Register word index |
| `pwdata[15:0]`, `prdata[15:0]` | in, out | APB data |
| `pready` | out | APB ready |
| `vdd`, `vss` | supply | 1.8 V ±5% |

The IP is built as two tops, the logic `almquad_ctrl` and the analog `almquad_analog`, which the integrator places side by side. They connect through the signals below, and no other signal crosses between them.

| Signal | From | To | Description |
|---|---|---|---|
| `fb` (`fb_clk` in the logic) | analog | logic | Divided ring clock, 50 MHz in lock |
| `early` | analog | logic | Sampler decision, retimed on the falling reference edge |
| `duty_high` | analog | logic | Duty comparator decision |
| `en` | logic | analog | Enables bias and ring at reset release |
| `hold` | logic | analog | Holds the PFD and pump and bypasses the gate filters, set asynchronously |
| `load` | logic | analog | Holds both dividers after their terminal count |
| `mode[1:0]` (`m0`, `m1`) | logic | analog | Divider ratio |
| `band[4:0]` (`b0` to `b4`) | logic | analog | Band DAC code |
| `int_binary[6:0]`, `int_units[6:0]` (`c0` to `c6`, `u0` to `u6`) | logic | analog | Integral code, low bits binary and top three bits as seven units, registered in `code_regs` on the falling reference edge |
| `trim[30:0]` (`t0` to `t30`) | logic | analog | Duty trim, thermometer |
| `chop` | logic | analog | Chop state of the duty detector |

## Modes

| CTRL `mode` | N | Ring | `clk_out` |
|---|---|---|---|
| 0 | 8 | 400 MHz | 0.8 GHz |
| 1 | 10 | 500 MHz | 1.0 GHz |
| 2 (reset) | 12 | 600 MHz | 1.2 GHz |

In normal use the band search, the integral path and the duty trim all run (CTRL reset value). Three CTRL bits change that for debug and characterisation:

- `search_bypass` skips the band search and uses BAND.
- `preset_enable` starts the integral path from INT_PRESET instead of mid-code.
- `duty_enable` at 0 stops the duty trim loop and applies TRIM.

## Registers

`paddr` is a word index and every register is 16 bits wide.

| Address | Name | Fields (reset value) |
|---|---|---|
| 0x00 | CTRL | [0] `en` (1), [2:1] `mode` (2), [3] `search_bypass` (0), [4] `preset_enable` (0), [5] `duty_enable` (1) |
| 0x01 | BAND | [4:0] band used when the search is bypassed (16) |
| 0x02 | INT_PRESET | [9:0] integral start code with `preset_enable` (512) |
| 0x03 | KI | [7:0] acquisition Ki (64), [15:8] tracking Ki (1), in 1/64 of an integral LSB a cycle |
| 0x04 | TIMING | [7:0] bias settle in reference cycles (140), [15:8] reference cycles with the integral path held after the release (11) |
| 0x05 | TRIM | [4:0] trim code while `duty_enable` is 0 (15). With the doubler driving at 1.2 GHz at ss_hot, codes 0 and 31 stop `clk_out`, and so do codes 1, 28 and 30 (nominal sample; codes 3, 25 to 27 and 29 not run; see Duty cycle) |
| 0x06 | LOCK_CFG | [7:0] one-sided run that drops lock (128), [15:8] cycles of alternating decisions for lock (64) |
| 0x08 | STATUS | [0] `lock`, [1] `ref_dead` (write 1 to clear), [2] `cal_error`, [3] `at_rail`, [4] `duty_error`, [7:5] state, [12:8] band (read only apart from bit 1) |
| 0x09 | INT_CODE | [9:0] integral code (read only) |
| 0x0A | TRIM_STATUS | [4:0] trim code, [9:5] chop state 0 code, [14:10] chop state 1 code, both from the search and moved together by tracking (read only) |

The state field reads 0 bias settle, 1 band search or walk, 2 divider load, 3 phase settle, 4 acquisition, 5 tracking, 6 locked and 7 calibration error. Status bits pass through two-flop synchronisers into the `pclk` domain.

The reference domain reads the configuration fields without a synchroniser, so they must be written while `rst_n` holds the logic in reset. The exceptions are `mode`, which the sequencer synchronises and takes only when it is stable, and `en` and `duty_enable`, which are static in use. Any write of CTRL with `en` at 1 reaches the reference domain as a toggle, and in the calibration error state it starts the band search again without a reset.

## Start-up and operation

The host writes the configuration with `rst_n` low and then releases it. From there the logic runs on its own:

1. Reset release enables the bias and the ring from the register block, so the feedback clock and the reference monitor run even with the reference dead. `hold` is high and every block it gates starts held.
2. Bias settle waits TIMING[7:0] reference cycles (2.8 µs at reset).
3. The band search makes five SAR steps by counting feedback edges in 64-cycle windows, with the PFD and pump held and the integral DAC at mid-code, and keeps the nearer of the last two candidates.
4. The dividers are loaded and released on a reference edge, with `hold`, so the first feedback edge comes N ring cycles later and the first phase error is small.
5. The integral path is held for TIMING[15:8] cycles while the proportional path removes the start error.
6. Acquisition steps the integral code by the acquisition Ki (one LSB a cycle at reset) and halves the step at each change of sign of `early`, down to the tracking Ki (1/64 LSB).
7. `lock` rises after LOCK_CFG[15:8] tracking cycles with both decisions seen, no slip and the integral code inside 64 to 959.
8. The duty trim searches the 31-unit trim in each chop state and applies the mean of the two codes. While tracking, a burst every 256 cycles reads the detector at that mean in both chop states, and when both decisions agree both codes step by one, so the mean moves with them.

The model locks from reset release in 15.51 µs at worst over N and the corners (CI's run of 64ca38e, model fitted at the corner), against 20 µs.

`clk_out` can exceed the top mode's frequency during the band search, so the cores' clock gate must stay closed while `lock` is low. In operation the logic handles these events:

- Mode change. A write of `mode` drops `lock` four cycles later, holds the PFD, loads the dividers and walks the band one code at a time. `clk_out` stays between the old and new frequencies.
- Drift. A code that leaves the lock window holds `lock` low, and if lock has not returned 256 tracking cycles later the band is walked toward the side that brings the code back.
- Loss of lock. A slip (a reference period with no feedback edge or two), a rail or a one-sided run of LOCK_CFG[7:0] cycles drops `lock` and returns Ki to acquisition. A slip or a rail also walks the band.
- Reference loss. The monitor, clocked by the feedback clock, clears its live flag when the reference stops, which holds the reference domain in reset and raises `hold`, and it sets the sticky `ref_dead` after 16 feedback cycles without a reference edge. `lock` falls 17 to 19 feedback cycles after the stop. When the reference returns the sequencer restarts at bias settle and band search. The load watch needs `pclk` running and below about 700 MHz.
- Calibration error. A code at a rail, or past the lock window while tracking, in band 0 below it or band 31 above it, raises `cal_error` and enters state 7 with `lock` low. A write of CTRL with `en` set searches again.

## Logic

The control logic is synthesisable SystemVerilog under `rtl/`, one module a file, with `almquad_ctrl` as its top. It is lint-clean in `verilator --lint-only -Wall`, and `make synth` maps it to sky130_fd_sc_hd with Yosys (`read_slang`) in 25698 µm² of cells by the tt Liberty file, before placement. `make flow` runs `almquad_ctrl` through the stock OpenROAD flow for sky130hd into `build/flow` (`flow/run.sh`, with its configuration, SDC and hooks in `flow/`): 3266 cells in a core of 77466.8 µm² at 38% utilisation, routed with no violation, with 0.313 ns of setup slack at the slow corner and 0.120 ns of hold slack at the fast one on the layout's extraction with a 5% derate (`make flow` of 7380705, 4.04 CPU minutes). At 40% the placement of the current sequencer left two violations that took the router twelve more passes (note "Flow: routing CPU of the logic"). The SDC takes `pclk` at 100 MHz and the feedback clock at 8.2 ns, the ring's top at ff_cold (971.2 MHz) divided by 8. Synchroniser first stages are cut as asynchronous, the Gray-coded feedback count is bounded at one feedback period, and the configuration fields that the reference domain reads without a synchroniser stay timed. `presetn` has no synchroniser, so the host must release it on a `pclk` edge.

| Module | Clock | Does |
|---|---|---|
| `sequencer` | `ref_clk` | Bias settle, band search, divider load, acquisition, tracking and lock. Holds the PFD and pump in every count window, at a mode change and while the reference is not live. Acquisition starts from the search's residual, 32 codes a half count from mid-code inside the lock window. Raises `cal_error` when the code rails, or settles past the lock window while tracking, in band 0 below it or band 31 above it, and when a walk after a rail or slip ends on the end band it began at with the ring beyond it. A write of CTRL with `en` set leaves the calibration error state and searches the band again without a reset, and `cal_error` clears as the search starts |
| `band_search` | `ref_clk` | Five-step SAR over the band by counting feedback edges in 64-cycle windows. The last trial that read fast is the upper candidate, and the nearer of the last two is kept, read in half counts from the count and the sampler's decision at each end of its window. A count of 73 or more at band 0, or 57 or fewer at band 31, flags a rail at once (the lock window's reach at K_f 0.97, plus one count). A mode change walks one code at a time on 16-cycle windows and ends with the full windows |
| `integral_path` | `ref_clk` | Accumulator with first-order sigma-delta, Ki halved at each change of sign of `early` from its acquisition value to its tracking value, and back to acquisition after a loss of lock. While tracking, a one-sided run of 32 cycles doubles Ki every 4 cycles, twice at most, until the next change of sign |
| `lock_detect` | `ref_clk` | Lock after `lock_cycles` cycles with both decisions seen, no slip and the integral code inside 64 to 959. Loss of lock on a slip (a reference period with no feedback edge or two), on `at_rail`, or on a one-sided run of `loss_run` cycles, which returns Ki to acquisition. A code outside the window holds `lock` low at the tracking step, and if lock has not returned 256 tracking cycles after the code left the window, the band is walked toward the side that brings the code back. A slip, a rail or that count makes the sequencer walk the band again |
| `ref_monitor` | `fb_clk`, `pclk` | Live-reference flag and the sticky `ref_dead`. The reference domain is held in reset while the flag is low, and also after `load` has been high for 16 `pclk` edges, because a reference lost in the cycle that loads the dividers stops the feedback clock. This watch needs `pclk` running and below about 700 MHz |
| `duty_trim` | `ref_clk` | Binary search of the 31-unit trim in each chop state, then the mean of the two codes. Every 256 cycles a tracking burst reads both chop states at the mean and steps both codes together when the two decisions agree |
| `regs` | `pclk` | APB registers and two-flop status synchronisers |

`hold` comes from a flip-flop that is set asynchronously by reset, by the live flag and by the load watch, and it falls on the reference edge that clears the dividers' `load`, so the divider restarts on the edge that the loop compares first. Bias and ring are enabled from `regs` at reset release, so the feedback clock and the monitor run with the reference dead. A returning reference restarts the sequencer at bias settle and band search.

## Bring-up code

`sw/` holds the bring-up code in plain C99 (`almquad.h`, `almquad.c`). It reaches the block through a port of five hooks: register read and write, the logic's `rst_n`, a delay and a free-running microsecond timer.

| Function | Does |
|---|---|
| `almquad_init(pll, port)` | Takes the port and sets the 40 µs lock time-out |
| `almquad_reset(pll, ratio)` | Asserts `rst_n` and writes CTRL with `en`, the mode of N = `ratio` and `duty_enable` |
| `almquad_enable(pll)` | Releases `rst_n`, which starts bias settle and the band search |
| `almquad_band_search(pll)` | Follows STATUS until the search has ended |
| `almquad_wait_lock(pll)` | Follows STATUS until `lock`, for at most the lock time-out |
| `almquad_trim_duty(pll, status)` | Once locked, reads the trim codes and `duty_error` |
| `almquad_read_status(pll, status)` | Reads STATUS, INT_CODE and TRIM_STATUS into a structure |
| `almquad_start(pll, ratio)` | Reset, enable, search, lock and trim, with one retry (a write of CTRL with `en` set) after a calibration error |
| `almquad_set_ratio(pll, ratio)` | Writes a new mode, waits for `lock` to fall, then continues as `almquad_start` from the search on |

| Code | Name | Returned when |
|---|---|---|
| 0 | `ALMQUAD_OK` | Locked, with the duty trim inside its range |
| 1 | `ALMQUAD_ERR_REF_DEAD` | `ref_dead` set again 1 µs after it was cleared |
| 2 | `ALMQUAD_ERR_CALIBRATION` | Calibration error after one retry |
| 3 | `ALMQUAD_ERR_LOCK_TIMEOUT` | No lock and no error within 40 µs of the start of an attempt |
| 4 | `ALMQUAD_ERR_DUTY` | Locked, but a chop state's trim code is at 0 or 31 |
| 5 | `ALMQUAD_ERR_ARGUMENT` | Ratio other than 8, 10 or 12 |

`make bringup` runs the code through DPI-C in Verilator against the model with the real RTL. These figures come from `make bringup` on this design, with the model's nominal parameters unless a case names others, and the times run from the call to its return.

| Case | Returned | Retries | Time |
|---|---|---|---|
| Start at N = 8, 10 and 12 | `ALMQUAD_OK`, `lock` high | 0 | 15.85, 17.15, 16.95 µs |
| Mode change from each N to each other N (6) | `ALMQUAD_OK`, `lock` high | 0 | 11.00 to 13.40 µs |
| Reference dead from reset, held low and held high | `ALMQUAD_ERR_REF_DEAD`, `lock` low | 0 | 2.85 µs |
| Ring at 0.45 and 1.6 times its range | `ALMQUAD_ERR_CALIBRATION`, `lock` low | 1 | 19.85, 22.35 µs |
| Ring 12% and 10.5% beyond band 31 at N = 12 and beyond band 0 at N = 8 (4) | `ALMQUAD_ERR_CALIBRATION`, `lock` low | 1 | 19.85 to 28.75 µs |
| Ring 12% beyond band 31, brought back 10% at the first error | `ALMQUAD_OK`, `lock` high | 1 | 24.45 µs |
| Reference that leaves out one rising edge in 50, N = 10 | `ALMQUAD_ERR_LOCK_TIMEOUT`, `lock` low | 0 | 40.45 µs |
| Output duty 6% high, beyond the trim | `ALMQUAD_ERR_DUTY`, `lock` high | 0 | 16.95 µs |

In the lock time-out case each missing edge counts as a slip while tracking, so the band is walked again and tracking never lasts the 64 clean cycles that lock needs, while a one-edge gap is far shorter than the 16 feedback cycles that mark the reference dead (doc/notes/sw-lock-timeout-cause.md).

## Results

Unless a table names another run, every figure comes from CI's run of 64ca38e (`.ci/run` on a clean clone), whose sign-off of the whole PLL simulated every row at every corner. That run was stopped in its fault check, so the planted faults' figures come from the release check of 663ec1f (`signoff run signoff/almquad.toml --release`), which caught all three and whose circuits differ from this design only in the replica bias's compensation (note "Replica loop oscillating in the low bands"). The rows that failed are exactly the unmet rows of `signoff/pending`: the logic bench's two rows, the three noise budget lines and the settling run's decision values at tt. The flow rows come from `make flow` of 3101097, this design's logic, and the power row adds the logic's power of that flow to the run's check run. In CI's run of fbb06ad every row of the analog blocks, the loop and the model had the same worst figure as here, and the tracking row had the figures given below. The drawn core's own configuration (`signoff/quad_core.toml`) and the replica loop's (`signoff/replica_loop.toml`) ended SIGNOFF PASS in the same run. Since that run the output buffer's trim units and the duty detector's comparator have changed (f7bf92e). The duty, buffer and detector rows name the runs of this design that made them, while the loop and model rows, whose check run and block fits include both blocks, keep the figures of 64ca38e. The corners are tt, ss_hot and ff_cold. The run column says what each figure was simulated on:

- Extracted core means the quadrature core's extracted netlist (wiring capacitance only) with the other blocks of the bench from their schematics, with junction areas and estimated wire loads.
- Schematic means every block from its schematic.
- Settling run means the loop bench's closed loop with a behavioural oscillator and divider fitted at the corner to transistor runs of the extracted core, the output path and the dividers, and every other block as transistors.
- Check run means ten reference cycles with every block as transistors, the extracted core included.
- Model means the real-number model with the real RTL, its parameters fitted at the corner to transistor runs of the blocks on the extracted core.
- Estimate means random jitter or phase noise computed from simulated sensitivities and device noise. ngspice has no periodic noise analysis and its devices are silent in transient, so no random jitter here is taken from a noiseless transient.

A figure in bold misses its limit. Every unmet row stands in `signoff/pending` with its reason, under the name given in the table.

### Specification rows

| Row | Limit | tt | ss_hot | ff_cold | Status | Run |
|---|---|---|---|---|---|---|
| Lowest ring frequency, band 0 at integral code 0 | at most 400 MHz | 220.65 | 202.08 | 225.44 | met | Extracted core, `ring` bench |
| Highest ring frequency, band 31 at code 1023 | at least 600 MHz | 819.91 | 704.28 | 966.08 | met | Extracted core, `ring` bench |
| Smallest overlap of adjacent bands | at least 5% | 10.55 | 10.28 | 12.98 | met | Extracted core, `ring` bench |
| Quadrature error before trim at 600 MHz, worst of 20 mismatch samples | at most 3° | 0.48 | 0.43 | 0.71 | met | Extracted core, `quadrature` bench |
| Duty cycle after trim at 0.8, 1.0 and 1.2 GHz, 10 mismatch samples (%) | 48.5 to 51.5% | 49.47 to 50.15 | 49.09 to 50.08 | 49.31 to 49.98 | met | Extracted core, `duty` bench, `signoff sim` of f7bf92e |
| Duty cycle at mid-code, same samples (%, stretch) | 48.5 to 51.5% | 48.82 to 50.71 | 49.24 to **52.25** | **48.495** to 50.23 | stretch missed | Extracted core, `duty` bench, `signoff sim` of f7bf92e |
| Duty cycle at every code that tracking applies, three bursts at 1.2 GHz, same samples (%) | 48.5 to 51.5% | 49.49 to 50.42 | 49.08 to 50.71 | 49.33 to 50.22 | met | Extracted core, `duty` bench, `signoff sim` of f7bf92e |
| Phase error at the first reference edge (ps) | at least 500 ps | 4663 | 4644 | 4647 | met | Settling run |
| Largest phase error over the last 20 reference cycles (ps) | at most 100 ps | 6.48 | 7.42 | 19.85 | met | Settling run |
| Static phase error over the last 20 reference cycles (ps) | ±40 ps | -4.15 | 5.15 | -16.27 | met | Settling run, whose behavioural feedback edge does not reproduce the divider's edge at the sampler; the whole transistor loop was run in lock at tt only (see Closed-loop run) |
| Supply power in lock at 1.2 GHz into 200 fF, logic included with `pclk` at 50 MHz (mW, judged at tt) | at most 16 mW | 15.72 | about 15.13 | about 17.10 | met at tt with `pclk` at 50 MHz | Check run plus the logic's power from the flow with every clock at 50 MHz (see Power) |
| Model against transistors on a 200 ps reference phase step (%) | at most 20% | 9.81 | 14.78 | 16.79 | met | Check run and the model's step from the same band and code |
| Closed-loop bandwidth, worst of N = 8, 10, 12 and 5 or 12 ps of sampler jitter (MHz) | 1 to 4 MHz | 3.08 | 3.51 | 3.30 | met | Model |
| Jitter peaking, same cases (dB) | at most 3 dB | 1.02 | 1.26 | 0.91 | met | Model |
| Random jitter, 10 kHz to 25 MHz, at N = 12 (ps rms) | at most 12 ps | 8.79 | 9.07 | 9.11 | met at N = 12; N = 8 and 10 not estimated | Estimate, device noise injected into the model at the N = 12 lock point |
| Random jitter, stretch limit, at N = 12 (ps rms) | at most 9 ps | 8.79 | **9.07** | **9.11** | stretch missed | Same run |
| Cold start to lock, band search included, worst of N (µs) | at most 20 µs | 15.18 | 15.51 | 15.18 | met | Model |
| Failed checks of the logic bench | 0 | **112** | | | unmet, `almquad:spec:logic_bench` | Model with the real RTL, `logic` bench |
| Unknown output bits after reset | 0 | 0 | | | met | RTL in Icarus, `logic` bench |
| Worst setup slack of the routed logic at ss_100C_1v60 and ff_n40C_1v95, 5% derate (ns) | at least 0 | 0.289 | | | met | `make flow` of 3101097, routed logic on its extraction |
| Worst hold slack, same corners and derate (ns) | at least 0 | 0.117 | | | met | `make flow` of 3101097 |
| Violations after detailed routing and antenna repair | 0 | 0 | | | met | `make flow` of 3101097 |
| Core area of the routed logic (µm², reported) | | 76328.2 | | | reported | `make flow` of 3101097, 3251 cells at 38% utilisation |

The logic and flow rows have no process corner and are judged at tt. In the same flow the setup slack at the fast corner is 2.709 ns and the hold slack at the slow corner 0.200 ns. CI's own `flow` bench gave the same figures in its run of fbb06ad. The power row's figures are the run's check run with the logic's 2.387 mW of the flow at tt_025C_1v80, used at every corner because the flow gives it at the typical Liberty only.

### Design rows

These rows hold the budget lines of the architecture that the specification's rows rest on.

| Row | Limit | tt | ss_hot | ff_cold | Status | Run |
|---|---|---|---|---|---|---|
| Random jitter from the noise budget at N = 12, replica included, hunting not (ps) | at most 12 ps | 9.37 | 9.91 | 9.64 | met at N = 12 | Estimate, noise budget of the `model` bench |
| Bias chain line (ps) | at most 3 ps | **4.14** | **4.00** | **4.30** | unmet, `almquad:spec:bias_chain_jitter` | Estimate, same run |
| Replica bias line (ps) | at most 2 ps | **5.66** | **5.77** | **6.56** | unmet, `almquad:spec:replica_jitter` | Estimate, same run |
| Ring line (ps) | at most 5 ps | **5.99** | **6.78** | **5.32** | unmet, `almquad:spec:ring_jitter` | Estimate, same run |
| Crossover off its 2.0 MHz design value, worst of N (%) | at most 15% | 2.75 | 6.65 | 9.21 | met | Model's block fits (`model_gain` bench) |
| Crossover spread over N (%) | at most 20% | 0.39 | 8.85 | 5.53 | met | Model's block fits (`model_gain` bench) |
| Pump gain from `icp_ref`, one ratio in every mode | 2.5 to 3.06 | 2.737 | 2.745 | 2.730 | met | Schematic, `cp_pump` deck |
| Divider release spread over eight reference phases (ps) | at most 1667 ps | 1458.3 | 1458.3 | 1458.3 | met | Schematic, `div` deck |
| `vprop` off `vprop_ref` after a hold with the reference stopped (mV) | at most 5 mV | 0.55 | 0.67 | 0.34 | met | Schematic, `hold` bench |
| `en` to the ring tails at 90% with the reference dead (µs) | at most 5 µs | 1.72 | 1.99 | 1.47 | met | Schematic, `hold` bench |
| Trim room, 50% to the nearer end of the output buffer's range at 1.2 GHz (%) | at least 3.1% | 5.16 | 5.74 | 3.98 | met | Schematic, `out_buffer` deck with its ideal 400 mV drive, not the doubler, `signoff sim` of f7bf92e (see Duty cycle) |
| Untrimmed duty sigma at 1.2 GHz over 10 mismatch samples (%, stretch) | at most 0.87% | 0.55 | **0.91** | 0.49 | stretch missed | Extracted core, `duty` bench, `signoff sim` of f7bf92e |
| Widest half-gap between the duty detector's chop thresholds from either latch state, 10 mismatch samples (mV, judged at tt) | at most 10.4 mV | 2.99 | not run | not run | met | Schematic, `duty_detector_offset` deck, `signoff sim` of f7bf92e |
| One cycle's duty outside the settled duties through trim steps at 1.2 GHz (%) | at most 0.97% | 0.73 | 0.26 | 0.86 | met | Schematic, `out_buffer_step` deck, `signoff sim` of f7bf92e |
| Hunting, rms over the last 40 cycles (ps) | at most 3 ps | 1.43 | 2.44 | 1.97 | met | Settling run |
| Sampler decision values over the last 20 cycles | at least 2 | **1** | 2 | 2 | unmet, `almquad:spec:settle_decisions` | Settling run |
| Feedback periods whose ring-cycle count is not 12 | 0 | 0 | 0 | 0 | met | Check run |
| Share of the 200 ps start lag removed by the tenth edge (%) | at least 50% | 79.4 | 96.6 | 69.4 | met | Check run |
| First sampler decision with the feedback late | 0 (late) | 0 | 0 | 0 | met | Check run |
| Drift margin against the lock window, codes 64 to 959 (%) | at least 1% | 3.48 | 2.13 | 2.02 | met | Extracted core, `ring` bench |
| Highest ring frequency inside the lock window, band 31 at code 959 (MHz) | at least 600 MHz | 811.37 | 696.69 | 955.97 | met | Extracted core, `ring` bench |
| Replica load headroom at band 31, code 1023 (mV) | at least 0 mV | 71.7 | 57.3 | 107.5 | met | Extracted core, `ring` bench |
| Least phase margin of the replica bias loop, bands 0 to 4, 16 and 31 (°) | at least 45° | 59.70 | 61.89 | 57.82 | met | Extracted core, `replica_loop` bench (`signoff/replica_loop.toml`, which also runs the slow-cold corners, see Drawn quadrature core) |
| Worst `int_dac` boundary kick, K_f taken as 1 (ps) | at most 5 ps | 2.93 | 3.45 | 3.50 | met | Schematic, `int_dac_step` bench |
| Logic bench failures by group: cold start, mode change, reference, band edge, calibration error, duty, drift | 0 each | 0 each | | | met | Model with the real RTL, `logic` bench |
| Logic bench failures of the loss-of-lock group | 0 | **112** | | | unmet, `almquad:spec:logic_loss_of_lock` | Model with the real RTL, `logic` bench |

Other bench figures of the same run, with no row of their own:

| Figure | tt | ss_hot | ff_cold | Run |
|---|---|---|---|---|
| Pole of the response to a proportional step at band 16 (MHz, 10 MHz planned) | 11.27 | **9.16** | 14.18 | Extracted core, `ring` bench (listed as `replica-pole-ss-hot`) |
| Same at band 31 and code 1023 (MHz) | 16.29 | 11.53 | 21.47 | Extracted core, `ring` bench |
| K_f (d ln f / d ln I at band 16) | 0.81 | 0.77 | 0.91 | Extracted core, `ring` bench |
| Ring drift at the lock codes, -40 to 125 °C and 1.71 to 1.89 V (%) | 1.77 | 3.84 | 3.43 | Extracted core, `ring` bench |
| Lock band and integral code for 600 MHz | 20, 542 | 27, 540 | 15, 595 | Extracted core, `ring` bench |
| Crossover at N = 8, 10, 12 (MHz) | 1.945, 1.949, 1.953 | 1.960, 2.072, 2.133 | 2.184, 2.103, 2.070 | Model's block fits (`model_gain` bench) |
| K_f at N = 8, 10, 12 | 0.713, 0.710, 0.706 | 0.710, 0.740, 0.740 | 0.804, 0.769, 0.754 | Model's block fits |
| Linear loop at the worst cases, bandwidth (MHz) and peaking (dB) | 3.61, 1.26 | 4.10, 1.50 | 3.95, 1.13 | Model's block fits |
| Random jitter with the integral code held (ps) | 9.94 | 9.56 | 11.03 | Estimate, model |
| Integral step reaches 1/64 LSB at compared edge (hunting window opens at 110) | after 150 | 109 | 64 | Settling run (listed as `loop-hunting-window`) |
| Check run start band and code | 20, 543 | 27, 539 | 16, 425 | Check run |
| Analog top's supply power in the check run (mW) | 13.33 | 12.74 | 14.71 | Check run |
| `int_dac` dither error, worst pair (LSB) | -1.02 | -0.41 | -0.49 | Schematic, `int_dac_step` bench |
| Lock drops after lock, drift runs' drops and rail cycles | 0, 0, 0 | 0, 0, 0 | 0, 0, 0 | Model |

`iband_ref` takes a share of the constant-gm core's current beside the mix, which makes the band current rise 15 to 20% from -40 to 125 °C and flattens the ring at fixed codes, and raises it by 11 to 15%, so 600 MHz locks in band 15 to 27 at the corners and in bands 13 and 30 at the crossings, below the top band everywhere (doc/notes/ring-range-window.md). The top band reaches 704.28 MHz at ss_hot.

### Crossings

The specification's ranges also allow slow process at -40 °C and fast process at 125 °C. We run the benches there once, outside CI, through `crossings/almquad.toml` (note "Crossing runs"). The duty bench and the `out_buffer` deck come from `signoff sim` runs of f7bf92e, this design, on three mismatch samples for the duty bench and the nominal sample for the deck. The ring and quadrature benches come from runs of 64ca38e, which differs from this design in the output buffer and the duty detector, neither of which those benches simulates. The loop and model benches come from runs of 7380705, and the other benches from runs of 32b9942. Both differ from this design in the replica bias's compensation and in the output buffer and duty detector, and 32b9942 in the output buffer again, which none of its benches simulates.

| Row or figure | Limit | `ss_cold_low` (ss, 1.71 V, -40 °C, low R and C) | `ff_hot_high` (ff, 1.71 V, 125 °C, high R and C) | Run |
|---|---|---|---|---|
| Lowest and highest ring frequency (MHz) | at most 400, at least 600 | 292.78, 952.26 | 172.18, 681.21 | Extracted core, `ring` bench, 64ca38e |
| Smallest band overlap (%) | at least 5% | 8.27 | 12.79 | Extracted core, `ring` bench, 64ca38e |
| Highest ring frequency inside the lock window (MHz) | at least 600 | 944.12 | 673.08 | Extracted core, `ring` bench, 64ca38e |
| Lock band and code for 600 MHz | | 13, 454 | 30, 478 | Extracted core, `ring` bench, 64ca38e |
| Drift margin (%) | at least 1% | 1.73 | 4.69 | Extracted core, `ring` bench, 64ca38e |
| Replica load headroom (mV) | at least 0 | 167.7 | 31.1 | Extracted core, `ring` bench, 64ca38e |
| Proportional-step pole at band 16 (MHz) | 10 MHz planned | 14.85 | **8.35** (`replica-pole-ss-hot`) | Extracted core, `ring` bench, 64ca38e |
| Quadrature error, worst of 20 samples (°) | at most 3° | 0.792 | 0.305 | Extracted core, `quadrature` bench, 64ca38e |
| Least phase margin of the replica bias loop (°) | at least 45° | 56.62 | not run | Extracted core, `replica_loop` bench, CI run of 64ca38e |
| `vprop` off `vprop_ref` after a hold, `en` to the tails at 90% | at most 5 mV, at most 5 µs | 3.30 mV, 2.90 µs | 0.36 mV, 1.95 µs | Schematic, `hold` bench, 32b9942 |
| `int_dac` boundary kick (ps) | at most 5 | **5.341** | **6.041** (`crossing-int-dac-kick`) | Schematic, `int_dac_step` bench, 32b9942 |
| Output buffer duty at codes 0, 15 and 31 (%) | | 46.21, 50.23, 54.27 | 41.53, 51.26, 61.64 | Schematic, `out_buffer` deck with its ideal drive, f7bf92e |
| Trim room about 50% at 1.2 GHz (%) | at least 3.1% | 3.79 | 8.47 | Schematic, `out_buffer` deck with its ideal drive, f7bf92e |
| Duty before trim at 0.8 to 1.2 GHz, 3 mismatch samples (%) | | 45.32 to 48.65 | 50.11 to 52.33 | Extracted core, `duty` bench, `signoff sim` of f7bf92e |
| Duty after trim at 0.8 to 1.2 GHz, same samples (%) | 48.5 to 51.5% | 49.47 to 50.02 | 49.09 to 50.15 | Extracted core, `duty` bench, `signoff sim` of f7bf92e |
| Duty at every code that tracking applies over six bursts, 1.2 GHz, same samples (%) | 48.5 to 51.5% | 49.28 to 50.77 | 49.08 to 50.42 | Extracted core, `duty` bench, `signoff sim` of f7bf92e |
| Largest and static phase error, last 20 cycles (ps) | at most 100, ±40 | 27.61, 17.28 | 6.01, 3.10 | Settling run, 663ec1f, with its behavioural feedback edge (see Closed-loop run) |
| Hunting (ps rms) and decision values | at most 3, at least 2 | **8.42**, **1** (`crossing-hunting`) | 1.54, 2 | Settling run, 663ec1f |
| Share of the start lag removed by the tenth edge (%) | at least 50% | 50.99 | 102.4 | Check run, 663ec1f |
| Model against transistors on the phase step (%) | at most 20% | **29.37** (`crossing-model-agreement`) | 13.73 | Check run and the model's step, 663ec1f |
| K_f at N = 8, 10, 12 | | 0.646, 0.605, 0.586 | 0.785, 0.793, 0.794 | Model's block fits, 0e4459c (N = 8 the same on 663ec1f) |
| Crossover at N = 8, 10, 12 (MHz) | | 1.689, 1.600, 1.567 | 2.169, 2.218, 2.251 | Model's block fits, 0e4459c |
| Crossover off its design value (%) | at most 15% | **21.66** (`crossing-crossover`) | 12.53 | Model's block fits, 663ec1f |
| Bandwidth (MHz) and peaking (dB) | 1 to 4, at most 3 | 2.589, 1.311 | 3.913, 1.322 | Model, 663ec1f |
| Random jitter at N = 12 (ps rms) | at most 12 | 9.604 | 9.52 | Estimate, model, 663ec1f |
| Cold start (µs) | at most 20 | 16.47 | 15.18 | Model, 663ec1f |

The hunting, the decision count and the step comparison miss at the slow-cold crossing for the reasons given in the note "Loop bench at the slow-cold crossing". `bb_sampler` there keeps its earlier decision over about 6 to 25 ps of phase error, so the settling run ends on one run of late decisions before the tracking step. The model has no counterpart of the transistor loop's pulse-driven `vprop` offset in lock, so its ring starts about 2000 ppm fast and the difference is made over the first two compared cycles. At the same crossing the CTAT follower of `bias_gen` is in triode, with 38 mV between drain and source (schematic, `bias_gen` deck, 3d507fe), which no row reads (listed, `crossing-bias-ctat-follower`). Power is judged at tt alone and was not recorded at the crossings.

### Duty cycle

The `duty` bench (`benches/duty.py`) runs the extracted core with the schematic `out_buffer` into 200 fF and the schematic `duty_detector`, one mismatch sample a run, in one interactive ngspice session, so the sample keeps its mismatch across `alterparam` and `reset`. At 1.2, 1.0 and 0.8 GHz it reads the duty at mid-code, then runs the search of `duty_trim` against the detector's own decisions: a binary search of the 31-unit trim in each chop state, with the RC node preset near mid-rail before each decision, then the mean of the two codes. A comparator offset of 25 mV referred to the chopper's inputs is applied as a preset of the filter nodes, of opposite sign in the two chop states, positive at 1.0 GHz, negative at 0.8 GHz and none at 1.2 GHz. The comparator clock is held high in steps of 1.2 ns until the chop decode shows the comparator's result, up to the design's 10 ns half reference period (note "Duty detector decision at the slow-cold crossing"). At 1.2 GHz three tracking bursts follow the search, six in the crossings configuration. Each sample prints its own figures (`untrimmed_1p2_pct` and the others), and the rows take the spread over the samples. A sample took 3.4 to 6.4 CPU minutes in the `signoff sim` runs below, with six samples side by side on the machine's 8 cores.

The buffer's converter couples each doubler output through a 170 fF MIM cap into an inverter held at its own threshold by a 31 kOhm res_high_po feedback resistor, so the inverters' threshold mismatch does not reach the duty, and the 31 trim units draw a steady total current from the two inputs, split by the code. The inverters are lvt devices (nfet_01v8_lvt W 3 L 0.15, pfet_01v8_lvt W 7.5 L 0.35), because regular-Vt ones had too little gain at ss, -40 °C and 1.71 V and gave no `clk_out` edge there (notes "Output buffer converter on self-biased inverters" and "Output buffer without edges at the slow-cold crossing"). The trim units are 4.8 µm long, 0.64 of the current of the earlier 3 µm units, so that a code moves the duty by about 0.5% with the doubler driving at tt, and two fixed units of the same length on `in_n` centre the range. Half the current took the ideal-drive room under 3.1% at every corner and put an 8-unit step 1.17% outside its settled duties (note "Duty tracking: a step larger than the row's margin, and the detector's dead band").

The detector's StrongARM input pair is nfet_01v8_lvt W 32 L 1 and its latch devices W 2 L 0.5, buffers drive its SR latch, and its chopper switches are lvt, because regular ones barely conduct at mid-rail at ss, -40 °C and 1.71 V, where the large pair then carried one decision's kickback into the next. The divider puts the reference at 49.60% of vdd, because the trim drives the `clk_out` mean to it and the duty at vdd/2 lies -0.02 to 0.47% above the mean with the buffer's own edges into 200 fF (every decision window of the `duty` bench runs below, at the three corners and both crossings). The `duty_detector_offset` deck reads the threshold in each chop state, starting from each latch state, over nine halvings to 0.02% of vdd, one decision from the operating point each. Its band, the widest half-gap between the chop thresholds, is what tracking can hold the code in (row `detector_band`, at most the 10.4 mV that the logic bench's drift cases take).

| Figure | tt | ss_hot | ff_cold | Run |
|---|---|---|---|---|
| Duty after trim, 10 samples, 0.8 to 1.2 GHz (%) | 49.47 to 50.15 | 49.09 to 50.08 | 49.31 to 49.98 | Extracted core, `duty` bench, `signoff sim` of f7bf92e |
| Duty at every code that tracking applies, same samples, 1.2 GHz (%) | 49.49 to 50.42 | 49.08 to 50.71 | 49.33 to 50.22 | Same runs |
| Duty at mid-code, same samples (%) | 48.82 to 50.71 | 49.24 to **52.25** | **48.495** to 50.23 | Same runs |
| Untrimmed duty sigma at 1.2 GHz over the 10 samples (%) | 0.55 | **0.91** | 0.49 | Same runs (stretch row `duty_untrimmed_sigma`, at most 0.87) |
| Detector band, worst of 10 samples (mV) | 2.99 | not run | not run | Schematic, `duty_detector_offset` deck, `signoff sim` of f7bf92e |
| Output buffer duty at codes 0, 15 and 31, ideal drive (%) | 44.84, 50.44, 56.08 | 44.26, 51.97, 59.78 | 46.02, 50.07, 54.17 | Schematic, `out_buffer` deck, `signoff sim` of f7bf92e |
| Trim room about 50% at 1.2 GHz, ideal drive (%) | 5.16 | 5.74 | 3.98 | Same runs |
| `clk_out` duty at codes 0, 15 and 31 with the doubler driving, 1.2 GHz, nominal sample (%) | 42.27, 49.86, 57.44 | 36.54, 51.05, 64.30 | 42.38, 49.37, 56.59 | Extracted core, `duty` bench's deck with the code forced, f7bf92e's circuits |
| Duty step a code with the doubler driving, codes 8 to 24, nominal sample (%) | 0.48 | 0.79 | 0.45 | Same run |
| Trim room with the doubler driving, nominal sample (%) | 7.44 | 13.46 | 6.59 | Same run |
| Room needed: four sigma, 1.7% for 3° of quadrature error and 1.4% for 25 mV of comparator offset (%) | 5.28 | 6.74 | 5.07 | From the sigma and the 3.1% |
| `out_buffer` power into 200 fF at 1.2 GHz (mW) | 2.44 | 2.17 | 3.00 | Schematic, `out_buffer` deck, `signoff sim` of f7bf92e |

The `out_buffer` deck drives the buffer with ideal 400 mV pulses through 1 kOhm, and its range, step and room are for that drive (row `buffer_trim_room`). With the extracted core's doubler driving, the range and the step are larger. The forced-code run holds each code for 4 ns and eight periods after the `duty` bench's bias search at 1.2 GHz (a scratch copy of the bench, outside CI; note "Output buffer end codes with the doubler driving"), and on this buffer every code it ran gave edges at every corner (codes 0, 1, 2, 4, 8, 15, 16, 24, 28, 30 and 31). Codes 3, 5 to 7, 9 to 14, 17 to 23, 25 to 27 and 29, 1.0 and 0.8 GHz, mismatch samples and the crossings were not run. The TRIM register lets a user apply any code while `duty_enable` is 0.

Every sample trims into 48.5 to 51.5% at every corner (row `duty_trimmed`, 49.09 to 50.15% in all), and no chop-state code rails. With the doubler driving, the room holds four sigma of the bench's spread plus the 3.1% at every corner, with least to spare at ff_cold (1.52%). The untrimmed sigma misses its stretch row at ss_hot (0.91%). The untrimmed duty misses its stretch row at ss_hot and ff_cold, 48.495 to 52.25% in all. The planted fault `tests/faults/out_buffer_steer_on_bit.patch` gives each steering nfet the unit's bit where its inverse belongs, so the difference of the two inputs' currents no longer follows the code, and the trim room row then fails (-1.78, -3.70 and -1.38% at tt, ss_hot and ff_cold, `signoff sim` of the patched deck on f7bf92e). At the crossings three mismatch samples trim into 49.09 to 50.15% (see Crossings).

While `lock` is high, tracking keeps the search's mean on the buffer and flips only the chop, in a burst every 256 cycles. When both chop states read the same way, both codes step by one and the mean moves with them, and otherwise nothing moves. Where the two chop thresholds lie within a step, the code therefore alternates between the two codes about the detector's centre, and where they lie further apart it holds anywhere between them, so the duty can move by one detector band plus one step before tracking corrects it. The bench follows the search at 1.2 GHz with three bursts and reads the duty at every code they apply (row `duty_tracking`). At every corner the samples alternate between two codes about the detector's centre, because its band (2.99 mV at most at tt, 0.17% of duty) is narrower than a step, and every code they apply lies within 49.08 to 50.71%. At the slow-cold crossing three samples read 49.28 to 50.77% over six bursts and the nominal sample 49.15 to 50.50%, and at the fast-hot crossing three samples read 49.08 to 50.42%.

`benches/duty.py --warming` searches at 1.2 GHz at 27 °C and then tracks with two bursts at each step as the die warms to 125 °C in steps of 10 °C and cools to -40 °C in steps of 20 °C, each step a new transient from the codes that tracking left, with the bias found again for 1.2 GHz. It runs on four mismatch samples at tt through `crossings/warming.toml` (`make duty-warming`, outside CI), and row `duty_warming` reads the duty at every code that tracking applies. Over the four samples every applied code lies within 49.05 to 50.52%, on codes 11 to 18 (`signoff run crossings/warming.toml` on f7bf92e, 18.2 to 18.4 CPU minutes a sample). At tt the duty at a held code rises by about 0.6% from 27 to 85 °C, and the step a code grows from about 0.35% at -40 °C to 0.6% at 125 °C, so tracking moves the code a few times over the sweep and alternates between two codes at most temperatures. These four seeds give the detector no offset near the row's edge, so the run does not show how far a large offset's dead band lets the duty drift (note "Duty tracking: a step larger than the row's margin, and the detector's dead band").

The trim code reaches the buffer through kit buffers while the loop tracks, so `benches/out_buffer_step.sp` steps it on a running 1.2 GHz clock with its bits 0 to 100 ps apart, at eight phases of the step, and measures every cycle's duty. Its first run found one cycle 9.14% outside the settled duties on an 8-unit step, because an off unit's node fell to ground and the unit's turn-on kicked the shared bias (R13). The units now steer their current into a held node while off, and each bit drives a matching charge on the other diode. With the 4.8 µm units the worst cycle lies 0.73, 0.26 and 0.86% outside at tt, ss_hot and ff_cold (row `trim_step_excursion`, schematic, `signoff sim` of f7bf92e; note "Trim steps on a running clock"). The coupling caps start from the operating point, not the running one, so the decks and the duty bench wait about 10 ns for the inputs to settle before they measure.

### Drawn quadrature core

`layout/quad_core.tcl` draws `quad_core` in Magic from the kit's device generators, and `make layout` extracts it (C only) and merges Magic's fingers back into multi-finger devices (doc/notes/layout-finger-merge.md). The four delay cells sit in one row in the order 4, 1, 3, 2, the outer two mirrored, so every stage drives the same length of channel wire. The doubler and its dummy sit above and below the row and are mirror-symmetric about its centre, so I and Q reach the doubler on mirrored paths of equal length. The replica bias, the tail and load capacitors and the taps sit along the bottom. Each leaf is drawn once and placed, and every port is labelled on metal in the top cell.

| Figure | tt | ss_hot | ff_cold | Run |
|---|---|---|---|---|
| Area, bounding box (µm²) | 61176 | | | `signoff run signoff/quad_core.toml` |
| DRC errors, Magic and KLayout decks | 0 | | | Same run |
| LVS | match, 164 devices and 14 ports | | | Same run |
| Extracted wiring capacitance (fF, C only) | 2732.7 in 669 capacitors, 71.2 to 76.0 on each ring node (about 10 estimated on the schematic) | | | `make layout` of 64ca38e (doc/notes/layout-ring-wire-load.md) |
| Capacitance difference of an I node and its Q twin (fF, limit 2.4) | 0.368 (in against qn; ip against qp 0.280) | | | `core_symmetry` bench, `signoff run signoff/quad_core.toml` on 7689d76, and 0.368 in CI's run of 64ca38e |
| Quadrature error at 600 MHz, worst of 20 samples (°, limit 3) | 0.48 | 0.43 | 0.71 | Extracted core, `quadrature` bench |
| Quadrature error, mean of the same samples (°) | 0.228 | 0.160 | 0.320 | Extracted core, `quadrature` bench |
| Phase of stages 1 to 2 at band 16 (°) | 45.09 | 45.07 | 45.15 | Extracted core, `ring` bench |
| Ring frequency against the schematic, band 0 and band 31 | 0.73 to 0.75 | 0.73 to 0.75 | 0.73 to 0.75 | Extracted core against the schematic CI run before the layout |

The ring runs at 0.73 to 0.75 of its schematic, inside the 0.45 to 0.8 that the architecture plans for. `Iu` was not set again: the band current's new level and temperature law put 600 MHz below the top band at every corner and crossing, and the gain by ratios holds the crossover within 9.4% of its design value on the extracted ring. The taps' level-shift followers are W = 4 µm, because at ss, -40 °C and 1.71 V followers of W = 1 µm crushed the pair's tail and the divider tap stopped toggling (doc/notes/tap-slow-cold-follower.md); the I tap and its three dummies changed together.

The `quadrature` bench (`benches/quadrature.sp`) runs the extracted core alone at 600 MHz, with the ring's band current found by a short search, and prints `error_deg`, the magnitude of Q less I less 90° at the doubler inputs, averaged over three cycles, and the phase between each pair of stages. It takes 1.4 to 2.5 CPU seconds a sample. The `core_symmetry` bench (`benches/core_symmetry.py`) reads the extracted netlist and prints the capacitance difference between each I node and its Q twin, every capacitor counted at full value on both its nodes; the row `core_iq_symmetry` holds it to 2.4 fF, which is 0.1° of quadrature at the measured 0.040°/fF. It reads 0.368 fF on this layout, and the planted fault `tests/faults/layout_qn_stub.patch`, which lets the qn channel track run on 100 µm past its last drop, fails it at 7.878 fF (`signoff run signoff/quad_core.toml` on 7689d76).

### Replica bias loop

The replica bias holds the ring's swing at `Vsw` through an OTA that drives `vbp`, the gate of the replica load and of the eight ring loads. Its 26 x 26 µm cap_mim_m3_1 sits across the replica load, from `vbp` to `rep`, so the loop crosses unity at the OTA's transconductance over this capacitor in every band, while the load's gain from `vbp` to `rep` rises several times toward band 0. A capacitor from `vbp` to the supply let the loop oscillate in the lowest bands at slow process and -40 °C (note "Replica loop oscillating in the low bands").

The `replica_loop` bench (`benches/replica_loop.py`) breaks the loop at the OTA's replica-side gate, where every path around it passes, on the ring bench's bias chain and the extracted core, and takes the loop gain by Middlebrook's double injection from 100 kHz to 3 GHz in bands 0 to 4 at code 0, band 16 at code 512 and band 31 at code 1023. `signoff/replica_loop.toml` runs it at the sign-off corners and at ss, -40 °C, low R and C at both ends of the supply, and its project row `replica_phase_margin` asks 45° at every one. The least margin falls in band 0 at code 0 everywhere. Figures from CI's run of 64ca38e:

| Figure | tt | ss_hot | ff_cold | ss, -40 °C, 1.71 V | ss, -40 °C, 1.89 V |
|---|---|---|---|---|---|
| Least phase margin (°, at least 45) | 59.70 | 61.89 | 57.82 | 56.62 | 54.57 |
| Unity gain at that point (MHz) | 34.4 | 25.4 | 45.8 | 42.4 | 51.2 |
| Unity gain over the seven points (MHz) | 28.0 to 34.4 | 16.9 to 25.4 | 41.2 to 45.8 | 29.3 to 42.4 | 41.6 to 51.2 |
| Least gain margin (dB) | 20.6 | 21.1 | 20.1 | 19.5 | 18.5 |

Six mismatch samples at each slow-cold supply read 54.02 to 55.00° at 1.89 V and 56.26 to 56.76° at 1.71 V (`signoff sim --samples 6` on 64ca38e's core, four of the six at 1.71 V, since two ran out of time on a loaded machine). A 400 ns free-running transient at ss, -40 °C, low R and C leaves 0.07 to 0.16 mV of ripple on `vbp` in bands 0 to 4 at both supplies. The bench takes 0.34 to 0.57 CPU minutes a corner.

### Logic bench and flow

`make synth` maps `almquad_ctrl` to sky130_fd_sc_hd in 25698 µm² of cells (tt Liberty, before placement). The stock OpenROAD flow places and routes it in a core of 76328.2 µm² (3251 cells at 38% utilisation), with the figures of the Specification rows. The logic bench closes the logic's loops around the model at the nominal parameters and at both ends of their range, with the sampler model's jitter drawn afresh at every decision (doc/notes/model-sampler-seed.md). It and the reset test took 0.21 CPU minutes together in the CI run on 7aef642. The results below come from a logic bench run of f8bb4c5, whose logic is that of this design.

| Group | Cases | Result |
|---|---|---|
| Cold start | N = 8, 10, 12, four start phases, nominal, low and high sets (36); a preset band with no bias settle at N = 8 and 10, as the loop bench's host starts (2) | all lock, 13.72 to 15.59 µs from reset release; the preset starts release the divider in the written mode and lock in 4.77 and 5.11 µs |
| Mode change | every change between N = 8, 10 and 12 at each set (18) | `lock` falls 4 cycles after the write, lock back in 7.47 to 15.26 µs, shortest `clk_out` period 804.3 ps at N = 12 (limit 767 ps) |
| Reference | 1 ms late start, stopped high and low after lock at each N, dead from reset held low and high (9) | `lock` falls 17 to 19 feedback cycles after the stop, band search before the restart, relock in 14.22 to 14.99 µs, `ref_dead` read 0.90 µs after reset |
| Reference stopped while `load` is high | stopped high and low in ALIGN and in RELOAD, at N = 8 and 12 (4) | `ref_dead` 0.68 to 0.97 µs after the stop, within the 0.90 µs of the dead-reference case, and relock in 13.84 to 14.79 µs when it returns |
| Band edge | target 1.7% below bands 1 to 9 at each N (27) | lock in 13.73 to 15.83 µs, no cycle at a rail |
| Calibration error | ring at 0.45 and 1.6 times its range, then brought back and retried by a write of the same mode or of `en` (2); ring 10.5, 11 and 12% beyond band 0 at N = 8 and band 31 at N = 12 (6) | `cal_error` with `lock` low at 10.50 to 14.71 µs, no band walk; after the retry `cal_error` clears in 0.15 µs and the loop locks 11.66 and 11.97 µs after the write |
| Calibration reach | ring 9% beyond band 0 at N = 8 and band 31 at N = 12, K_f 0.97 (2) | lock in 15.51 and 15.13 µs, at codes 148 and 940 |
| Duty | offset ±6.5% and comparator offset ±25 mV with the buffer's step of 0.46% a code at tt (4); comparator offset ±25 mV with its step of 0.83% at ss_hot (2); a 2.5% drift of the duty either way over 20000 cycles after the search, with 10.4 mV of comparator offset against the drift, the 0.83% step and the `clk_out` mean 0.55% under the duty at vdd/2, more than the duty bench's 0.47% (2). The model's detector compares the mean with a reference at 49.60% of vdd. Every `clk_out` cycle's duty is watched through 2112 cycles of tracking, or through the drift | lock in 13.73 to 14.91 µs, 49.58 to 49.83% after the search, inside the after-trim budget of 50 ± 0.53%; every cycle within 49.58 to 50.29% while tracking, and within 49.56 to 50.75% through the drift, with the code following it (logic bench of f7bf92e, outside CI) |
| Drift | ±6.41% ramp over 20000 cycles after lock at N = 8 and 12 (4); a ramp in band 10 at N = 10 that would carry the code to 980 or 44 (2); a ramp past the window in band 31 at N = 12 and band 0 at N = 8, then a retry with the ring brought back (2) | lock held through the ±6.41% ramps, integral code 159 to 826; in band 10 the band walks 264 and 271 cycles after the code left the window (at 964 and 60), to band 12 and band 8, and lock returns 13.18 and 13.56 µs after the drop; at the end bands `cal_error` at codes 960 and 63, and lock 12.24 and 13.38 µs after the retry |
| Loss of lock | forced one-sided runs of 30 cycles, paired and unpaired; steps of 4% and 15%; ramps of ±15% over 100 cycles (6) | lock held through the forced runs; the 4% step drops lock after 131 cycles with Ki back at acquisition at once and relocks in 9.54 µs; the ramps drop lock on the slip and relock in 9.52 and 12.06 µs; **the 15% step fails (112 checks)** |

The 15% step jumps the model's ring by 15% with `lock` high, so 112 `clk_out` periods (about four reference cycles) are shorter than the faster mode's less 8% before `lock_detect` sees the slip and drops `lock`. No logic clocked by the reference or the feedback clock can drop `lock` before the first short period, and three recorded attempts (slip detection with a band walk, the slip seen half a period sooner, an early slip in the feedback domain) each left the 112 failures. The loop then walks the band and relocks, in 9.46 µs in this run (note "Loss of lock: an offset the tracking step cannot take up, and slips", pending row `almquad:spec:logic_bench`).

### Power

The analog top is measured on transistors in the loop bench's check run at 1.2 GHz into the 200 fF spine. The logic is estimated by OpenSTA on the routed layout's extraction at tt_025C_1v80 with every clock at 50 MHz, the bus idle and the resets static, and the same figure is used at every corner. The check run has one supply, so the blocks inside the analog top are given from their own benches where one measures power.

| Part | Budget (mW) | tt | ss_hot | ff_cold | Run |
|---|---|---|---|---|---|
| Ring, replica bias and `vtoi` | 4.5 | 4.06 | 4.39 | 4.10 | Schematic operating point at the lock codes, before the gain by ratios and the layout (doc/notes/replica-noise.md) |
| Doubler | 1.4 | 1.32 | | | Schematic, `doubler` deck at 600 MHz, first loop's `make benches` |
| Output buffer into 200 fF | 2.7 | 2.45 | 2.18 | 3.00 | Schematic, `out_buffer` deck |
| Tap, dummy, dividers | 0.7 | 0.20 (tap alone) | | | Schematic, `tap` deck with the earlier 1 µm followers |
| Bias and DACs | 0.5 | 0.50 (`bias_gen`, 277.6 µA) | | | Schematic, `bias_gen` deck |
| PFD, pump, sampler, duty detector | 0.6 | not measured alone | | | |
| Analog top | 10.4 | 13.33 | 12.74 | 14.71 | Check run |
| Logic in lock, every clock (`pclk` included) at 50 MHz | 0.5 | **2.387** | 2.387 | 2.387 | `make flow` of 3101097 (`flow/logic_power.txt`) |
| Whole IP | 16 (specification, at tt) | 15.72 | about 15.13 | about 17.10 | Sum of the two |

The IP meets the power row at tt with 0.28 mW to spare (15.72 mW, with the 2.387 mW of the 38% flow), with `pclk` at 50 MHz. The logic's SDC times `pclk` at 100 MHz, and `pclk` must keep running for the load watch. On an earlier logic the flow gave 3.524 mW with `pclk` at 100 MHz, 2.64 mW at 50 MHz and 1.77 mW with it stopped (flow runs of 8d45056, note "Logic power from the flow against its budget line"), so the `pclk` domain costs about 0.0175 mW a MHz. With the same 0.88 mW more, a `pclk` at 100 MHz would put the IP near 16.6 mW, over the row. By that slope the row holds up to a `pclk` of about 66 MHz, an estimate from the earlier logic and not a run. This logic was not run with `pclk` at 100 MHz. The ss_hot and ff_cold sums add that logic power to the same run's analog top. The row is judged at tt alone, and ff_cold lies over 16 mW. The lvt inverters of the buffer's converter draw 0.40 mW more at tt than the regular-Vt ones did (2.45 against 2.05 mW in the `out_buffer` deck), which is most of the analog top's rise from 12.85 mW in the CI run on 7aef642. The logic is 4.9 times its budget line, because its 3251 cells clock every register on every edge, and the clock trees and the registers' internal power make nearly all of it. At 38% utilisation the clock tree spans a larger core, which added 0.066 mW against the 40% placement of the same logic. Clock gating of the registers that hold in lock is not done yet (note "Logic power from the flow against its budget line").

### Noise

Random jitter and phase noise are estimates from simulated sensitivities and device noise. The budget takes the ring's impulse sensitivity from 30 charge kicks of 2 fC in one transient, the delay cell's noise current from `.noise` at eight points of the cycle, `.noise` of the bias chain, the replica, the pump and filter, and the loop's transfer functions with gains measured at the same corner. The model bench injects the same sources into the locked model as seeded sequences and integrates the edges' time-interval error from 10 kHz to 25 MHz.

| Line (ps rms, 10 kHz to 25 MHz, N = 12) | Budget | tt | ss_hot | ff_cold |
|---|---|---|---|---|
| Ring (thermal and flicker of the cells) | 5 | **5.99** | **6.78** | **5.32** |
| Replica bias (`vbp` noise on all eight loads) | 2 | **5.66** | **5.77** | **6.56** |
| Bias chain shared by the tails | 3 | **4.14** | **4.00** | **4.30** |
| Proportional path | 2 | 1.22 | 1.24 | 1.28 |
| Integral DAC sigma-delta | 1.5 | 1.10 | 1.17 | 1.22 |
| Dividers, PFD, sampler | 2 | 0.10 | 0.17 | 0.08 |
| Linear sum | 12 | 9.37 | 9.91 | 9.64 |
| Model with the integral path live, hunting and sigma-delta included | 12 | 8.79 | 9.07 | 9.11 |

These are the model bench's figures in CI's run of 64ca38e, on the extracted core (estimate), at the N = 12 lock point alone. N = 8 and 10 were not estimated. There the ring runs at 400 and 500 MHz on other bands and codes and the loop's gains differ, so the N = 12 figures are not known to be the worst mode's. Against the CI run on 7aef642, before the replica's Miller capacitor, the ring line moved by -0.24 to +0.01 ps and the replica line by under 0.1 ps. The V-to-I's degenerated followers put their own thermal noise into `vbn` in full, so the bias chain line rose from 3.15 to 3.57 ps to 4.05 to 4.31 ps when the gain was set by ratios; the vbn diode and the V-to-I's vprop-side sink lead it, and `bias_gen` as a whole gives under 1 ps (doc/notes/bias-chain-jitter.md). The higher crossover lowered the ring and replica lines. The ring line is thermal noise of the ring's tails at a figure of merit of 148.5 to 149.1 dB, and 5 ps at ss_hot would take 1.83 times the ring current, past the power row (doc/notes/ring-jitter.md). The live figure is lower than the linear sum because the integral path removes flicker below about 100 kHz that the proportional path alone leaves. The replica line is out of reach within the power row, since it is thermal noise of the replica's own tail and load and 2 ps would take about 16 to 22 mA (doc/notes/replica-noise.md).

### Blocks at tt

Each figure comes from the block's bench at tt (schematic, 1.8 V, 27 °C). The `out_buffer` line comes from the sign-off run of 663ec1f (schematic, driven by 400 mV pulses through 1 kOhm), the `bias_gen` and `cp_filter` lines from `signoff sim` runs of this design and its gain's tree, the `band_dac`, `int_dac`, `delay_cell` and `bb_sampler` lines from `signoff sim` runs of the design before the flat proportional gain, and the others from the first loop's `make benches`, since those blocks and their decks did not change.

| Block | Figures |
|---|---|
| `bias_gen` | 20.3 uA at each of its nine other outputs and 22.95 uA at `iband_ref`, which adds a share of the constant-gm core current to the mix and rises 17.3% from -40 to 125 °C, 277.6 uA from the supply, 2.5 us from `en` to 90% of its current |
| `band_dac` | `Iband` 21.9 to 83.1 uA over codes 0 to 31, steps of 9.1% at code 0 and 3.8% at code 15 |
| `int_dac` | 55.2 uA full scale at `Iband` 49.8 uA (1.11 `Iband`), 0.14 LSB DNL at 127 to 128, 0.08 LSB INL at 512, unit gate filter 6.4 kHz, 5.5 MHz with `hold` set |
| `delay_cell` | 180 ps delay, 434 mV swing, 224 uA tail |
| `doubler` | 1200 MHz out of 600 MHz I and Q, 50.0% duty, 48.3% with Q 3° late, 1.32 mW |
| `tap` | followers W = 4 µm since the slow-cold crossing's runs (doc/notes/tap-slow-cold-follower.md); 50.7% duty, 214 ps delay and 0.20 mW at 600 MHz with the earlier W = 1 µm followers |
| `div2` | divides by 2 at 600 and 800 MHz |
| `div456` | divides by 4, 5 and 6, with `fb` high for 49.4 to 50.2% of its period |
| `pfd` | 257 ps reset pulse in lock, both outputs held low by `hold` |
| `cp_filter` | `cp_pump` deck: one pump ratio in every mode, a gain of 2.737 from `icp_ref` (22.25 to 8 drawn), 9.99 kOhm; the reference is `vtoi`'s copy of 0.22 `Iband` |
| `bb_sampler` | with its pins loaded as in the analog top: decision point 17.5 ps of `fb` delay at the pins, right decisions at -72, -32, -12 and +28 ps, resolution 63 to 108 ps |
| `duty_detector` | reads 49.0% as low and 51.0% as high in both chop states |
| `out_buffer` | lvt self-biased converter: 50.44% duty at code 15 and 50.81% at code 16, 44.84 to 56.08% over the trim range in steps of 0.36% with the deck's ideal 400 mV drive (with the doubler, see Duty cycle), 81.0 ps rise and 79.5 ps fall into 200 fF, 2.44 mW (`signoff sim` of f7bf92e) |

## Plots

![Ring tuning at tt](plots/tuning_tt.png)

Ring frequency against the band code at integral codes 0 and 1023 at tt, from the `ring` bench's `tuning.csv` in the CI run on 7aef642 (extracted core). The shaded band is 400 to 600 MHz.

![Lock transient at tt](plots/lock_tt.png)

Phase error at each reference edge and the proportional voltage in the settling run at tt, CI run on 7aef642 (behavioural oscillator and divider fitted to the extracted core, other blocks schematic).

![Phase noise by source at ss_hot](plots/phase_noise_ss_hot.png)

Phase noise at 1.2 GHz by source at ss_hot, from the model bench's `phase_noise.csv` in the CI run on 7aef642 (estimate, extracted core). The shaded band is 10 kHz to 25 MHz.

![Jitter transfer at ss_hot](plots/jitter_transfer_ss_hot.png)

Jitter transfer at ss_hot at N = 8, 10 and 12 with 5 and 12 ps of sampler jitter, from the model bench's transfer records in the CI run on 7aef642 (model fitted to the extracted core). The shaded band is the 1 to 4 MHz of the bandwidth row.

![Quadrature core layout](plots/quad_core_layout.png)

The drawn quadrature core, from the GDS that `make layout` built in the CI run on 7aef642.

`make plots` draws the first four from a sign-off run's output (`PLOT_RUN`, `build/signoff/almquad/spec` by default) and `make layout-plot` draws the layout from the built GDS. The plots here were drawn with `PLOT_RUN` and `LAYOUT_GDS` set to that CI run's folders.

## Verification

The `signoff` command runs every bench of `signoff/almquad.toml` at tt, ss_hot and ff_cold and judges it against the locked limits in `signoff/almquad.limits.toml`. `signoff/quad_core.toml` judges the drawn core alone, with DRC, LVS and its extracted netlist, and `signoff/replica_loop.toml` the replica bias loop's phase margin at the sign-off corners and at slow process and -40 °C.

### Model and logic bench

`model/` holds one real-number SystemVerilog model a block (`band_dac`, `int_dac` with its step error, `vtoi`, `ring` with its bands, tuning, drift, injected frequency noise and bias start time, `divider` with `load` and its delay, `pfd_cp` into the filter, `bb_sampler` with offset, resolution time and seeded jitter, `out_buffer` with its trim, `duty_detector` with a comparator offset, its reference and the offset of the `clk_out` mean from the duty at vdd/2), each with its parameters as inputs. `model/almquad_model.sv` closes them around the real `almquad_ctrl` and counts four assertions: no `up` or `dn` pulse in a count window, an accumulator step of exactly the scheduled Ki in every tracking cycle, no `clk_out` period in lock shorter than the faster mode's less 8%, and `hold` high within one feedback cycle of the live flag falling.

The logic bench and the model bench (`benches/model_bench.sv`, below) share the model's connections and nominal parameters through `benches/model_top.svh`. `benches/logic_bench.sv` runs in Verilator (`make logic`) and prints a line per case and `failures`, the count of failed checks and assertions. Its parameters are set at their nominal value and at both ends of their range (ring frequency ±15%, K_f 0.80 to 0.97, pump current ±20%, sampler offset ±10 ps, sampler jitter 5 to 12 ps, comparator offset ±25 mV). `benches/logic_reset.sv` runs in Icarus and counts the output bits that are unknown after reset with both clocks dead, after a few edges and after the reference stops high, every register read included.

`make bringup` builds the bring-up code with its DPI-C glue into a Verilator binary of the model with the real RTL (`sw/sim/bringup_harness.sv`), where the C program runs in a thread of its own and hands each bus access to the simulator on a `pclk` edge, since Verilator lets no simulated time pass inside a task called from C. `make test` runs the same cases, and `tests/test_bringup.py` reports each one. The 20 cases take about 1 CPU second, and 14 with the build.

Two planted faults guard the duty trim. `tests/faults/duty_trim_no_mean.patch` takes the second chop state's code in place of the mean at the end of the duty search and after each tracking burst. It leaves the comparator offset on the output (47.93 to 51.25% after the search) and fails 8 checks of the duty cases. `tests/faults/duty_trim_burst_codes.patch` puts the old tracking back, in which each burst applies the chop codes themselves, and fails 6 checks, with cycles at 48.39 to 52.08% while tracking and up to 51.58% through the drift. Both figures come from the logic bench on patched copies of f7bf92e.

### Model bench

The `model` bench (`benches/model.py`) fits the real-number model to short transistor runs of the blocks at its own corner and then runs it around the real RTL. `benches/model_fit.py` finds the lock point at N = 8, 10 and 12 as `benches/start_codes.py` does, and measures the ring's frequency and K_f there, the band and integral DAC currents into one tail, the integral DAC's unit steps, the proportional path's gain, saturation and poles (`vbn`, the replica from the ring's step response, the band gate filter), the pump currents, filter resistor and ripple pole, the PFD's reset delay, the sampler's decision point and resolution with its real loads, the tap and divider delay, the bias start time and the ring's drift at the lock codes over -40 to 125 °C. The duty path's parameters, which no block run sets yet, keep the logic bench's nominal values for the detector (the reference at 49.60% of vdd and a 0.3% mean offset) and the architecture's trim step of 0.26% a code, with the cold-start duty error of 3.6% near that step's rail. The logic bench runs the buffer's own steps at 1.2 GHz from the duty bench, 0.46% a code at tt and 0.83% at ss_hot. The fits take about 2.9 CPU minutes at tt on the extracted core. `build/model/model_bench` (`benches/model_bench.sv`, Verilator) then runs these cases:

| Case | What it gives |
|---|---|
| `transfer` | The reference phase-modulated at 16 frequencies from 0.1 to 16 MHz, 16000 cycles each, at N = 8, 10 and 12 with the sampler's jitter at 5 and 12 ps. A lock-in of the feedback phase gives the jitter transfer, its -3 dB bandwidth and its peaking. The worst bandwidth is the one farthest from 2 MHz in ratio |
| `coldstart` | Reset to lock at N = 8, 10 and 12 over four start phases, with the duty error near the trim rail and the fitted bias start time, and again at the slowest N with the target at the top of band 0's spacing |
| `drift` | The ring ramped after lock at N = 12 to the drift that the fit measured at -40 and 125 °C, over 20000 cycles |
| `noise` | The noise bench's sources at the N = 12 lock point (ring, bias chain, replica and proportional path as frequency noise, dividers and sampler as reference edge jitter) injected as seeded sequences of 2^17 reference cycles into the locked model. The time-interval error of the ring's edges is integrated from 10 kHz to 25 MHz, once with the integral path live (`rj_ps`, hunting and sigma-delta included) and once with its code held (`rj_frozen_ps`), beside the noise budget's linear sum (`rj_linear_ps`) |
| `step` | The loop bench's check run in the model (below) |


The proportional gain is set by ratios (doc/notes/gain-by-ratios.md). `vtoi` copies 0.22 `Iband` onto its `icp` output, which is `cp_filter`'s pump reference, and the pump mirrors it by 22.25 to 8 in every mode. The V-to-I's input is two super source followers, one on `vprop` and one on `vprop_ref`, each at a fixed 0.12 `Iband`, whose sources are joined by a 4.3 kOhm res_high_po resistor of the filter resistor's width, and the current through it is copied onto `vbn`. Its transconductance is then the resistor's, the pump follows the band current that the tails carry, and the crossover is K_f times 0.61 times the ratio of the two resistors over the tail's share of `Iband`, times `f_ref` over 2π. `bias_gen`'s CTAT pump reference and `cp_filter`'s per-mode units are gone. The design crossover is 2.0 MHz, the highest that keeps the worst bandwidth under 4 MHz at the fast-hot crossing, where K_f is highest (3.92 MHz there). The fits on the extracted core put the crossover at 1.94 to 2.19 MHz over N and the corners, within 9.4% of the design value, and the project row `crossover` bounds that at 15%; at the slow-cold crossing K_f falls to 0.59 to 0.65 and the crossover to 1.57 to 1.69 MHz, 21.66% off (listed). The tracking Ki is 1/64 LSB, which puts the integral corner at 0.12 to 0.16 of the crossover at 5 ps of sampler jitter, over the planned 0.15 at tt and at ss_hot for N = 8 (listed, `loop-integral-corner`). The live random jitter is lower than the frozen one, because the integral path takes out flicker below about 100 kHz that the proportional path alone leaves.

The proportional path's fit takes as full scale the offset of `vprop` at which the tail stops moving, widening its sweep from ±0.4 and ±0.5 V up to the nearer rail from `vprop_ref` (doc/notes/fit-prop-saturation.md); it saturates within the first sweep at every corner.

The crossover rows come from the `model_gain` bench (`benches/model_gain.py`), which makes the fits' lock point searches, tail runs and full-scale tail runs alone, with the same arithmetic, so its crossovers equal the model bench's `fit_crossover_mhz_n8` to `_n12` (2.184, 2.103 and 2.07 MHz from both at ff_cold, `signoff sim` of each on this design). The planted fault `tests/faults/cp_filter_pump_double.patch` draws both pump mirrors with four units where two set the pump. CI's fault check reruns the `model_gain` bench at every corner on the patched copy, and the crossover row fails there, 93.66, 109.8 and 117.8% off the design value at tt, ss_hot and ff_cold, in 2.4 to 2.7 wall minutes a corner (`signoff run signoff/almquad.toml --only faults` on this design, model fitted to the extracted core). The `cp_pump` deck still reads the pump's gain from its reference (row `pump_gain`, 2.5 to 3.06).

### Noise budget

The noise budget (`benches/noise.py`, `tools/noise_budget.py`) estimates random jitter at each corner from device noise. The model bench runs it at the N = 12 lock point, injects the same sources into the model and prints the budget's lines as `model.budget_*`, which the project rows read, so the sources are simulated once a corner in CI. The `noise` bench runs the same budget alone, with the gains it measures as extra figures, in the crossings configuration (`make crossings`); the sign-off configuration no longer lists it, since no row reads it. It measures the ring's impulse sensitivity from 30 charge kicks of 2 fC spread over the cycle in one transient, and the differential noise current of a delay cell at eight points of the cycle with `.noise` (bias held noiseless, so the shared chain is not counted twice). It runs `.noise` from `bias_gen` through the DACs and `vtoi` to the tails of two stages and keeps the part they share, and `.noise` of the charge pump and filter. The sigma-delta line takes one LSB of uniform error each cycle, and the gates between the ring and a decision take 14 kit inverter stages with the noise and slew of one. The loop's transfer functions use gains that the bench measures at the same corner: K_f, the frequency step of an LSB, the proportional gain from the pump current, the resistor and `vtoi`, the ripple and proportional poles, and the bang-bang gain for 5 and 12 ps of sampler jitter (the worse of the two is reported). Bang-bang hunting is not in this estimate. The loop bench measures it, and the model's live noise run includes it.

### Closed-loop run

The whole loop on transistors took 36 to 52 CPU minutes a corner for 64 reference cycles, and the hunting row needs about 150, so the `loop` bench (`benches/loop.py`) makes the two runs that the specification puts in place of one over 30 minutes (doc/notes/loop-two-runs.md). Each figure names its run in the bench's log.

- Start codes: `benches/start_codes.py` finds the band and integral code for N x 50 MHz at the bench's own corner and N from six short runs of the bias chain and quadrature core (a band search at code 512, then the code between two bracketing runs), about 0.45 CPU minutes.
- Fit runs: the bias chain, a held `cp_filter`, the real `osc_path` and the tail copies, 22 ns each, at the start code less and plus 32 LSB, fitted again around the code that the line gives for the target when it falls outside the two. Each gives the ring's frequency and the current of a copy of the ring's eight tails on the same bias lines, and a line through the two is the behavioural oscillator's tuning at that corner.
- Settling run: every block as transistors except the quadrature core, the output buffer, the duty detector and the dividers, for which the behavioural `osc_path` of `benches/models/osc_path.sp` (wrapping `osc_model.sp`) is included in place of `analog/osc_path.sp` (the replica bias and the tail copies as transistors, the fitted line, an integrator of the frequency offset behind one pole at the block fits' replica pole, and a divided-phase edge through 1 kOhm). The integral path is co-simulated, `ref_clk` comes through a kit inverter with 100 ps edges, and the run starts at the preset codes with the feedback 5 ns late. The host shim writes the start codes over APB and releases the logic's reset, the logic's reset synchroniser and sequencer take reference edges 1.5 ns apart up to the edge that sets `load`, and the edge at 16 ns clears `hold` and `load`, so the feedback then starts about 5 ns late against the next edge. `benches/loop.py` reads the count of those edges and the levels at the release from the RTL in Icarus. The band and integral codes are the start codes, with no regard to the integral DAC's unit boundaries. The integral path is held for 12 reference cycles while the proportional path removes the start error, then acquires at one LSB a cycle and halves its step at each change of sign of `early` down to 1/64 LSB. It runs 150 reference cycles; the lock figures come from the last 20, the hunting figures from the last 40, and the run fails when `early` does not take both values over the last 20. `tracking_edge` gives the compared edge from which the integral step is 1/64 LSB (148, 98 and 78 at tt, ss_hot and ff_cold in the sign-off run of 663ec1f, against the hunting window's first edge at 110, listed as `loop-hunting-window`).
- Model: the loop bench makes the model bench's block fits at N = 12, whose lock point also gives the start codes above. After the settling run it locks the model with the settling run's band preset and no band search (model bench case `preset`), moves the model's ring frequency by γ (the fitted d ln f / d code) times the model's lock code less the settling run's, and locks it again until the two codes lie within 0.5 LSB (at most four moves). The mean integral code and static phase over the last 64 cycles are the lock point that the check run and the model's step start from, both in the settling run's band and from the same code (doc/notes/model-step-same-band.md).
- Check run: the whole top on transistors (every analog block, the extracted core, the 200 fF spine, the duty detector) in the settling run's band, six LSB below the moved model's lock code, with the logic built with one cycle of phase settle (`build/cosim/loop_host_check.so`), so the integral path acquires at one LSB a cycle from the third edge and passes the lock code within the run. An align run of 31 ns, the same deck up to its first locked reference edge, is kept because the ring's phase when `load` falls is known only to within a ring cycle. It places that edge 200 ps before the feedback against the model's static phase. Over ten reference cycles the run counts the ring cycles in each feedback period, measures the share of the 200 ps removed by the tenth edge, reads the sampler's first decision and the integral code ahead of each edge, and measures the analog top's supply power (`analog_power_mw`). The power row's `power_mw` adds the logic's power in lock from the flow (`logic_power_mw`, the one line `logic_power_mw = X` of `flow/logic_power.txt`, which `make flow` writes and the `flow` bench checks against its own run), and the bench fails at its start when that file or line is missing.
- Step comparison: the model's `step` case repeats the check run in the model from the same band, code and first phase error. `step_mismatch_pct`, the `model_agreement` row, is the largest difference of the two phase errors over edges 1 to 10 as a share of the step (the first error less the model's static phase), and `step_code_mismatch_lsb` is the largest difference of the integral codes over edges 0 to 10. Two planted patches were run on copies at tt outside CI (doc/notes/model-planted-code-register.md). With the model's integral DAC gain doubled, the moves still put the model on the lock code, and `step_mismatch_pct` reads 31.82% because six LSB below it the patched ring starts twice as far from its target. With the code register's half period taken out, which leaves the lock code alone, it reads 16.13% against 16.48% unpatched, since the check run's feedback edges scatter by up to 18 ps with its 40 ps time-step cap; that fault is not caught (listed, `model-planted-timing`).

In the sign-off run of 663ec1f the settling run locks at every corner with 8.33 to 19.31 ps of largest error over its last 20 cycles, -16.72 to 5.56 ps of static phase error and 1.62 to 2.00 ps rms of hunting over its last 40, with both decision values over the last 20. The model as fitted locked 4.7, 1.4 and 8.0 LSB above the settling run's code at tt, ss_hot and ff_cold, so its ring was moved once by 861, 262 and 1627 ppm. The check run starts in bands 20, 27 and 16 at codes 543, 540 and 425, counts 12 ring cycles in every feedback period, reads the first decision as late, removes 81.0, 101.9 and 71.8% of its start lag and draws 13.33, 12.74 and 14.71 mW. The model's step from the same start differs from the transistors' by 14.89, 17.09 and 17.79% of the step at most (row `model_agreement`, met), and the integral codes agree at every edge. The lvt output buffer moved these figures from the CI run on 7aef642 (12.76, 17.33 and 16.30% of the step), since the fit runs and the check run carry the real output path. The model bench's `step` case, which runs the same comparison in the model alone, also runs at N = 8 and 10, because a preset start with no bias settle now releases the divider in the mode written during reset (note "Preset start with no bias settle: the divider released in mode 2").

`make loop-n` closes the whole loop on transistors at tt at N = 8 and N = 10 for 64 cycles (schematic, outside CI, doc/notes/loop-other-n.md; made with the bench's earlier deck, whose static codes came through kit buffers). Both lock: 57.3 and 22.5 ps of largest error over the last 20 cycles, -11.1 and -11.7 ps of static phase error, 7.84 and 8.48 mW. N = 8 needed the acquisition step of one LSB a cycle, since its preset sat 30 LSB from the lock code. `make loop-long` runs the whole transistor loop for 150 cycles at tt (schematic, outside CI, 94.5 CPU minutes while other runs shared the cores): over its last 40 cycles the hunting is 2.69 ps rms and 5.18 ps peak, with 19.9 ps of largest error and -15.4 ps of static phase error over the last 20.

The static phase error rows are the settling run's. Its feedback edge is the behavioural divider's steep edge through 1 kOhm, not the divider's own `a21o_2` output, and `bb_sampler` decides through kit inverters whose delay follows the slope of the edge they see, so the settling run does not reproduce the divider's edge at the sampler. The whole loop on transistors, with the real dividers and sampler, was run in lock at tt alone: `make loop-long` at N = 12 (-15.4 ps) and `make loop-n` at N = 8 and 10 (-11.1 and -11.7 ps), schematic runs outside CI. The check run, which runs at every corner with the real edge, lasts ten cycles from a 200 ps step and gives no static phase figure. So the row's margin at ss_hot and ff_cold rests on the settling run alone.

CPU of CI's own run on a clean clone (`.ci/run` on fbb06ad, 8 cores, nothing else running, one ngspice thread a run): 541.6 CPU minutes for `signoff run signoff/almquad.toml`, 4.3 for `signoff/quad_core.toml` and 3.3 for `signoff/replica_loop.toml`, 549.2 in all, in 99 wall minutes. By bench, at tt, ss_hot and ff_cold: `loop` 50.0, 48.3 and 67.8; `model` 23.4, 22.5 and 25.2 (the noise budget's sources included); `model_gain` 4.7, 4.4 and 5.9, and about as much again for the pump fault's rerun of it at every corner; `ring` 14.4, 13.5 and 18.4; `int_dac_step` 8.7, 8.5 and 10.8; `hold` 3.2, 3.1 and 3.4; `duty` 148.0 for its 30 runs; `flow` 10.1; `logic` 0.5. That is over the budget of 200 CPU minutes. The machine runs the same work at about 2.4 times the CPU time of the one that ran CI's run of 7380705, which printed 183.2 in all: the hold bench at tt alone reads 2.17 CPU minutes here against 0.9 there (doc/notes/ci-cpu-over-budget.md). The loop bench sets the wall time. Its block fits and oscillator fit runs go three at a time, since its settling run waits for them. The two small configurations run beside the PLL's on one core each. Each bench's `minutes` in `signoff/almquad.toml` is about three times its wall minutes in that run.

## Open items

`signoff/pending` lists every unmet row and unfinished part with its reason, and CI prints it. In short:

- The logic bench's 15% frequency step (112 failed checks), the floor for logic clocked by the reference and the feedback clock after three recorded attempts.
- The ring, replica and bias chain lines of the noise budget, over their lines while the total meets 12 ps at N = 12. N = 8 and 10 were not estimated.
- The proportional-step pole under 10 MHz at ss_hot (9.16 MHz) and at the fast-hot crossing (8.35 MHz).
- The settling run's decision values at tt: one value over its last 20 cycles, because the integral step's one-sided runs there outlast the window.
- At the slow-cold crossing: the crossover (21.66%), the step comparison (29.37%), the hunting (8.42 ps, one decision value) and `bias_gen`'s CTAT follower in triode. At both crossings, the `int_dac` kick (5.341 and 6.041 ps).
- The integral corner at 0.153 to 0.159 of the crossover at tt and at ss_hot for N = 8, against 0.15 planned.
- Model limits: one K_f for bands and paths, unmodelled PFD and sampler effects, and a planted timing fault in the integral path that the step comparison does not catch.
- The logic: the integral step reaches its tracking value late in the settling run at tt, and an end band raises `cal_error` without the wait that a middle band's walk has.
- The duty path: the model has one trim step, the buffer's at tt, while the buffer's step with the doubler driving is larger at ss_hot.

The logic's power, 4.9 times its budget line, is not a row and is not listed there. The power row is met with it, with `pclk` at 50 MHz.

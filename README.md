# almquad

almquad is a hybrid PLL for the core clock of a many-core accelerator on SKY130 (1.8 V ±5%, -40 to 125 °C). It multiplies a 50 MHz reference to 0.8, 1.0 or 1.2 GHz. A four-stage differential CML ring runs at half the output frequency and gives quadrature outputs, and a symmetric XOR doubler turns the 90° spacing into the output edges, so both edges of `clk_out` come from matched paths. The loop has an analog proportional path (tri-state PFD, charge pump into a res_high_po resistor) and a digital integral path (bang-bang sampler, accumulator with first-order sigma-delta, 10-bit current DAC), so there is no large loop capacitor. A 5-bit DAC sets the band.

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

Each ring stage has two tails, whose pair is the leaf `ring_tail`. The band tail carries 3.12 `Iband` from a gate that sits behind a filter near 4 kHz, because the band current is static once the search is done, and the flicker of `bias_gen` and `band_dac` must not reach the ring. The fast tail takes the integral DAC's output and the proportional pair's current from `vbn` 1:1, so the proportional path stays fast. `hold` bypasses every gate filter while the band moves. It reaches `int_dac`, `vtoi`, `pfd` and `cp_filter` through one kit buffer and no register, so it takes effect with the reference stopped, and every block it gates starts held at power-up. `int_dac` steers each of its pfet units between `vbn` and a dump node held near `vbn` by a replica of the tail diode, so no cell turns off when the code moves. The integral range is ±14% of the tail current.

Every block is a hand-written SPICE subcircuit under `analog/`, one a file, on the kit's devices, with the reason for each size beside the device. The composites are `ring`, `quad_core` (ring, replica bias, doubler, divider tap and the dummies that load stages 2 and 4 like stages 1 and 3), `osc_path` (quadrature core, output buffer, duty detector and the dividers, which the loop bench's settling run replaces by a fitted model) and `almquad_analog` (the analog top). Only the integral code passes through `code_regs` kit flip-flops on the falling reference edge; `hold`, the dividers' `load` and the static codes pass through kit buffers. `load` holds both dividers in the state after their terminal count, so that released on a reference edge the divider runs one whole count and its first `fb` edge comes N ring cycles later. The logic is synthesisable SystemVerilog under `rtl/`. In the closed-loop deck its top, `almquad_ctrl`, runs as the real RTL inside ngspice through d_cosim and Verilator, behind `sim/loop_host.sv`, which writes the deck's start codes over APB before it releases the logic's reset. The loop bench reads the levels that the RTL drives at hold release, and the count of reference edges it takes to get there, from the same RTL in Icarus (`sim/preset_levels.sv`).

## Logic

The control logic is synthesisable SystemVerilog under `rtl/`, one module a file, with `almquad_ctrl` as its top. It is lint-clean in `verilator --lint-only -Wall`, and `make synth` maps it to sky130_fd_sc_hd with Yosys (`read_slang`) in 25907 µm² of cells by the tt Liberty file, before placement. `make flow` runs `almquad_ctrl` through the stock OpenROAD flow for sky130hd into `build/flow` (`flow/run.sh`, with its configuration, SDC and hooks in `flow/`): 3273 cells in a core of 73454.2 µm² at 40% utilisation, routed with no violation, with 0.323 ns of setup slack at the slow corner and 0.118 ns of hold slack at the fast one on the layout's extraction with a 5% derate (`make flow` on this design). The SDC takes `pclk` at 100 MHz and the feedback clock at 8.2 ns, the ring's top at ff_cold (971.2 MHz) divided by 8. Synchroniser first stages are cut as asynchronous, the Gray-coded feedback count is bounded at one feedback period, and the configuration fields that the reference domain reads without a synchroniser stay timed. `presetn` has no synchroniser, so the host must release it on a `pclk` edge.

| Module | Clock | Does |
|---|---|---|
| `sequencer` | `ref_clk` | Bias settle, band search, divider load, acquisition, tracking and lock. Holds the PFD and pump in every count window, at a mode change and while the reference is not live. Acquisition starts from the search's residual, 32 codes a half count from mid-code inside the lock window. Raises `cal_error` when the code rails, or settles past the lock window while tracking, in band 0 below it or band 31 above it, and when a walk after a rail or slip ends on the end band it began at with the ring beyond it. A write of CTRL with `en` set leaves the calibration error state and searches the band again without a reset, and `cal_error` clears as the search starts |
| `band_search` | `ref_clk` | Five-step SAR over the band by counting feedback edges in 64-cycle windows. The last trial that read fast is the upper candidate, and the nearer of the last two is kept, read in half counts from the count and the sampler's decision at each end of its window. A count of 73 or more at band 0, or 57 or fewer at band 31, flags a rail at once (the lock window's reach at K_f 0.97, plus one count). A mode change walks one code at a time on 16-cycle windows and ends with the full windows |
| `integral_path` | `ref_clk` | Accumulator with first-order sigma-delta, Ki halved at each change of sign of `early` from its acquisition value to its tracking value, and back to acquisition after a loss of lock. While tracking, a one-sided run of 32 cycles doubles Ki every 4 cycles, twice at most, until the next change of sign |
| `lock_detect` | `ref_clk` | Lock after `lock_cycles` cycles with both decisions seen, no slip and the integral code inside 64 to 959. Loss of lock on a slip (a reference period with no feedback edge or two), on `at_rail`, or on a one-sided run of `loss_run` cycles, which returns Ki to acquisition. A code outside the window holds `lock` low at the tracking step, and if lock has not returned 256 tracking cycles after the code left the window, the band is walked toward the side that brings the code back. A slip, a rail or that count makes the sequencer walk the band again |
| `ref_monitor` | `fb_clk`, `pclk` | Live-reference flag and the sticky `ref_dead`. The reference domain is held in reset while the flag is low, and also after `load` has been high for 16 `pclk` edges, because a reference lost in the cycle that loads the dividers stops the feedback clock. This watch needs `pclk` running and below about 700 MHz |
| `duty_trim` | `ref_clk` | Binary search of the 31-unit trim in each chop state, then the mean of the two codes, and ±1 tracking bursts in both chop states |
| `regs` | `pclk` | APB registers and two-flop status synchronisers |

`hold` comes from a flip-flop that is set asynchronously by reset, by the live flag and by the load watch, and it falls on the reference edge that clears the dividers' `load`, so the divider restarts on the edge that the loop compares first. Bias and ring are enabled from `regs` at reset release, so the feedback clock and the monitor run with the reference dead. A returning reference restarts the sequencer at bias settle and band search.

### Register map

`paddr` is a word index and every register is 16 bits wide.

| Address | Name | Fields (reset value) |
|---|---|---|
| 0x00 | CTRL | [0] `en` (1), [2:1] `mode` 0, 1, 2 for N = 8, 10, 12 (2), [3] `search_bypass` (0), [4] `preset_enable` (0), [5] `duty_enable` (1) |
| 0x01 | BAND | [4:0] band used when the search is bypassed (16) |
| 0x02 | INT_PRESET | [9:0] integral start code with `preset_enable` (512) |
| 0x03 | KI | [7:0] acquisition Ki (64), [15:8] tracking Ki (1), in 1/64 of an integral LSB a cycle |
| 0x04 | TIMING | [7:0] bias settle in reference cycles (140), [15:8] reference cycles with the integral path held after the release (11) |
| 0x05 | TRIM | [4:0] trim code while `duty_enable` is 0 (15) |
| 0x06 | LOCK_CFG | [7:0] one-sided run that drops lock (128), [15:8] cycles of alternating decisions for lock (64) |
| 0x08 | STATUS | [0] `lock`, [1] `ref_dead` (write 1 to clear), [2] `cal_error`, [3] `at_rail`, [4] `duty_error`, [7:5] state, [12:8] band (read only apart from bit 1) |
| 0x09 | INT_CODE | [9:0] integral code (read only) |
| 0x0A | TRIM_STATUS | [4:0] trim code, [9:5] code found in chop state 0, [14:10] in chop state 1 (read only) |

The state field reads 0 bias settle, 1 band search or walk, 2 divider load, 3 phase settle, 4 acquisition, 5 tracking, 6 locked and 7 calibration error. The reference domain reads the configuration fields without a synchroniser, so they must be written while `rst_n` holds the logic in reset. The exceptions are `mode`, which the sequencer synchronises and takes only when it is stable, and `en` and `duty_enable`, which are static in use. Any write of CTRL with `en` at 1, whether it repeats the mode or sets `en` again, reaches the reference domain as a toggle through two flip-flops, and in the calibration error state (7) it starts the band search again without a reset.

### Model and logic bench

`model/` holds one real-number SystemVerilog model a block (`band_dac`, `int_dac` with its step error, `vtoi`, `ring` with its bands, tuning, drift, injected frequency noise and bias start time, `divider` with `load` and its delay, `pfd_cp` into the filter, `bb_sampler` with offset, resolution time and seeded jitter, `out_buffer` with its trim, `duty_detector` with a comparator offset), each with its parameters as inputs. `model/almquad_model.sv` closes them around the real `almquad_ctrl` and counts four assertions: no `up` or `dn` pulse in a count window, an accumulator step of exactly the scheduled Ki in every tracking cycle, no `clk_out` period in lock shorter than the faster mode's less 8%, and `hold` high within one feedback cycle of the live flag falling.

The logic bench and the model bench (`benches/model_bench.sv`, below) share the model's connections and nominal parameters through `benches/model_top.svh`. `benches/logic_bench.sv` runs in Verilator (`make logic`) and prints a line per case and `failures`, the count of failed checks and assertions. Its parameters are set at their nominal value and at both ends of their range (ring frequency ±15%, K_f 0.80 to 0.97, pump current ±20%, sampler offset ±10 ps, sampler jitter 5 to 12 ps, comparator offset ±25 mV). `benches/logic_reset.sv` runs in Icarus and counts the output bits that are unknown after reset with both clocks dead, after a few edges and after the reference stops high, every register read included.

### C bring-up

`sw/` holds the bring-up code that an SoC's firmware runs against the register map, in plain C99 (`almquad.h`, `almquad.c`). It reaches the block through a port of five hooks: register read and write, the logic's `rst_n`, a delay and a free-running microsecond timer. `make bringup` builds it with its DPI-C glue into a Verilator binary of the model with the real RTL (`sw/sim/bringup_harness.sv`), where the C program runs in a thread of its own and hands each bus access to the simulator on a `pclk` edge, since Verilator lets no simulated time pass inside a task called from C. `make test` runs the same cases, and `tests/test_bringup.py` reports each one.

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

The cases run on the model with its nominal parameters unless a case names another. These figures come from `make bringup` on this design, and the times run from the call to its return.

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

In the lock time-out case each missing edge counts as a slip while tracking, so the band is walked again and tracking never lasts the 64 clean cycles that lock needs, while a one-edge gap is far shorter than the 16 feedback cycles that mark the reference dead (doc/notes/sw-lock-timeout-cause.md). The 20 cases take about 1 CPU second, and 14 with the build.

## Results

The quadrature core (ring, replica bias, doubler, taps and dummies) is drawn, and every bench that holds it simulates its extracted netlist, with the wiring capacitance of the layout (C only). The other blocks are simulated from their schematics with junction areas and estimated wire loads. The specification and project rows, the logic bench's figures and the CPU times come from the CI run of this design on a clean clone (`.ci/run` on 132638b, SIGNOFF OPEN for the whole PLL and SIGNOFF PASS for the drawn core). The CI run on 4869c41, where the noise rows read the model bench's budget, gave every figure the same and ended in `tools/bench_times.py`, which found no log of the noise bench that signoff no longer ran; the CI run on b7827d9, which takes the noise bench out of the sign-off configuration, passed with every figure the same again, and the commits after it change only documents. Every figure of the benches that this design did not change came out exactly as in the CI run on d8fb63e. A table or paragraph that names another run carries that run's figures.

The loop bench's settling-run figures come from a behavioural oscillator and divider fitted at the corner to transistor runs of the extracted core, the output path and the dividers; its check run has every block as transistors, the extracted core included. The model's figures come from the real-number model with its parameters fitted to transistor runs of the blocks at the same corner (the ring and its gains from the extracted core). The noise lines are estimates from device noise through the linear loop.

### Specification rows

| Row | Limit | tt | ss_hot | ff_cold | Run |
|---|---|---|---|---|---|
| Lowest ring frequency (band 0, integral code 0) | at most 400 MHz | 197.3 | 182.0 | 200.5 | Extracted core, `ring` bench |
| Highest ring frequency (band 31, integral code 1023) | at least 600 MHz | 754.2 | 638.7 | 890.9 | Extracted core, `ring` bench |
| Smallest band overlap | at least 5% | 10.13 | 9.54 | 12.87 | Extracted core, `ring` bench |
| Quadrature error at 600 MHz, worst of 20 mismatch samples | at most 3° | 0.56 | 0.68 | 0.69 | Extracted core, `quadrature` bench |
| Duty cycle after trim, worst of 0.8, 1.0 and 1.2 GHz, over 10 mismatch samples | 48.5 to 51.5% | 48.67 to **51.62** | 50.33 to **51.95** | 48.68 to 51.05 | Extracted core with schematic `out_buffer` and `duty_detector`, `duty` bench (unmet in one sample at tt and two at ss_hot) |
| Duty cycle at mid-code, same samples (stretch row) | 48.5 to 51.5% | 44.46 to 55.95 | 40.11 to 61.24 | 43.88 to 53.96 | Same runs (stretch limit missed) |
| Phase error at the first reference edge | at least 500 ps | 4664 | 4652 | 4642 | `loop` bench, settling run |
| Largest phase error, last 20 reference cycles | at most 100 ps | 5.34 | 6.95 | 17.73 | `loop` bench, settling run |
| Static phase error, last 20 reference cycles | ±40 ps | -4.63 | 3.65 | -15.65 | `loop` bench, settling run |
| Supply power in lock at 1.2 GHz into 200 fF, logic included (judged at tt) | at most 16 mW | **16.08** | 15.42 | 17.36 | `loop` bench, check run (ten cycles, every block as transistors, extracted core), plus the logic's 2.335 mW in lock from the flow at tt_025C_1v80 at every corner (unmet, see Power) |
| Closed-loop bandwidth, worst of N = 8, 10, 12 and 5 or 12 ps of sampler jitter | 1 to 4 MHz | 2.78 | 3.12 | 2.67 | Model fitted at the corner, `model` bench |
| Jitter peaking, worst of the same cases | at most 3 dB | 1.36 | 1.36 | 1.27 | Model, `model` bench |
| Random jitter, 10 kHz to 25 MHz | at most 12 ps (stretch 9) | 9.29 | 9.31 | 9.81 | Estimate, device noise injected into the model, `model` bench (the stretch limit is missed) |
| Cold start to lock, band search and duty search included | at most 20 µs | 15.18 | 15.29 | 15.18 | Model, `model` bench |
| Model against transistors on a 200 ps reference phase step (`loop.step_mismatch_pct`) | at most 20% | 16.41 | 17.77 | **26.50** | Check run (transistors, extracted core) and the model's step case, `loop` bench (unmet at ff_cold, doc/notes/gain-model-band-trim.md) |
| Failed checks of the logic bench (`logic.failures`) | 0 | **112** | | | Model with the real RTL, `logic` bench (unmet, see Logic bench) |
| Unknown output bits after reset (`logic.reset_unknowns`) | 0 | 0 | | | RTL in Icarus, `logic` bench |
| Worst setup slack of the routed logic at ss_100C_1v60 and ff_n40C_1v95, 5% derate (`flow.setup_slack_ns`) | at least 0 ns | 0.323 (slow; 2.729 fast) | | | `flow` bench, routed logic on its extraction |
| Worst hold slack, same corners and derate (`flow.hold_slack_ns`) | at least 0 ns | 0.118 (fast; 0.272 slow) | | | `flow` bench, routed logic on its extraction |
| Violations after detailed routing and antenna repair (`flow.route_violations`) | 0 | 0 | | | `flow` bench |
| Core area of the routed logic (`flow.core_area_um2`, reported) | | 73454.2 µm² | | | `flow` bench, 3273 cells at 40% utilisation |

The flow rows come from the `flow` bench, which runs the logic through the stock OpenROAD flow and times the routed layout on its extraction at ss_100C_1v60 and ff_n40C_1v95, one corner a session, with a 5% derate. The logic and flow rows have no process corner and are judged at tt. The model's rows come from the model fitted at each corner to transistor runs of the blocks (Model bench, below).

### Power

The power row counts the whole IP in lock at 1.2 GHz into the 200 fF spine. The analog top is measured on transistors in the loop bench's check run, and the logic is estimated by OpenSTA on the routed layout's extraction at tt_025C_1v80, with `ref_clk`, the feedback clock and `pclk` at 50 MHz, the bus idle and the resets static (`flow/report.tcl`). The logic's figure is the same at every corner, because the flow gives it at the typical Liberty only.

| Part | Budget | tt | ss_hot | ff_cold | Run |
|---|---|---|---|---|---|
| Analog top (ring, replica, `vtoi`, doubler, output buffer into 200 fF, tap, dividers, PFD, pump, sampler, bias, DACs, detector) | 10.4 mW | 13.74 | 13.08 | 15.03 | `loop` bench, check run, extracted core and schematic blocks (`loop.analog_power_mw`) |
| Logic at 50 MHz in lock, from the flow | 0.5 mW | 2.335 | 2.335 | 2.335 | `make flow` of this design, committed in `flow/logic_power.txt` and checked by the `flow` bench (`loop.logic_power_mw`) |
| Whole IP (`loop.power_mw`) | 16 mW (specification, at tt) | **16.08** | 15.42 | 17.36 | Sum of the two |

The logic is 4.7 times its budget line. Its 3273 cells clock every register on every edge, and the clock trees (1.21 mW) and the registers' internal power (1.10 mW) make nearly all of it, so the IP misses the power row at tt by 0.08 mW. Clock gates on the registers that hold in lock are the planned fix (doc/notes/flow-logic-power.md), and the row stands in `signoff/pending`.

### Project rows

These hold the lines of the architecture's budgets that the specification's rows rest on. Every figure comes from the same CI run.

| Row | Limit | tt | ss_hot | ff_cold | Run |
|---|---|---|---|---|---|
| Random jitter, 10 kHz to 25 MHz, replica included, hunting not included (`model.budget_rj_ps`, which was `noise.rj_ps`) | at most 12 ps | 9.58 | 9.84 | 10.09 | Estimate, noise budget, extracted core |
| Bias chain line (`model.budget_bias_chain_ps`) | at most 3 ps | **3.33** | **3.15** | **3.57** | Estimate, noise budget of the `model` bench (unmet) |
| Replica bias line (`model.budget_replica_ps`) | at most 2 ps | **6.12** | **6.08** | **7.20** | Estimate, noise budget of the `model` bench, extracted core (unmet, out of reach within the power row, doc/notes/replica-noise.md) |
| Ring line (`model.budget_ring_ps`) | at most 5 ps | **6.40** | **6.90** | **5.90** | Estimate, noise budget of the `model` bench, extracted core (unmet) |
| Crossover spread over N = 8, 10, 12 (`model.crossover_spread_pct`) | at most 20% | 10.09 | 1.66 | 7.91 | Model's block fits on the extracted core, `model` bench |
| Pump gain from `icp_ref` at N = 12 (`cp_pump.pump_gain_n12`) | 2.5 to 3.06 | 2.685 | 2.693 | 2.683 | Schematic, `cp_pump` deck |
| Divider release spread over eight reference phases (`div.release_spread_ps`) | at most 1667 ps | 1458.3 | 1458.3 | 1458.3 | Schematic, `div` deck |
| `vprop` off `vprop_ref` after a hold with the reference stopped (`hold.ref_stop_mv`) | at most 5 mV | 0.18 | 0.37 | 0.04 | Schematic, `hold` bench |
| `en` to the ring tails at 90% with the reference dead (`hold.powerup_us`) | at most 5 µs | 1.90 | 2.20 | 1.61 | Schematic, `hold` bench |
| Distance from 50% to the nearer end of the output buffer's trim range (`out_buffer.trim_room_pct`) | at least 3.1% | 5.19 | 3.49 | 6.03 | Schematic, `out_buffer` deck |
| One cycle's duty outside the settled duties through trim steps 15 to 16, 16 to 24 and 16 to 8 at 1.2 GHz (`out_buffer_step.excursion_pct`) | at most 0.97% | 0.41 | 0.28 | 0.54 | Schematic, `out_buffer_step` deck |
| Hunting, rms about the mean over the last 40 cycles (`loop.hunting_rms_ps`) | at most 3 ps | 1.27 | 2.14 | 1.43 | `loop` bench, settling run |
| Sampler decision values over the settling run's last 20 cycles (`loop.early_values`) | at least 2 | **1** | 2 | 2 | `loop` bench, settling run (unmet at tt, doc/notes/loop-decisions-track64.md) |
| Check run: feedback periods whose ring-cycle count is not 12 (`loop.check_count_errors`) | at most 0 | 0 | 0 | 0 | `loop` bench, check run, extracted core |
| Check run: share of the 200 ps start lag removed by the tenth edge (`loop.check_correction_pct`) | at least 50% | 68.5 | 95.7 | 54.7 | `loop` bench, check run from six LSB below the lock code |
| Check run: first sampler decision with the feedback late (`loop.check_first_early`) | 0 (late) | 0 | 0 | 0 | `loop` bench, check run |
| Drift margin against the lock window, codes 64 to 959 (`ring.drift_margin_pct`) | at least 1% | 1.60 | **0.21** | 4.55 | Extracted core, `ring` bench (unmet at ss_hot, doc/notes/ring-drift-margin-window.md) |
| Highest ring frequency inside the lock window, band 31 at code 959 (`ring.fmax_window_mhz`) | at least 600 MHz | 746.22 | 631.58 | 881.21 | Extracted core, `ring` bench |
| Replica load headroom at band 31, code 1023 (`ring.load_headroom_mv`) | at least 0 mV | 37.7 | 27.2 | 67.7 | Extracted core, `ring` bench |
| Worst int_dac boundary kick, K_f taken as 1 (`int_dac_step.kick_ps`) | at most 5 ps | 3.14 | 3.08 | 3.72 | Schematic, `int_dac_step` bench |
| Logic bench failures by case group: cold start, mode change, reference, band edge, calibration error, duty, drift (`logic.*_failures`) | 0 each | 0 each | | | Model with the real RTL, `logic` bench |
| Logic bench failures of the loss-of-lock group (`logic.loss_of_lock_failures`) | 0 | **112** | | | Model with the real RTL, `logic` bench (unmet, see below) |

The drawn core's own configuration, `signoff/quad_core.toml`, judges the core alone: its quadrature row at 600 MHz (20 mismatch samples at each corner, the same bench and seeds as above, worst 0.56, 0.68 and 0.69°, mean 0.235, 0.161 and 0.319°) and its area, 61176 µm², in the same CI run (SIGNOFF PASS).

### Logic bench

These figures come from the `logic` bench in the CI run of this design on a clean clone, with the sampler model's jitter drawn afresh at every decision (doc/notes/model-sampler-seed.md), the model with the real RTL, nominal parameters unless a set is named. The bench and the reset test took 0.21 CPU minutes together.

| Group | Cases | Result |
|---|---|---|
| Cold start | N = 8, 10, 12, four start phases, nominal, low and high sets (36) | all lock, 13.72 to 15.59 µs from reset release |
| Mode change | every change between N = 8, 10 and 12 at each set (18) | `lock` falls 4 cycles after the write, lock back in 7.83 to 15.31 µs, shortest `clk_out` period 804.3 ps at N = 12 (limit 767 ps) |
| Reference | 1 ms late start, stopped high and low after lock at each N, dead from reset held low and high (9) | `lock` falls 18 to 19 feedback cycles after the stop, band search before the restart, relock in 13.83 to 15.00 µs, `ref_dead` read 0.90 µs after reset |
| Reference stopped while `load` is high | stopped high and low in ALIGN and in RELOAD, at N = 8 and 12 (4) | `ref_dead` 0.67 to 0.97 µs after the stop, within the 0.90 µs of the dead-reference case, and relock in 13.82 to 14.44 µs when it returns |
| Band edge | target 1.7% below bands 1 to 9 at each N (27) | lock in 13.93 to 16.09 µs, no cycle at a rail |
| Calibration error | ring at 0.45 and 1.6 times its range, then brought back and retried by a write of the same mode or of `en` (2); ring 10.5, 11 and 12% beyond band 0 at N = 8 and band 31 at N = 12 (6) | `cal_error` with `lock` low at 10.50 to 15.75 µs, no band walk; after the retry `cal_error` clears in 0.15 µs and the loop locks 11.34 and 11.65 µs after the write |
| Calibration reach | ring 9% beyond band 0 at N = 8 and band 31 at N = 12, K_f 0.97 (2) | lock in 15.45 and 15.43 µs, at codes 148 and 940 |
| Duty | offset ±3.6%, comparator offset ±25 mV (4) | lock in 13.85 to 15.73 µs, 49.83 to 49.91% after the search, inside the after-trim budget of 50 ± 0.53% |
| Drift | ±6.41% ramp over 20000 cycles after lock at N = 8 and 12 (4); a ramp in band 10 at N = 10 that would carry the code to 980 or 44 (2); a ramp past the window in band 31 at N = 12 and band 0 at N = 8, then a retry with the ring brought back (2) | lock held through the ±6.41% ramps, integral code 159 to 826; in band 10 the band walks 267 cycles after the code left the window (at 965 and 60), to band 12 and band 8, and lock returns 13.14 and 13.66 µs after the drop; at the end bands `cal_error` at codes 960 and 63, and lock 12.83 and 13.63 µs after the retry |
| Loss of lock | forced one-sided runs of 30 cycles, paired and unpaired; steps of 4% and 15%; ramps of ±15% over 100 cycles (6) | lock held through the forced runs; the 4% step drops lock after 129 cycles with Ki back at acquisition at once and relocks in 9.32 µs; the ramps drop lock on the slip and relock in 8.76 and 11.46 µs; the 15% step fails |

The 15% step is the one miss. The model's ring jumps by 15% in one step with `lock` high, so 112 `clk_out` periods (about four reference cycles) are shorter than the faster mode's less 8% before `lock_detect` sees the slip and drops `lock` eight cycles after the step. No logic clocked by the reference can drop `lock` before the first short period. The loop then walks the band and relocks in 10.38 µs. `doc/notes/logic-loss-of-lock.md` has the analysis, and the row stands in `signoff/pending`.

The planted fault `tests/faults/duty_trim_no_mean.patch` takes the second chop state's code in place of the mean at the end of the duty search. It leaves the comparator offset on the output (48.6 and 51.2% duty) and fails the two duty cases with the ±25 mV offset.

### Model bench

The `model` bench (`benches/model.py`) fits the real-number model to short transistor runs of the blocks at its own corner and then runs it around the real RTL. `benches/model_fit.py` finds the lock point at N = 8, 10 and 12 as `benches/start_codes.py` does, and measures the ring's frequency and K_f there, the band and integral DAC currents into one tail, the integral DAC's unit steps, the proportional path's gain, saturation and poles (`vbn`, the replica from the ring's step response, the band gate filter), the pump currents, filter resistor and ripple pole, the PFD's reset delay, the sampler's decision point and resolution with its real loads, the tap and divider delay, the bias start time and the ring's drift at the lock codes over -40 to 125 °C. The duty path's parameters, which no block run sets yet, keep the logic bench's nominal values. The fits take about 2.9 CPU minutes at tt on the extracted core. `build/model/model_bench` (`benches/model_bench.sv`, Verilator) then runs these cases:

| Case | What it gives |
|---|---|
| `transfer` | The reference phase-modulated at 16 frequencies from 0.1 to 16 MHz, 16000 cycles each, at N = 8, 10 and 12 with the sampler's jitter at 5 and 12 ps. A lock-in of the feedback phase gives the jitter transfer, its -3 dB bandwidth and its peaking. The worst bandwidth is the one farthest from 2 MHz in ratio |
| `coldstart` | Reset to lock at N = 8, 10 and 12 over four start phases, with the duty error near the trim rail and the fitted bias start time, and again at the slowest N with the target at the top of band 0's spacing |
| `drift` | The ring ramped after lock at N = 12 to the drift that the fit measured at -40 and 125 °C, over 20000 cycles |
| `noise` | The noise bench's sources at the N = 12 lock point (ring, bias chain, replica and proportional path as frequency noise, dividers and sampler as reference edge jitter) injected as seeded sequences of 2^17 reference cycles into the locked model. The time-interval error of the ring's edges is integrated from 10 kHz to 25 MHz, once with the integral path live (`rj_ps`, hunting and sigma-delta included) and once with its code held (`rj_frozen_ps`), beside the noise budget's linear sum (`rj_linear_ps`) |
| `step` | The loop bench's check run in the model (below) |

Model figures from the CI run of this design (model fitted at the corner to block runs with the extracted core):

| Figure | Limit | tt | ss_hot | ff_cold |
|---|---|---|---|---|
| Crossover at N = 8, 10, 12 from the fits (`model.crossover_n8_mhz` and on), MHz | | 1.79, 1.71, 1.62 | 1.82, 1.85, 1.85 | 1.89, 1.88, 1.76 |
| Crossover spread over N (`model.crossover_spread_pct`) | at most 20% | 10.09 | 1.66 | 7.91 |
| Bandwidth, worst case (`model.bandwidth_mhz`) | 1 to 4 MHz | 2.78 | 3.12 | 2.67 |
| Peaking, worst case (`model.peaking_db`) | at most 3 dB | 1.36 | 1.36 | 1.27 |
| Linear loop at the worst cases, bandwidth and peaking | | 3.26, 1.52 | 3.74, 1.53 | 3.33, 1.40 |
| Random jitter, integral path live (`model.rj_ps`) | at most 12 ps | 9.29 | 9.31 | 9.81 |
| Random jitter, integral code held (`model.rj_frozen_ps`) | | 10.87 | 10.07 | 12.32 |
| Linear sum of the same sources (`model.rj_linear_ps`) | | 9.58 | 9.84 | 10.09 |
| Cold start, worst (`model.coldstart_us`) | at most 20 µs | 15.18 | 15.29 | 15.18 |
| Lock drops after lock, drift runs' drops and rail cycles | | 0, 0, 0 | 0, 0, 0 | 0, 0, 0 |

The proportional gain is flat over N and corners by construction. `vtoi`'s full-scale input grows with the band current at the lock point and K_f is highest at ff_cold, so `cp_filter` switches extra mirror units into both pumps per mode (×1.08 at N = 10, ×1.13 at N = 12, from the buffered mode bits), and `bias_gen` makes `icp_ref` from four copies of its constant-gm current less 2.5 copies of its CTAT current, so the pump rises at ss_hot and falls at ff_cold as the gain needs. Over the nine cases the fitted crossover on the extracted core is 1.62 to 1.89 MHz, against 1.85 to 2.09 MHz on the schematic core. The gain was not set again for the extracted ring, since every loop and model row but the step comparison at ff_cold holds at the lower crossover. The tracking Ki is 1/64 LSB, the accumulator's smallest step, which put the integral corner at 0.15 to 0.17 of the crossover at 5 ps of sampler jitter on the schematic core, slightly above the 0.15 that the plan asks; a higher crossover would take ss_hot's linear bandwidth past 4 MHz, so it was not raised (doc/notes/model-peaking.md). The live random jitter is lower than the frozen one, because the integral path takes out flicker below about 100 kHz that the proportional path alone leaves. `doc/plots/jitter_transfer_ss_hot.png` shows the jitter transfer at ss_hot, made by `tools/plot_transfer.py` from the transfer records of the model bench at ss_hot in the CI run (model fitted to the extracted core).

The planted fault `tests/faults/cp_filter_pump_double.patch` draws both base pump mirrors with four units where two set the pump. The `cp_pump` deck then reads a gain of 4.99 from `icp_ref` at N = 12, against 2.5 to 3.06 in the project row `pump_gain` (`signoff sim` of the patched copy at tt), and that row is the one that CI's fault check reruns, in about 2 CPU seconds a corner. On the model bench the same patch made the fit read 84.6 and 87.6 µA at N = 8 and took the bandwidth to 6.42 MHz at tt, past the bandwidth row, with 0.67 dB of peaking and 7.91 ps of random jitter (`signoff sim` of the patched copy before the logic and model changes were merged).

### Noise budget

The noise budget (`benches/noise.py`, `tools/noise_budget.py`) estimates random jitter at each corner from device noise. The model bench runs it at the N = 12 lock point, injects the same sources into the model and prints the budget's lines as `model.budget_*`, which the project rows read, so the sources are simulated once a corner in CI. The `noise` bench runs the same budget alone, with the gains it measures as extra figures, in the crossings configuration (`make crossings`); the sign-off configuration no longer lists it, since no row reads it. It measures the ring's impulse sensitivity from 30 charge kicks of 2 fC spread over the cycle in one transient, and the differential noise current of a delay cell at eight points of the cycle with `.noise` (bias held noiseless, so the shared chain is not counted twice). It runs `.noise` from `bias_gen` through the DACs and `vtoi` to the tails of two stages and keeps the part they share, and `.noise` of the charge pump and filter. The sigma-delta line takes one LSB of uniform error each cycle, and the gates between the ring and a decision take 14 kit inverter stages with the noise and slew of one. The loop's transfer functions use gains that the bench measures at the same corner: K_f, the frequency step of an LSB, the proportional gain from the pump current, the resistor and `vtoi`, the ripple and proportional poles, and the bang-bang gain for 5 and 12 ps of sampler jitter (the worse of the two is reported). Bang-bang hunting is not in this estimate. The loop bench measures it, and the model will carry both.

| Line (ps rms, 10 kHz to 25 MHz) | Budget | tt | ss_hot | ff_cold |
|---|---|---|---|---|
| Ring (thermal and flicker of the cells, impulse sensitivity) | 5 | 6.40 | 6.90 | 5.90 |
| Replica bias (`vbp` noise on all eight loads) | 2 | 6.12 | 6.08 | 7.20 |
| Bias chain shared by the tails | 3 | 3.33 | 3.15 | 3.57 |
| Proportional path | 2 | 0.96 | 1.00 | 1.00 |
| Integral DAC sigma-delta | 1.5 | 1.09 | 1.11 | 1.21 |
| Dividers, PFD, sampler | 2 | 0.10 | 0.16 | 0.08 |
| Total | 12 | 9.58 | 9.84 | 10.09 |

These are the model bench's `budget_*` figures in the CI run on 4869c41, on the extracted core (estimate), the same to the last digit as the noise bench's in the CI run on 132638b. The loop crosses over at 1.65, 1.77 and 1.79 MHz at N = 12 (proportional gain 0.207, 0.223 and 0.225 a cycle). Against the schematic core's CI run (11.19, 10.74 and 11.36 ps in all), every line but the sigma-delta fell, and the extracted ring runs its tails at 287, 334 and 268 µA at the N = 12 lock point; the share of each cause was not traced. The replica and ring lines are still over their budgets and the bias chain line is over by up to a fifth; the total meets the 12 ps row with 1.9 to 2.4 ps of margin. `doc/plots/phase_noise_ss_hot.png` shows the phase noise at 1.2 GHz by source at ss_hot, from the noise bench's `phase_noise.csv` in the CI run on d8fb63e (extracted core, estimate; the model bench now writes the same file in its `noise` folder), made by `tools/plot_phase_noise.py`.

### Review findings with a bench figure

| Figure | tt | ss_hot | ff_cold | Run |
|---|---|---|---|---|
| Pole of the response to a proportional step at band 16 (R4), MHz | 12.07 | **9.81** | 14.52 | Extracted core, `ring` bench (under 10 MHz at ss_hot, listed) |
| Same at band 31 and code 1023 (R25), MHz | 15.55 | 11.01 | 20.04 | Extracted core, `ring` bench |
| K_f (d ln f / d ln I at band 16) | 0.83 | 0.77 | 0.93 | Extracted core, `ring` bench |
| Ring drift at the lock codes, -40 to 125 °C and 1.71 to 1.89 V (R19), % | 3.79 | 5.75 | 1.13 | Extracted core, `ring` bench |
| Lock codes for 600 MHz (band, integral code) | 24, 502 | 31, 670 | 18, 582 | Extracted core, `ring` bench |
| int_dac dither error, worst pair (R22), LSB | -1.07 | -0.36 | -0.50 | Schematic, `int_dac_step` bench |

Every figure of this table comes from the CI run. R12: the top band reaches 638.7 MHz at ss_hot on the extracted core, 0.75 of the schematic's 852.8 MHz, so the fmax row holds with 6.4% to spare, and N = 12 locks in band 31 there at code 670 (listed as `ring-top-band-ss-hot`).

`doc/plots/tuning_tt.png` was made by `tools/plot_tuning.py` from the `tuning.csv` of the `ring` bench at tt in the CI run (extracted core).

### Quadrature core layout

`layout/quad_core.tcl` draws `quad_core` in Magic from the kit's device generators, and `make layout` extracts it (C only) and merges Magic's fingers back into multi-finger devices (doc/notes/layout-finger-merge.md). The four delay cells sit in one row in the order 4, 1, 3, 2, the outer two mirrored, so every stage drives the same length of channel wire. The doubler and its dummy sit above and below the row and are mirror-symmetric about its centre, so I and Q reach the doubler on mirrored paths of equal length. The replica bias, the tail and load capacitors and the taps sit along the bottom. Each leaf is drawn once and placed, and every port is labelled on metal in the top cell.

| Figure | Value | Run |
|---|---|---|
| Area (bounding box) | 61176 µm² | `signoff run signoff/quad_core.toml`, CI run |
| DRC | 0 errors (Magic and KLayout decks) | Same run |
| LVS | match, 164 devices and 14 ports | Same run |
| Extracted wiring | 2752.4 fF in 669 capacitors, 71.2 to 76.0 fF on each ring node against about 10 fF estimated on the schematic | `make layout` of this layout (`signoff extract`, C only) on 0e4459c, with the taps' followers at W 4 (doc/notes/layout-ring-wire-load.md) |
| Ring frequency against the schematic, band 0 and band 31 at code 1023 | 0.73 to 0.75 at every corner | Extracted core against the schematic CI run before the layout |
| Phase of stages 1 to 2 at band 16 | 45.08, 45.06 and 45.20° at tt, ss_hot and ff_cold | Extracted core, `ring` bench |

The ring runs at 0.73 to 0.75 of its schematic, inside the 0.45 to 0.8 that the architecture plans for, so the top band still reaches 638.7 MHz at ss_hot (R12). `Iu` and the loop fractions were not set again, because K_f on the extracted ring (0.83, 0.77 and 0.93) and the crossover (1.62 to 1.89 MHz over N and corners) keep every ring and loop row met apart from the step comparison at ff_cold, whose first-cycle difference is not traced (doc/notes/gain-model-band-trim.md); the replica pole at band 16 fell to 9.81 MHz at ss_hot and N = 12 locks in band 31 there, both listed in `signoff/pending`. `doc/plots/quad_core_layout.png` is made by `make layout-plot` from the built GDS.

The `quadrature` bench (`benches/quadrature.sp`) runs the extracted core alone at 600 MHz, with the ring's band current found by a short search, and prints `error_deg`, the magnitude of Q less I less 90° at the doubler inputs, averaged over three cycles, and the phase between each pair of stages. It takes 1.4 to 2.5 CPU seconds a sample. The planted fault `tests/faults/layout_i_detour.patch` routes the I pair 2.4 mm further in metal 2 (about 125 fF on each wire) before it reaches the doubler, and the quadrature row then reads 3.23 to 4.82° over the 60 samples (fault check of `signoff run signoff/quad_core.toml` in the CI run).

### Duty cycle

The `duty` bench (`benches/duty.py`) runs the extracted core with the schematic `out_buffer` into 200 fF and the schematic `duty_detector`, one mismatch sample a run, in one interactive ngspice session, so the sample keeps its mismatch across `alterparam` and `reset`. At 1.2, 1.0 and 0.8 GHz it reads the duty at mid-code, then runs the search of `duty_trim` against the detector's own decisions: a binary search of the 31-unit trim in each chop state, with the RC node preset near mid-rail before each decision, then the mean of the two codes. A comparator offset of 25 mV referred to the chopper's inputs is applied as a preset of the filter nodes, of opposite sign in the two chop states, positive at 1.0 GHz, negative at 0.8 GHz and none at 1.2 GHz. A run takes 1.0 to 1.5 CPU minutes.

In the CI run the trimmed duty misses in three of the 30 samples. At ss_hot one sample's untrimmed duty, 60.19% at 1.2 GHz, lies above the trim range and every code ends at 0 (51.95%). In the other two (51.62% at tt and 51.88% at ss_hot, both at 1.0 GHz) the untrimmed duty puts the chop-state-1 code on the rail at 0, so the mean of the two codes no longer cancels the +25 mV offset. The spread is mismatch in the output buffer, whose converter integrates the difference of two mirrored currents and has a duty sigma near 3% (doc/notes/duty-buffer-mismatch.md), and the row stands in `signoff/pending`. The nominal buffer's trim range reaches 50% with 3.49 to 6.03% to spare at every corner (`out_buffer` deck, row `buffer_trim_room`). The planted fault `tests/faults/out_buffer_fixed_units_off.patch` turns the buffer's fixed trim units off, which takes that row to -4.22 to -0.40% (fault check in the CI run).

The trim code reaches the buffer through kit buffers while the loop tracks, so `benches/out_buffer_step.sp` steps it on a running 1.2 GHz clock with its bits 0 to 100 ps apart, at eight phases of the step, and measures every cycle's duty. Its first run found one cycle 9.14% outside the settled duties on an 8-unit step, because an off unit's node fell to ground and the unit's turn-on kicked the shared bias (R13). The units now steer their current into a held node while off, and each bit drives a matching charge on the other diode, so the worst cycle lies 0.41, 0.28 and 0.54% outside at tt, ss_hot and ff_cold (row `trim_step_excursion`, doc/notes/duty-trim-step.md).

### Blocks at tt

Each figure comes from the block's bench at tt (schematic, 1.8 V, 27 °C). The `out_buffer` line comes from the CI run (schematic, driven by 400 mV pulses through two res_high_po resistors), the `bias_gen` and `cp_filter` lines from `signoff sim` runs of this design, the `band_dac`, `int_dac`, `delay_cell` and `bb_sampler` lines from `signoff sim` runs of the design before the flat proportional gain, and the others from the first loop's `make benches`, since those blocks and their decks did not change.

| Block | Figures |
|---|---|
| `bias_gen` | 20.3 uA at each of its ten other outputs and 18.2 uA at `icp_ref` (four copies of the constant-gm current less 2.5 of the CTAT current, so the pump follows the corner), 275 uA from the supply, +793 ppm/K on `iband_ref` from -40 to 125 °C, 2.5 us from `en` to 90% of its current |
| `band_dac` | `Iband` 21.9 to 83.1 uA over codes 0 to 31, steps of 9.1% at code 0 and 3.8% at code 15 |
| `int_dac` | 55.2 uA full scale at `Iband` 49.8 uA (1.11 `Iband`), 0.14 LSB DNL at 127 to 128, 0.08 LSB INL at 512, unit gate filter 6.4 kHz, 5.5 MHz with `hold` set |
| `delay_cell` | 180 ps delay, 434 mV swing, 224 uA tail |
| `doubler` | 1200 MHz out of 600 MHz I and Q, 50.0% duty, 48.3% with Q 3° late, 1.32 mW |
| `tap` | 50.7% duty and 214 ps delay at 600 MHz, 0.20 mW |
| `div2` | divides by 2 at 600 and 800 MHz |
| `div456` | divides by 4, 5 and 6, with `fb` high for 49.4 to 50.2% of its period |
| `pfd` | 257 ps reset pulse in lock, both outputs held low by `hold` |
| `cp_filter` | `cp_pump` deck: 47.5 uA up and 48.8 uA down at N = 8, 51.3 and 52.9 uA at N = 10, 53.6 and 55.3 uA at N = 12 from the deck's own reference, a gain of 2.69 from `icp_ref` at N = 12 (2.69 and 2.68 at ss_hot and ff_cold), 9.99 kOhm; `cp_filter` deck: `vprop_ref` 0.888 V, 7.6 and -6.2 mV on `vprop` for 200 ps of lead and lag |
| `bb_sampler` | with its pins loaded as in the analog top: decision point 17.5 ps of `fb` delay at the pins, right decisions at -72, -32, -12 and +28 ps, resolution 63 to 108 ps |
| `duty_detector` | reads 49.0% as low and 51.0% as high in both chop states |
| `out_buffer` | 49.96% duty at code 15 and 50.31% at code 16, 44.81 to 55.94% over the trim range in steps of 0.36%, 81.6 ps rise and 79.6 ps fall into 200 fF, 3.09 mW |

### Crossings

`make crossings` runs every bench but the logic bench once at ss, -40 °C, low R and C and at ff, 125 °C, high R and C, both at 1.71 V, through the configuration `crossings/almquad.toml`, whose corners are the two crossings and whose rows are the locked rows that its benches measure, with their limits. It lives outside `signoff/`, so CI does not run it. `doc/notes/crossings.md` has the figures of its run of this design (144.6 CPU minutes, schematic, before the model's ring was moved onto the settling run's lock code) and what broke and was mended. They have not been run on the extracted core yet, though `crossings/almquad.toml` now names it. At both crossings the ring, hold, divider and check-run rows are met, the model locks from cold in 15.59 and 15.18 µs, and its bandwidth is 1.79 and 3.86 MHz with 1.56 and 1.14 dB of peaking. The step comparison (24.49 and 35.38%), the hunting at the slow-cold crossing (8.90 ps rms, one decision value), the model's random jitter there (16.21 ps), the `int_dac` kick (5.32 and 6.12 ps) and the output buffer's trim range stay listed.

What is not met or not built yet is listed, with its reason, in `signoff/pending`, which CI prints.

## Use

| Command | What it does |
|---|---|
| `make` | Builds the drawn quadrature core and its netlist (`make layout`), the co-simulated logic (`build/cosim/loop_host.so`, and `loop_host_check.so` with one cycle of phase settle for the loop's check run), the preset program, the logic bench, the model bench and the reset test, lints the RTL and synthesises it with Yosys |
| `make layout` | Draws the quadrature core with `layout/quad_core.tcl` (Magic and the kit's device generators) into `build/layout`, extracts it through `signoff extract` and writes the netlist that the benches simulate, with Magic's fingers merged back into multi-finger devices (`tools/merge_fingers.py`) |
| `make layout-plot` | Writes `doc/plots/quad_core_layout.png` from the built GDS (`tools/plot_layout.py`, run with `$PYTHON_EXE` and its klayout module) |
| `make model` | Builds the model bench (`build/model/model_bench`, Verilator), which `benches/model.py` and the loop bench run |
| `make logic` | Builds the logic bench (`build/logic/logic_bench`, Verilator) and the reset test (`build/logic/logic_reset.vvp`, Icarus), which `benches/logic.py` runs |
| `make flow` | Runs the logic through the stock OpenROAD flow into `build/flow` (about 5.5 CPU minutes on one thread), times it at the slow and fast corners and writes `flow/logic_power.txt`, which the loop bench reads |
| `make bringup` | Builds the C bring-up harness (`build/bringup/bringup_sim`, Verilator with DPI-C) and runs its cases on the model |
| `make test` | What CI runs: the C bring-up cases, the pytest tests of `tools/` and `sw/`, then `signoff run` on every configuration in `signoff/`, with the CPU time of each command bench and of each whole run |
| `make sim` | Runs the loop bench at tt and writes `doc/plots/lock_tt.png` from its settling run |
| `make benches` | Runs every block bench once at tt and prints figures and times |
| `make crossings` | Runs every bench but the logic bench at the two crossings through `crossings/almquad.toml`, outside CI (about 145 CPU minutes) |
| `make loop-n` | Closes the whole loop on transistors at N = 8 and N = 10 at tt for 64 cycles, outside CI (about 40 CPU minutes each) |
| `make loop-long` | Runs the whole loop on transistors at tt for 150 reference cycles, outside CI (about 90 CPU minutes) |

The sign-off is the `signoff` command, which this project needs on the machine. It judges the benches against the locked limits in `signoff/almquad.limits.toml` (a copy of the specification's lock, never edited). Its last line is the verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed stands in `signoff/pending`.

The project also needs ngspice 45 with d_cosim, Verilator, Yosys, Icarus Verilog, Magic, the SKY130 kit in `$PDK_ROOT`, and Python 3 with numpy and pytest. `tools/plot_*.py` need matplotlib. `.ci/run` installs the Python packages and the system packages that it uses.

## Closed-loop run

The whole loop on transistors took 36 to 52 CPU minutes a corner for 64 reference cycles, and the hunting row needs about 150, so the `loop` bench (`benches/loop.py`) makes the two runs that the specification puts in place of one over 30 minutes (doc/notes/loop-two-runs.md). Each figure names its run in the bench's log.

- Start codes: `benches/start_codes.py` finds the band and integral code for N x 50 MHz at the bench's own corner and N from six short runs of the bias chain and quadrature core (a band search at code 512, then the code between two bracketing runs), about 0.45 CPU minutes.
- Fit runs: the bias chain, a held `cp_filter`, the real `osc_path` and the tail copies, 22 ns each, at the start code less and plus 32 LSB, fitted again around the code that the line gives for the target when it falls outside the two. Each gives the ring's frequency and the current of a copy of the ring's eight tails on the same bias lines, and a line through the two is the behavioural oscillator's tuning at that corner.
- Settling run: every block as transistors except the quadrature core, the output buffer, the duty detector and the dividers, for which the behavioural `osc_path` of `benches/models/osc_path.sp` (wrapping `osc_model.sp`) is included in place of `analog/osc_path.sp`, (the replica bias and the tail copies as transistors, the fitted line, an integrator of the frequency offset behind one pole at the block fits' replica pole, and a divided-phase edge through 1 kOhm). The integral path is co-simulated, `ref_clk` comes through a kit inverter with 100 ps edges, and the run starts at the preset codes with the feedback 5 ns late. The host shim writes the start codes over APB and releases the logic's reset, the logic's reset synchroniser and sequencer take reference edges 1.5 ns apart up to the edge that sets `load`, and the edge at 16 ns clears `hold` and `load`, so the feedback then starts about 5 ns late against the next edge. `benches/loop.py` reads the count of those edges and the levels at the release from the RTL in Icarus. The band and integral codes are the start codes, with no regard to the integral DAC's unit boundaries. The integral path is held for 12 reference cycles while the proportional path removes the start error, then acquires at one LSB a cycle and halves its step at each change of sign of `early` down to 1/64 LSB. It runs 150 reference cycles; the lock figures come from the last 20, the hunting figures from the last 40, and the run fails when `early` does not take both values over the last 20. `tracking_edge` gives the compared edge from which the integral step is 1/64 LSB (122 at tt in `signoff sim` of this design, against the hunting window's first edge at 110).
- Model: the loop bench makes the model bench's block fits at N = 12, whose lock point also gives the start codes above. After the settling run it runs the model's cold start, moves the model's ring frequency by γ (the fitted d ln f / d code) times the model's lock code less the settling run's, and runs the cold start again, whose mean integral code and static phase over its last 64 cycles are the lock point that the check run and the model's step start from (doc/notes/model-step-lock-code.md). Where the model locks in another band than the settling run, the move also takes the fitted band ratio, the check run starts from the settling run's band and code, and the model's step from its own, each six LSB below its lock code (doc/notes/gain-model-band-trim.md).
- Check run: the whole top on transistors (every analog block, the extracted core, the 200 fF spine, the duty detector) in the settling run's band, six LSB below the model's lock code (the settling run's where the model locks in another band), with the logic built with one cycle of phase settle (`build/cosim/loop_host_check.so`), so the integral path acquires at one LSB a cycle from the third edge and passes the lock code within the run. An align run of 31 ns, the same deck up to its first locked reference edge, is kept because the ring's phase when `load` falls is known only to within a ring cycle. It places that edge 200 ps before the feedback against the model's static phase. Over ten reference cycles the run counts the ring cycles in each feedback period, measures the share of the 200 ps removed by the tenth edge, reads the sampler's first decision and the integral code ahead of each edge, and measures the analog top's supply power (`analog_power_mw`). The power row's `power_mw` adds the logic's power in lock from the flow (`logic_power_mw`, the one line `logic_power_mw = X` of `flow/logic_power.txt`, which `make flow` writes and the `flow` bench checks against its own run), and the bench fails at its start when that file or line is missing.
- Step comparison: the model's `step` case repeats the check run in the model from the same band, code and first phase error, or from its own band and code where it locks in another band. `step_mismatch_pct`, the `model_agreement` row, is the largest difference of the two phase errors over edges 1 to 10 as a share of the step (the first error less the model's static phase), and `step_code_mismatch_lsb` is the largest difference of the integral codes over edges 0 to 10. With the model's integral DAC gain doubled by a planted patch, `step_mismatch_pct` reads 608.9% at tt, since the patched model's tuning no longer follows the fitted γ and the move cannot put it on the transistors' lock code (`signoff sim` of the loop bench on a patched copy, outside CI, doc/notes/model-step-lock-code.md; 327.6% against 17.3% before the move, doc/notes/model-step-integral.md).

In the CI run of this design the settling run locks at every corner with 5.34 to 17.73 ps of largest error over its last 20 cycles and 1.27 to 2.14 ps rms of hunting over its last 40; at tt `early` reads late over all of the last 20 cycles (row `settle_decisions`, listed). At tt the model's lock code as fitted sat 5.1 LSB above the settling run's and at ss_hot 0.3 LSB below it (515 and 677.4 against 509.9 and 677.7), so its ring was moved by 930 and -69 ppm, and the check run starts at codes 504 and 672 against the moved model's static phase (11.8 and 22.0 ps), counts 12 ring cycles in every feedback period, reads the first decision as late, removes 68.5 and 95.7% of its start lag and draws 13.74 and 13.08 mW. The model's step from the same start differs from the transistors' by 16.41 and 17.77% of the step at most. At ff_cold the model locks in band 18 and the settling run in band 19 (code 438.9), so the check run starts from band 19 and code 433 and the model's step from band 18 and code 558. The check run removes 54.7% of its start lag and draws 15.03 mW, but the transistor lag grows by 34 ps over the first reference cycle where the model's falls by 4 ps, and the two then differ by a nearly constant 36 to 51 ps, a step mismatch of 26.50% (unmet, doc/notes/gain-model-band-trim.md). The first cycle's difference also shows at tt, about 26 ps, and its cause is not traced.

`doc/plots/lock_tt.png` was made by `tools/plot_lock.py` from the settling run at tt in the CI run (behavioural oscillator and divider fitted to the extracted core, other blocks schematic).

`make loop-n` closes the whole loop on transistors at tt at N = 8 and N = 10 for 64 cycles (schematic, outside CI, doc/notes/loop-other-n.md; made with the bench's earlier deck, whose static codes came through kit buffers). Both lock: 57.3 and 22.5 ps of largest error over the last 20 cycles, -11.1 and -11.7 ps of static phase error, 7.84 and 8.48 mW. N = 8 needed the acquisition step of one LSB a cycle, since its preset sat 30 LSB from the lock code. `make loop-long` runs the whole transistor loop for 150 cycles at tt (schematic, outside CI, 94.5 CPU minutes while other runs shared the cores): over its last 40 cycles the hunting is 2.69 ps rms and 5.18 ps peak, with 19.9 ps of largest error and -15.4 ps of static phase error over the last 20.

CPU of CI's own run of this design on a clean clone (`.ci/run` on b7827d9, 8 cores, nothing else running, one ngspice thread a run): 159.1 CPU minutes for `signoff run signoff/almquad.toml` and 3.9 for `signoff run signoff/quad_core.toml`, 163.0 in all, and 35 wall minutes for `.ci/run`. By bench, at tt, ss_hot and ff_cold: `loop` 17.9, 16.9 and 25.8; `model` 7.7, 7.2 and 7.8 (the noise budget's sources included); `ring` 4.8, 4.3 and 6.6; `int_dac_step` 2.6, 2.5 and 3.2; `hold` 1.0, 1.0 and 0.9; `duty` 33.5 for its 30 runs; `flow` 4.6; `logic` 0.24; the decks and the sign-off's own steps the rest. The same work printed 198.7 in the CI run on 4869c41 and 250.6 with the noise bench still in it on 132638b, where every ngspice bench ran 14 to 50% slower than on d8fb63e, so the figure moves by a fifth or more with the machine's load (doc/notes/ci-cpu-over-budget.md). Each bench's `minutes` in `signoff/almquad.toml` is about three times its wall time alone. The run before the pump row moved to its DC deck printed 202.4 CPU minutes (doc/notes/ci-cpu-budget.md).

## Layout of the repository

| Folder | Contents |
|---|---|
| `analog/` | One subcircuit a file, and the composites `quad_core.sp` and `almquad_analog.sp` |
| `benches/` | One plain ngspice deck a block (two for `cp_filter`: `cp_filter.sp` for its phase gain and hold, `cp_pump.sp` for its static pump currents; two for `out_buffer`: `out_buffer.sp` for its trim range, edges and power, `out_buffer_step.sp` for single cycles through trim steps), the quadrature deck of the core alone (`quadrature.sp`), the command benches `ring.py`, `loop.py`, `duty.py`, `int_dac_step.py`, `noise.py`, `hold.py`, `model.py` and `logic.py`, the model's block fits (`model_fit.py`) and noise run (`model_noise.py`), and the logic bench, model bench and reset test |
| `benches/models/` | The behavioural oscillator and divider of the loop bench's settling run, and the tail copies its fit runs sense |
| `layout/` | The Magic script that draws the quadrature core |
| `rtl/` | Logic, one module a file |
| `flow/` | The OpenROAD flow's configuration, SDC, hook and report scripts, and the committed logic power (generated by `make flow`) |
| `sw/` | C bring-up code (`almquad.h`, `almquad.c`) and its harness on the model (`sw/sim/`) |
| `model/` | Real-number models of the analog blocks and `almquad_model`, which closes them around the logic |
| `sim/` | The host shim of the closed-loop deck's co-simulated logic, and the preset program |
| `tools/` | Measurement code (edges, phase error, hunting, power, duty, quadrature, DAC steps, step comparison, jitter transfer, time-interval error and its spectrum), the noise budget's integration, plots, CI helpers, the crossing runs |
| `tests/` | pytest tests of `tools/`, with their inputs in `tests/cases/`, and the planted faults in `tests/faults/` |
| `signoff/` | The configurations of the whole PLL (`almquad.toml`) and of the drawn core (`quad_core.toml`), the locked limits and the pending list |
| `doc/` | Design review table, notes on design failures, plots |

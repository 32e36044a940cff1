# almquad

almquad is a hybrid PLL for the core clock of a many-core accelerator on SKY130 (1.8 V ±5%, -40 to 125 °C). It multiplies a 50 MHz reference by N = 8, 10 or 12 to 0.8, 1.0 or 1.2 GHz. A four-stage differential CML ring runs at half the output frequency and gives quadrature outputs, and a symmetric XOR doubler turns the 90° spacing into the output edges, so both edges of `clk_out` come from matched paths. The loop has an analog proportional path (tri-state PFD, charge pump into a res_high_po resistor) and a digital integral path (bang-bang sampler, accumulator with first-order sigma-delta, 10-bit current DAC), so there is no large loop capacitor. A 5-bit DAC sets the band, and a current DAC in the output buffer trims the duty cycle against a chopped detector.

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

Every analog block is a hand-written SPICE subcircuit under `analog/` on the kit's devices. The quadrature core (ring, replica bias, doubler, divider tap and dummies) is drawn in Magic and simulated from its extracted netlist. The logic is synthesisable SystemVerilog under `rtl/` with `almquad_ctrl` as its top, mapped to sky130_fd_sc_hd, and it runs inside the closed-loop ngspice deck through d_cosim. `sw/` holds the C bring-up code, and `model/` the real-number models that close the logic's loops.

The datasheet (`doc/datasheet.md`) has the pins, registers, modes, start-up sequence, bring-up calls and error codes, every result by corner and crossing, power, noise and plots, and how each figure is made.

## Results

These are the worst figures over tt, ss_hot and ff_cold in CI's run of 64ca38e (`.ci/run` on a clean clone), whose sign-off of the whole PLL simulated every row at every corner before the run was stopped in its fault check. Only rows now listed in `signoff/pending` failed there, and the drawn core's configuration and the replica loop's ended SIGNOFF PASS. The flow's figures come from `make flow` of 7380705, whose logic this design keeps. The datasheet gives each corner and the crossings.

| Row | Limit | Worst | Status | Run |
|---|---|---|---|---|
| Lowest ring frequency, band 0 at code 0 | at most 400 MHz | 225.44 MHz | met | Extracted core, `ring` bench |
| Highest ring frequency, band 31 at code 1023 | at least 600 MHz | 704.28 MHz | met | Extracted core, `ring` bench |
| Smallest band overlap | at least 5% | 10.28% | met | Extracted core, `ring` bench |
| Quadrature error at 600 MHz, 20 mismatch samples | at most 3° | 0.71° | met | Extracted core, `quadrature` bench |
| Duty cycle after trim, 0.8 to 1.2 GHz, 10 mismatch samples | 48.5 to 51.5% | 49.09 to 50.15% | met | Extracted core, `duty` bench, `signoff sim` of f7bf92e |
| Duty cycle before trim (stretch) | 48.5 to 51.5% | **48.495** to **52.25**% | stretch missed | Extracted core, `duty` bench, `signoff sim` of f7bf92e |
| Duty cycle at every code that tracking applies, 1.2 GHz, 10 mismatch samples | 48.5 to 51.5% | 49.08 to 50.71% | met | Extracted core, `duty` bench, `signoff sim` of f7bf92e |
| Largest phase error in lock, last 20 cycles | at most 100 ps | 19.85 ps | met | Loop bench, settling run |
| Static phase error | ±40 ps | -16.27 ps | met | Loop bench, settling run, whose behavioural feedback edge is not the divider's; whole transistor loop run in lock at tt only |
| Power at 1.2 GHz into 200 fF, logic included with `pclk` at 50 MHz, at tt | at most 16 mW | 15.72 mW | met with `pclk` at 50 MHz | Loop bench, check run (transistors), and the flow of 3101097 |
| Closed-loop bandwidth | 1 to 4 MHz | 3.08 to 3.51 MHz | met | Model |
| Jitter peaking | at most 3 dB | 1.26 dB | met | Model |
| Random jitter, 10 kHz to 25 MHz, at N = 12 | at most 12 ps (stretch 9) | 9.11 ps | met at N = 12, stretch missed; N = 8 and 10 not estimated | Estimate from device noise through the model |
| Cold start to lock | at most 20 µs | 15.51 µs | met | Model |
| Model against transistors on a phase step | at most 20% | 16.79% | met | Check run and model |
| Failed checks of the logic bench | 0 | **112** | unmet | Model with the real RTL |
| Unknown outputs after reset | 0 | 0 | met | RTL in Icarus |
| Setup and hold slack of the routed logic, 5% derate | at least 0 ns | 0.289, 0.117 ns | met | OpenROAD flow, CI's run of fbb06ad and `make flow` of 3101097 |
| Area of the routed logic, of the drawn core | reported | 76328.2, 61176 µm² | | OpenROAD flow, `signoff/quad_core.toml` |

The power figure is the check run's 13.33 mW of analog top at tt (CI's run of fbb06ad) with the logic's 2.387 mW from the flow at 38%, with every clock of the logic, `pclk` included, at 50 MHz; a `pclk` at the SDC's 100 MHz cost an earlier logic 0.88 mW more, which would put the IP over 16 mW (datasheet, Power). The static phase figure and the whole transistor loop's are in the datasheet's Closed-loop run.

The unmet logic row is a 15% frequency step that logic on the reference and feedback clocks cannot see before the first short `clk_out` period. Three lines of the noise budget (ring, replica bias, bias chain) are over their own lines while the total meets 12 ps at N = 12, the only mode whose noise was estimated. At tt the settling run's sampler decision takes one value over its last 20 cycles, against the project row's two, because its one-sided runs there outlast the window. At the slow-cold crossing the crossover, the step comparison and the hunting miss, and the `int_dac` kick misses at both crossings. Every open item stands with its reason in `signoff/pending`, which CI prints.

## Use

| Command | What it does |
|---|---|
| `make all` | Builds the drawn core and its extracted netlist, the co-simulated logic, the preset program, the logic bench, the model bench and the reset test, lints the RTL and synthesises it |
| `make test` | What CI runs after `make all`: the C bring-up cases, the pytest tests of `tools/` and `sw/`, then `signoff run` on every configuration in `signoff/` |
| `make signoff` | `signoff run` on every configuration in `signoff/` |
| `make layout` | Draws the quadrature core (`layout/quad_core.tcl`), extracts it through `signoff extract` and merges Magic's fingers back into multi-finger devices |
| `make model`, `make logic` | Build the model bench and the logic bench with the reset test |
| `make bringup` | Builds the C bring-up harness (Verilator with DPI-C) and runs its cases on the model |
| `make flow` | Runs the logic through the stock OpenROAD flow into `build/flow` and writes `flow/logic_power.txt`, which the loop bench reads |
| `make sim` | Runs the loop bench at tt and redraws `doc/plots/lock_tt.png` |
| `make benches` | Runs every block bench once at tt |
| `make plots` | Redraws the tuning, lock, phase noise and jitter transfer plots from a sign-off run's output (`PLOT_RUN`) |
| `make layout-plot` | Redraws `doc/plots/quad_core_layout.png` from the built GDS |
| `make crossings` | Runs the benches at the two crossings through `crossings/almquad.toml`, outside CI (about 145 CPU minutes) |
| `make duty-warming` | Runs the duty bench's search at 27 °C and its tracking as the die warms to 125 °C and cools to -40 °C, on four mismatch samples at tt through `crossings/warming.toml`, outside CI (about 70 CPU minutes) |
| `make loop-n`, `make loop-long` | Close the whole loop on transistors at tt, at N = 8 and 10 for 64 cycles and at N = 12 for 150 cycles, outside CI (about 40 and 90 CPU minutes) |

CI runs `.ci/run`, which builds with `make all` and tests with `make test`. The sign-off is the `signoff` command, which judges the benches against the locked limits in `signoff/almquad.limits.toml` (a copy of the specification's lock, never edited). Its last line is the verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed stands in `signoff/pending`. CI's run of fbb06ad, with nothing else on the machine, took 99 wall minutes, and printed 541.6 CPU minutes for the whole PLL, 4.3 for the drawn core and 3.3 for the replica loop, 549.2 in all. That is over the budget of 200: this machine runs the same work at about 2.4 times the CPU time of CI's run of 7380705, which printed 183.2 (doc/notes/ci-cpu-over-budget.md). The drawn core's and the replica loop's configurations run beside the PLL's, on one core each.

The project needs these tools on the machine:

- `signoff`
- ngspice 45 with d_cosim, Verilator, Yosys, Icarus Verilog and Magic
- OpenROAD with OpenROAD-flow-scripts in `$FLOW_HOME`, and the SKY130 kit in `$PDK_ROOT`
- Python 3 with numpy and pytest, which `.ci/run` installs
- matplotlib for `tools/plot_*.py`, and the klayout module of `$PYTHON_EXE` for the layout plot (neither is used in CI)

## Layout of the repository

| Folder | Contents |
|---|---|
| `analog/` | One subcircuit a file, and the composites `quad_core.sp` and `almquad_analog.sp` |
| `benches/` | One plain ngspice deck a block (two for `cp_filter`: `cp_filter.sp` for its phase gain and hold, `cp_pump.sp` for its static pump currents; two for `out_buffer`: `out_buffer.sp` for its trim range, edges and power, `out_buffer_step.sp` for single cycles through trim steps), the quadrature deck of the core alone (`quadrature.sp`), the detector's threshold deck (`duty_detector_offset.sp`), the command benches `ring.py`, `replica_loop.py`, `loop.py`, `duty.py`, `int_dac_step.py`, `noise.py`, `hold.py`, `model.py`, `model_gain.py` and `logic.py`, the model's block fits (`model_fit.py`) and noise run (`model_noise.py`), and the logic bench, model bench and reset test |
| `benches/models/` | The behavioural oscillator and divider of the loop bench's settling run, and the tail copies its fit runs sense |
| `layout/` | The Magic script that draws the quadrature core |
| `rtl/` | Logic, one module a file |
| `flow/` | The OpenROAD flow's configuration, SDC, hook and report scripts, and the committed logic power (generated by `make flow`) |
| `sw/` | C bring-up code (`almquad.h`, `almquad.c`) and its harness on the model (`sw/sim/`) |
| `model/` | Real-number models of the analog blocks and `almquad_model`, which closes them around the logic |
| `sim/` | The host shim of the closed-loop deck's co-simulated logic, and the preset program |
| `tools/` | Measurement code (edges, phase error, hunting, power, duty, quadrature, DAC steps, step comparison, jitter transfer, time-interval error and its spectrum, loop gain and its margins), the noise budget's integration, plots, CI helpers, the crossing runs |
| `tests/` | pytest tests of `tools/`, with their inputs in `tests/cases/`, and the planted faults in `tests/faults/` |
| `signoff/` | The configurations of the whole PLL (`almquad.toml`), of the drawn core (`quad_core.toml`) and of the replica bias loop at the sign-off corners and at slow process and -40 °C (`replica_loop.toml`), the locked limits and the pending list |
| `crossings/` | The configurations and limits of the crossing runs and of the duty warming run |
| `doc/` | Datasheet, design review table, notes on design failures, plots |

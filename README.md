# almquad

almquad is a hybrid PLL for the core clock of a many-core accelerator on SKY130 (1.8 V ±5%, -40 to 125 °C). It multiplies a 50 MHz reference to 0.8, 1.0 or 1.2 GHz. A four-stage differential CML ring runs at half the output frequency and gives quadrature outputs, and a symmetric XOR doubler turns the 90° spacing into the output edges, so both edges of `clk_out` come from matched paths. The loop has an analog proportional path (tri-state PFD, charge pump into a res_high_po resistor) and a digital integral path (bang-bang sampler, accumulator with first-order sigma-delta, 10-bit current DAC), so there is no large loop capacitor. A 5-bit DAC sets the band.

```
 ref_clk ──┬────────────► pfd ──► cp_filter ──► vprop ─────────────┐
           │                                                     vtoi ──► vbn ──► ring (4 delay_cells)
           └──► bb_sampler ──► integral_path (RTL) ──► int_dac ───┤          │ I, Q      │ I
                   ▲ fb                                band_dac ───┘          ▼           ▼
                   └──── div456 ◄── div2 ◄── tap ◄──────────────────── doubler ──► out_buffer ──► clk_out (200 fF)
                                                                               duty_detector ◄──┘
```

Every block is a hand-written SPICE subcircuit under `analog/`, one a file, on the kit's devices, with the reason for each size beside the device. The composites are `quad_core` (ring, replica bias, doubler, divider tap and the dummies that load stages 2 and 4 like stages 1 and 3) and `almquad_analog` (the analog top, with every code input taken through a `code_regs` kit flip-flop on the falling reference edge). The logic is synthesisable SystemVerilog under `rtl/`. In the closed-loop deck it runs as the real RTL inside ngspice through d_cosim and Verilator (`sim/loop_logic.sv` is the deck's wrapper).

## Results

Every figure below comes from a simulation of the schematic (no layout is drawn yet), with junction areas and estimated wire loads. "CI" means the sign-off run in `.ci/run`; the block figures come from `make benches`, which runs each block bench once at tt.

### Specification rows

| Row | Limit | tt | ss_hot | ff_cold | Run |
|---|---|---|---|---|---|
| Lowest ring frequency (band 0, integral code 0) | at most 400 MHz | 311.5 | 276.4 | 328.7 | Schematic, `ring` bench in CI |
| Highest ring frequency (band 31, integral code 1023) | at least 600 MHz | 1021.6 | 826.6 | 1254.4 | Schematic, `ring` bench in CI |
| Smallest band overlap | at least 5% | 15.6 | 13.7 | 17.8 | Schematic, `ring` bench in CI |
| Phase error at the first reference edge | at least 500 ps | 4628 | 2362 | 4841 | Schematic, `loop` bench in CI |
| Largest phase error, last 20 reference cycles | at most 100 ps | **125.6** (unmet) | **135.5** (unmet) | 52.1 | Schematic, `loop` bench in CI |
| Static phase error, last 20 reference cycles | ±40 ps | 24.2 | 38.5 | -10.9 | Schematic, `loop` bench in CI |
| Supply power in lock at 1.2 GHz into 200 fF | at most 16 mW | 8.78 | 7.86 | 10.0 | Schematic, `loop` bench in CI |

The quadrature, duty, model, jitter, cold-start, logic and flow rows have no bench yet.

### Review findings with a bench figure

| Figure | tt | ss_hot | ff_cold | Run |
|---|---|---|---|---|
| Stage-to-stage phase (R1), degrees | 44.95 | 44.90 | 44.76 | Schematic, `ring` bench in CI |
| Pole of the response to a 5% proportional step (R4), MHz | 26.4 | 20.5 | 32.5 | Schematic, `ring` bench in CI |
| Frequency change for that step, % | 5.37 | 4.46 | 6.78 | Schematic, `ring` bench in CI |
| K_f (d ln f / d ln I at band 16) | 0.76 | 0.71 | 0.86 | Schematic, `ring` bench in CI |
| `vprop` offset with `hold` set and a 10% frequency error (R2), mV | 0.00008 | | | Schematic, `cp_filter` bench, `make benches` |

### Blocks at tt

Each figure comes from the block's bench in `make benches` (schematic, tt, 1.8 V, 27 °C).

| Block | Figures |
|---|---|
| `bias_gen` | 20.2 uA at each of ten outputs, 245 uA from the supply, +452 ppm/K on `iband_ref` from -40 to 125 °C |
| `band_dac` | `Iband` 23.9 to 85.1 uA over codes 0 to 31, steps of 8.3% at code 0 and 3.7% at code 15 |
| `int_dac` | 11.8 uA full scale at `Iband` 49.8 uA (23.7%), output pole 3.1 MHz, 0.30 LSB DNL at 127 to 128 |
| `delay_cell` | 191 ps delay, 387 mV swing, 192 uA tail |
| `doubler` | 1200 MHz out of 600 MHz I and Q, 50.0% duty, 48.3% with Q 3° late, 1.32 mW |
| `tap` | 50.7% duty and 214 ps delay at 600 MHz, 0.20 mW |
| `div2` | divides by 2 at 600 and 800 MHz |
| `div456` | divides by 4, 5 and 6, with `fb` high for 49.4 to 50.2% of its period |
| `pfd` | 257 ps reset pulse in lock, both outputs held low by `hold` |
| `cp_filter` | 39.4 uA up and 40.4 uA down, 10.0 kOhm, `vprop_ref` 0.890 V |
| `bb_sampler` | right decision at ±10 ps, resolution 82 to 135 ps |
| `duty_detector` | reads 49.0% as low and 51.0% as high in both chop states |
| `out_buffer` | 50.2% duty at mid-code, 46.2 to 54.8% over the trim range in steps of 0.28%, 2.35 mW |

`doc/plots/tuning_tt.png` was made by `tools/plot_tuning.py` from the `tuning.csv` of the `ring` bench at tt (schematic).

What is not met or not built yet is listed, with its reason, in `signoff/pending`, which CI prints.

## Use

| Command | What it does |
|---|---|
| `make` | Builds the co-simulated logic (`build/cosim/loop_logic.so`), lints the RTL and synthesises it with Yosys |
| `make test` | What CI runs: the pytest tests of `tools/`, then `signoff run` on every configuration in `signoff/`, then every block bench at tt |
| `make sim` | Runs the closed loop at tt and writes `doc/plots/lock_tt.png` |
| `make benches` | Runs every block bench once at tt and prints figures and times |

The sign-off is the `signoff` command, which this project needs on the machine. It judges the benches against the locked limits in `signoff/almquad.limits.toml` (a copy of the specification's lock, never edited). Its last line is the verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed stands in `signoff/pending`.

The project also needs ngspice 45 with d_cosim, Verilator, Yosys, Icarus Verilog, the SKY130 kit in `$PDK_ROOT`, and Python 3 with numpy and pytest. `tools/plot_*.py` need matplotlib. `.ci/run` installs the Python packages and the system packages that it uses.

## Closed-loop run

The `loop` bench (`benches/loop.py`) writes one deck for the corner: every analog block as transistors, the integral path co-simulated, `ref_clk` through a kit inverter with 100 ps edges, the 200 fF spine on `clk_out` and the duty detector connected, at N = 12. Every code register and both PFD flip-flops start holding their preset state. The band and integral codes come from the ring bench's tuning curves at that corner, moved by the offset seen between those curves and the closed loop, in a band whose lock code lies clear of the integral DAC's 128-code unit boundaries. The reference's first edge meets the feedback more than 500 ps off. The integral path is held for 10 reference cycles while the proportional path removes the preset phase error, steps two DAC LSBs a cycle up to cycle 25 and one LSB after that, and the figures come from the last 20 of 45 reference cycles. The run fails when `early` does not take both values over those cycles, because a loop that only holds its preset would otherwise pass.

The loop locks from 4.6 ns of preset error at tt within about 10 reference cycles, then wanders in a bang-bang limit cycle of about ±125 ps (`doc/plots/lock_tt.png`, made by `tools/plot_lock.py` from the `loop.txt` of the CI run at tt). That limit cycle is why the 100 ps lock rows are still unmet at tt and ss_hot.

CPU time of the closed-loop run in the CI run, one ngspice thread a corner: 33.4 minutes at tt, 31.3 at ss_hot and 45.5 at ff_cold, for 45 reference cycles. The `ring` bench took 8.9, 8.5 and 10.2 CPU minutes, and all block benches together about 17 CPU minutes. CI prints these times for every bench.

## Layout of the repository

| Folder | Contents |
|---|---|
| `analog/` | One subcircuit a file, and the composites `quad_core.sp` and `almquad_analog.sp` |
| `benches/` | One plain ngspice deck a block, and the command benches `ring.py` and `loop.py` |
| `rtl/`, `sim/` | Logic, and the d_cosim wrapper of the closed-loop deck |
| `tools/` | Measurement code (edges, phase error, power, duty, quadrature), plots, CI helpers |
| `tests/` | pytest tests of `tools/`, with their inputs in `tests/cases/` |
| `signoff/` | The configuration, the locked limits and the pending list |
| `doc/` | Design review table, notes on design failures, plots |

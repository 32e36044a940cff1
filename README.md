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

RESULTS_TABLE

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

The `loop` bench (`benches/loop.py`) writes one deck for the corner: every analog block as transistors, the integral path co-simulated, `ref_clk` through a kit inverter with 100 ps edges, the 200 fF spine on `clk_out` and the duty detector connected, at N = 12. Every code register starts holding its preset, with the band and integral codes read off the ring bench's tuning curves at that corner. The reference's first edge meets the feedback more than 500 ps off. The integral path runs at a high gain for 25 reference cycles and at its tracking gain after that, and the figures come from the last 20 of 45 reference cycles. The run fails when `early` does not take both values over those cycles, because a loop that holds its preset would otherwise pass.

LOOP_TIME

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

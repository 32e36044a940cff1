# Model divider restart and integral code register

The transistor dividers hold their state after the terminal count while `load` is high. `div2` retimes `load` on the rising ring edge and holds its output low, so the first ring edge after the fall of `load` takes the release, the next one gives `div2` its first rising edge, and `div456` then runs one whole count. The first `fb` rising edge therefore comes from the ring edge N - 1 edges after the one that takes the release.

The model's divider held `div2`'s output high while loaded. Its first `div456` clock came one ring cycle later, and its first `fb` edge came N ring cycles after the releasing edge, one ring cycle (1.67 ns at 600 MHz) late at every release. The model's step case placed its first compared edge from the same N, so the step comparison did not see it, but it moved the first phase error of every cold start and mode change of the model.

The model also drove its integral DAC from the logic's code at once. The transistor top registers the code in kit flip-flops clocked by the inverted reference, so the DAC takes each new code half a reference period after the logic makes it.

## Fix

- The model's `load` holds `div2`'s output low, so the first `fb` edge comes N - 1 ring cycles after the releasing edge. The model bench's step case predicts its first compared edge from N - 1 cycles.
- The block fits' divider run now also counts the ring edges from the fall of `load` to the edge that makes the first `fb` edge, and stops the fit when the restart is not N - 1. The run at N = 12 is the one the fits make; at tt (schematic) it gave N - 1 at N = 8, 10 and 12, with 799 to 802 ps from the tap edge to `fb`.
- `almquad_model` registers the integral code on the falling reference edge in front of `int_dac`. The register has no reset and starts at mid-code, as the kit flip-flops have none.

## Effect

| Figure | Before | After | Run |
|---|---|---|---|
| Model cold start at tt, N = 12: mean integral code over the last 64 cycles | 583.5 | 583.5 | `loop` bench, model |
| Same: static phase | 12.9 ps | 13.5 ps | `loop` bench, model |
| Logic bench failures | 112 | 112 | `logic_bench` run of this tree, model with the real RTL |
| Peaking at N = 12, 5 ps of sampler jitter | 3.437 dB | 3.578 dB | `model` bench at tt, model |
| Bandwidth, worst case | 2.943 MHz | 2.819 MHz | `model` bench at tt, model |
| Random jitter, integral path live (`rj_ps`) | 12.24 ps | 12.33 ps | `model` bench at tt, estimate through the model |
| Cold start, worst (`coldstart_us`) | 15.73 µs | 16.39 µs | `model` bench at tt, model |

The "Before" figures of the model bench come from a `signoff sim` run of the design before these changes at tt, the "After" ones from `signoff sim` of this tree at tt. Both changes are in the later run, which does not separate them. The code register adds half a reference period to the integral path's delay, which raises the peaking that the integral path sets at N = 12 (already over its 3 dB row). The logic bench still fails only the 15% frequency step of the loss-of-lock group.

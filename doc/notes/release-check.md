# Release check

We ran both configurations with `--release` on a clean clone of 663ec1f (`make all` and `make bringup` first, nothing else on the machine but the crossing runs of the same design), the drawn core with `-j 2` and the whole PLL with `-j 4`. A release run holds every row and fault as CI does, but an item listed in `signoff/pending` fails it, so it shows what still stands between the design and a release.

| Configuration | Verdict | What failed |
|---|---|---|
| `signoff/quad_core.toml` | SIGNOFF PASS | nothing: lock, DRC, extraction, LVS, 3 of 3 spec items (quadrature error 0.54, 0.41 and 0.67° worst of 20 samples, I to Q twin capacitance 0.368 fF, area 61176 µm²), 1 of 1 fault (`layout_qn_stub`) |
| `signoff/almquad.toml` | SIGNOFF FAIL | spec, 44 of 49 items passed: `logic_bench`, `logic_loss_of_lock`, `bias_chain_jitter`, `replica_jitter` and `ring_jitter`. Lock and faults passed (3 of 3), the rest is not applicable to a configuration of kind models |

The whole-PLL run took 2272 s of spec checks and 1325 s of fault checks, the latter mostly the pump fault's rerun of the model bench at each corner.

## What still stands

Every failed item is a pending row with its figure and reason, and no item failed that is not listed:

- `logic_bench` and `logic_loss_of_lock`, 112 failures, all in the one-step 15% frequency jump. Three attempts are recorded, and no detector clocked by the reference or the feedback clock can drop `lock` before the 112th short period, so the figure is the floor for this architecture (doc/notes/logic-loss-of-lock.md).
- `ring_jitter`, 6.77 ps at ss_hot against 5. Three attempts are recorded, and the line is thermal noise that would need 1.83 times the ring current, past the power row (doc/notes/ring-jitter.md).
- `replica_jitter`, 6.57 ps at ff_cold against 2. Three attempts are recorded, and 2 ps would need 16 to 22 mA (doc/notes/replica-noise.md).
- `bias_chain_jitter`, 4.31 ps at ff_cold against 3. Four attempts are recorded, and the best reads 3.01, 2.84 and 3.28 ps. It is not shown out of reach: a 3:1 vbn diode, a quieter V-to-I sink and an integral DAC that keeps its LSB at the higher unit current are expected to reach it for about 0.4 mW (doc/notes/bias-chain-jitter.md).

The stretch rows `duty_untrimmed` (53.96% at ss_hot), `duty_untrimmed_sigma` (1.20% at ss_hot against 0.87) and `random_jitter_stretch` (9.26 ps at ff_cold against 9) were printed as missed and gate nothing. The project's own rows in `signoff/pending` (crossing misses, the replica pole, the hunting window, the integral corner and the model's known limits) are not judged by either run.

A release is not cut. The rows shown out of reach would need `out_of_reach` in the locked limits to stand at a release, which only the lock's owner adds, and `bias_chain_jitter` needs its fourth attempt built first.

## What this run did not cover

The flow's utilization changed after 663ec1f (doc/notes/flow-routing-cpu.md), so the logic's area, slack and power in this run are those at 40% utilization (73330.3 µm², 0.243 ns setup, 0.108 ns hold, 15.69 mW in all at tt). The crossings are outside both configurations and ran separately (doc/notes/crossings.md).

# Probes into the extracted core

The first `ring` bench on the extracted core at tt ran its band sweep, drift and step runs, and then stopped in its headroom step with "Transient op failed, timestep too small". The step senses the replica's drain through `Eprobe_d probe_d 0 xcore.xreplica.rep 0 1`. The extracted core is one flat subcircuit whose inner nets keep the schematic's names with the levels joined by an underscore, so that node is `xcore.xreplica_rep`, and the probe made a new floating node that the operating point could not solve.

Every probe below the core's own nets must be written the flat way:

| Schematic probe | Extracted name |
|---|---|
| `xcore.xreplica.rep` | `xcore.xreplica_rep` |
| `xcore.xring.xstage1.tail` | `xcore.xring_xstage1_tail` |

The nets that the benches probe at the core's level (`ip in qp qn s2p s2n s4p s4n vbp`) are labelled in the layout's top cell and keep their names. The benches that still include `analog/quad_core.sp` after the netlist get ngspice's warning that the second `quad_core` is ignored, so the extracted one is simulated.

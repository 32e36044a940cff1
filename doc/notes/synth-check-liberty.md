# Synthesis check reported undriven nets after mapping

`make synth` failed `check -assert` with 73 problems, each a net driven by a mapped kit cell reported as used with no driver. Each module alone passed.

Cause: the kit cells were instantiated as black boxes with no port directions, so `check` could not see that their `Q` pins drive the nets.

Fix: the script reads the tt Liberty file with `read_liberty -lib` before synthesis, which gives the cells their directions. The check then passes with no problem.

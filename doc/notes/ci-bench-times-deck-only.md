# Bench times of a configuration without command benches

The first CI run with the drawn core's own configuration (`.ci/run` on f1bea69) ended red although both sign-off runs ended as they should (SIGNOFF OPEN and SIGNOFF PASS). `tools/bench_times.py` looked for command bench logs under `build/signoff/quad_core` and failed when it found none, because the core's configuration has only the `quadrature` deck, and decks print no times of their own.

The script now reads the configuration, lists its command benches, and fails only when one of those left no log. A configuration with none prints that it has no bench times. `tests/test_bench_times.py` covers the three cases.

# Noise budget tests passed whatever the value

The closed-form tests of `tools/noise_budget.py` (integrals of 1/f² and 1/f, a flat density, the time density of frequency noise, the impulse sensitivity's white part) compared values between 1e-24 and 1e-8 with `pytest.approx(..., rel=1e-9)`.

Cause: `pytest.approx` keeps its absolute tolerance of 1e-12 when only `rel` is given, so each of these comparisons passed for any value of that size. A doubled `integrate` failed only the coarse-grid test.

Fix: every comparison of a small value sets `abs=0`. The whole test folder was also run once with `approx` made strictly relative, and every test passed.

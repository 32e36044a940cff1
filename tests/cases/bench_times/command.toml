# One command bench and one deck bench, for tests/test_bench_times.py.
[[bench]]
name = "ring"
command = "python3 benches/ring.py"

[[bench]]
name = "quadrature"
deck = "benches/quadrature.sp"

# A deck bench alone, for tests/test_bench_times.py.
[[bench]]
name = "quadrature"
deck = "benches/quadrature.sp"

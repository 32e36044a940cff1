# A command bench whose run left no log, for tests/test_bench_times.py.
[[bench]]
name = "loop"
command = "python3 benches/loop.py"

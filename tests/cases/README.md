The wrdata files in this folder are generated: the `hold_*` files by `hold_cases.py`, the others by `make_cases.py`. Rerun the generator after changing it and commit the files it writes, never edit them by hand.

`fingers.spice` and the files under `bench_times/` (two small configurations and the logs of a made-up signoff run) are written by hand for `tests/test_merge_fingers.py` and `tests/test_bench_times.py`.

The files under `flow/` are excerpts of the flow's reports and logs, written by hand for `tests/test_flow_reports.py`.

`logic_power.txt` and `logic_power_commented.txt` are written by hand for the logic power reader in `tests/test_loop_figures.py`.

The wrdata files in this folder are generated: the `hold_*` files by `hold_cases.py`, the others by `make_cases.py`. Rerun the generator after changing it and commit the files it writes, never edit them by hand.

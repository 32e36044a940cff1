# Band and integral codes where the band search puts the ring for 600 MHz (N = 12) at each corner,
# read off the lock_band and lock_code figures of the ring bench (schematic) in the CI run before the
# int_dac switch drivers changed. The ring bench now reads codes 480 and 522 at tt and ss_hot, one LSB
# from these, which is well inside the search's residual.
LOCK_CODES = {
    "tt": (13, 479),
    "ss_hot": (18, 521),
    "ff_cold": (9, 548),
}

# The same rule (nearest band centre, then the code by linear interpolation between codes 0 and
# 1023) applied to the ring bench's tuning.csv at tt for 400 MHz (N = 8) and 500 MHz (N = 10).
# They serve the loop runs at those N outside CI (make loop-n).
OTHER_N_CODES = {
    ("tt", 8): (4, 570),
    ("tt", 10): (8, 580),
}


def lock_codes(corner, n=12):
    """Preset band and integral codes for the closed loop at a corner and divide ratio."""
    if n == 12:
        return LOCK_CODES[corner]
    if (corner, n) not in OTHER_N_CODES:
        raise KeyError(f"no preset codes for N = {n} at {corner}")
    return OTHER_N_CODES[corner, n]

# Band and integral codes where the band search puts the ring for 600 MHz (N = 12) at each corner,
# read off the lock_band and lock_code figures of the ring bench (schematic).
LOCK_CODES = {
    "tt": (13, 479),
    "ss_hot": (18, 521),
    "ff_cold": (9, 548),
}

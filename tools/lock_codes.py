# Band and integral codes where the band search puts the ring for 600 MHz (N = 12) at each corner,
# read off the lock_band and lock_code figures of the ring bench (schematic).
LOCK_CODES = {
    "tt": (13, 536),
    "ss_hot": (19, 444),
    "ff_cold": (9, 615),
}

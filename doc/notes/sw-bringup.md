# C bring-up on the model

The bring-up code in `sw/` is plain C99: `almquad.h` holds the register map, the returned codes and the API, and `almquad.c` the driver. The driver touches the block only through a port of five hooks (register read and write, the logic's `rst_n`, a delay and a free-running microsecond timer), so the same code builds for an SoC and for the harness. Time-outs are read from the timer, not counted in polls, because a poll of STATUS costs bus time of its own (doc/notes/sw-poll-timeout.md).

## Sequence

`almquad_start` brings the PLL up at one ratio:

- `almquad_reset` asserts `rst_n` and writes CTRL (`en`, `mode`, `duty_enable`), since the reference domain reads the configuration without synchronisers.
- `almquad_enable` releases `rst_n`. Bias settle and the band search then run in the sequencer with no further write.
- STATUS is polled every 1 µs, first until the state has left bias settle and band search, then until `lock`. Both share one time-out of 40 µs (`ALMQUAD_LOCK_TIMEOUT_US`, twice the cold-start limit of 20 µs).
- A calibration error (`cal_error`, or state 7) is retried once: CTRL is written again with `en` set, ERROR must be seen to end within 4 µs, and STATUS is followed again with a fresh time-out. A second calibration error is returned.
- `ref_dead` is cleared by a write of 1 and read again 1 µs later. It is reported only when set again, because `ref_monitor` holds it set while the reference is absent.
- Once locked, TRIM_STATUS is read until the trim code is the mean of the two chop codes (the status synchronisers can catch the three codes in the middle of a tracking step), and `duty_error` is reported.

`almquad_set_ratio` writes the new mode, waits up to 4 µs for `lock` to fall, so that the old lock is not taken for the new one, and then follows STATUS as above, with the same retry.

| Code | Name | Returned when |
|---|---|---|
| 0 | `ALMQUAD_OK` | Locked, with the duty trim inside its range |
| 1 | `ALMQUAD_ERR_REF_DEAD` | `ref_dead` set again after a clear |
| 2 | `ALMQUAD_ERR_CALIBRATION` | Calibration error after one retry |
| 3 | `ALMQUAD_ERR_LOCK_TIMEOUT` | No lock and no error within 40 µs of the start of an attempt |
| 4 | `ALMQUAD_ERR_DUTY` | Locked, but a chop code of the trim is at 0 or 31 |
| 5 | `ALMQUAD_ERR_ARGUMENT` | Ratio other than 8, 10 or 12 |

## Harness

`sw/sim/bringup_harness.sv` instantiates the model as the logic bench does (`benches/model_top.svh`, the real RTL inside `model/almquad_model.sv`) with a 40 MHz `pclk` and a 50 MHz reference. The C program runs in a thread of its own. Each bus access, delay, reset change or model setting is posted to one slot, and the harness fetches it on a `pclk` edge through an imported DPI-C function that blocks until a request is there, runs it in simulated time and completes it. Only the simulator thread calls into Verilator and the two threads take turns, so every run is deterministic. Exported tasks were not used, because Verilator's timing mode lets no time pass in a task called from C.

The C cases (`sw/sim/cases.c`) set the model through the same slot: the ring's `f_point` and drift, the duty offset, the reference held low, held high, running or leaving out one rising edge in every n, and a drift that the harness applies at the first rise of `cal_error`. Each case checks the returned code, the retry count, the count of `cal_error` rises, the `lock` pin, the STATUS fields, the ring against N x 50 MHz within 1% when locked, and that the model's assertions stayed at zero.

The C sources are built by the C compiler into a library (`-std=c99 -Wall -Wextra -pedantic -Werror`, no `-march`) and linked into Verilator's binary, because Verilator builds C sources on its command line as C++. `make bringup` builds `build/bringup/bringup_sim` and runs every case as a process of its own. `tests/test_bringup.py` runs the same binary case by case, so that pytest reports each one, and marks a case listed in `cases.c` with a reason as an expected failure.

## Results

The figures come from `make bringup` on the model with the logic bench's nominal parameters (no corner, model only). Times run from the call of `almquad_start` or `almquad_set_ratio` to its return, in simulated time.

| Case | Setting | Returned | Retries | Time (µs) | Band, code |
|---|---|---|---|---|---|
| `start_n8` | N = 8 | ok | 0 | 15.85 | 5, 450 |
| `start_n10` | N = 10 | ok | 0 | 17.15 | 10, 458 |
| `start_n12` | N = 12 | ok | 0 | 16.95 | 15, 488 |
| `mode_8_to_10` | locked at N = 8, then N = 10 | ok | 0 | 11.30 | 10, 458 |
| `mode_8_to_12` | N = 8, then 12 | ok | 0 | 13.40 | 15, 488 |
| `mode_10_to_8` | N = 10, then 8 | ok | 0 | 11.10 | 5, 451 |
| `mode_10_to_12` | N = 10, then 12 | ok | 0 | 11.00 | 15, 488 |
| `mode_12_to_8` | N = 12, then 8 | ok | 0 | 13.40 | 5, 450 |
| `mode_12_to_10` | N = 12, then 10 | ok | 0 | 11.00 | 10, 457 |
| `dead_low` | reference held low from reset | ref_dead | 0 | 2.85 | 0, 512 |
| `dead_high` | reference held high from reset | ref_dead | 0 | 2.85 | 0, 512 |
| `cal_ring_slow` | N = 12, ring x0.45 | calibration | 1 | 19.85 | 31, 959 |
| `cal_ring_fast` | N = 8, ring x1.6 | calibration | 1 | 22.35 | 0, 64 |
| `cal_band31` | N = 12, ring 12% slow at band 31 | calibration | 1 | 19.85 | 31, 959 |
| `cal_band0` | N = 8, ring 12% fast at band 0 | calibration | 1 | 25.15 | 0, 64 |
| `cal_band31_near` | N = 12, ring 10.5% slow at band 31 | calibration | 1 | 22.45 | 31, 928 |
| `cal_band0_near` | N = 8, ring 10.5% fast at band 0 | calibration | 1 | 28.75 | 0, 96 |
| `retry_recovers` | as `cal_band31`, ring 10% faster at the first error | ok | 1 | 24.45 | 31, 671 |
| `lock_timeout` | N = 10, one reference edge in 50 left out | lock_timeout | 0 | 40.45 | 9, 568 |
| `duty_error` | N = 12, output duty 6% high | duty | 0 | 16.95 | 15, 488 |

Every case passes, with `lock` low in each error case and `cal_error` raised twice where a calibration error is returned. At 12% beyond an end band the search's rail count ends both attempts. At 10.5% the first attempt reaches acquisition and fails when the integral code rails past the lock window. The lock time-out's cause is in doc/notes/sw-lock-timeout-cause.md. The 20 cases take 1.0 CPU seconds, and `make bringup` from a clean `build/bringup` takes 14.0 (12.58 s user and 1.43 s system, most of it the Verilator build).

## Not run

- The C code has been built only with the host's gcc for the harness, not for a target processor, and not run on silicon or an FPGA.
- Every case uses the model's nominal parameters. The parameter ends are covered by the logic bench, not here.
- No case loses the reference after lock or during a mode change, and none writes the other configuration registers.

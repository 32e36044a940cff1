# Code held outside the lock window, and the retry out of the error state

Lock is declared only with the integral code inside the lock window (codes 64 to 959), but `at_rail` fires only at codes 0 and 1023. A ring that drifts after lock until its code needs 960 to 1022 (or 1 to 63) in a middle band is on frequency with `lock` low, and the cores' clock gate stays shut.

## What failed

We added drift cases to the logic bench (nominal parameters, N = 10). After lock the ring is ramped at the rate of the ±6.41% drift cases until the code that holds it on frequency in its band is 980, and in the mirror case 44. With the logic before this change the code reached 989 and 35, `lock` fell as it left the window and stayed low to the end of the run, and the band never walked. `lock_detect` took a code outside the window as a fault, so the sequencer went back to acquisition at the acquisition Ki, returned to tracking, and dropped out again, over and over.

In band 31 above the window, or band 0 below it, the same drift goes to the error state. Only a write of another mode left it, so bring-up could not recover on the same mode without a reset.

## Fix

- A code outside the window holds `lock` low but is no longer a fault. Ki stays at the tracking step, and the sequencer goes from LOCKED back to TRACK.
- `lock_detect` counts tracking cycles from the first one with the code outside the window until lock returns. At 256 cycles the sequencer walks the band as after a rail. The walk counts at mid-code, so it moves the band towards the side that brings the code back.
- The count is cleared by lock, not by the code coming back inside. The sigma-delta dithers a code at the window's edge in and out every few cycles, and a count cleared by that would never reach its end while lock never returned.
- In band 0 below the window or band 31 above it the error state is entered at once, as before.
- A write of CTRL with `en` set, whether it repeats the mode or sets `en` again after it was cleared, leaves the error state and searches the band from scratch. `cal_error` clears as the search starts. `regs` toggles a flip-flop on each such write, and the sequencer samples it through two flip-flops and acts on it only in the error state.

## Length of the count

Over the logic bench's cold starts, mode changes, reference returns, band edges and duty cases (a trace of every reference cycle from a scratch copy of the bench, this design), the code after acquisition stayed at one LSB or more past its settled value for up to 130 tracking cycles, two LSB or more for up to 57 and three LSB or more for up to 40. A lock code just inside the window can therefore sit outside it for about 130 cycles and then needs `lock_cycles` (64 at reset) to lock, and 256 cycles cover both. The locked limit cycle moves the code by about half an LSB. With `lock_cycles` set above about 120 such a start can walk the band before it locks, which costs a walk and a second acquisition but no lock in the wrong place.

## Result

Logic bench run of this design (`python3 benches/logic.py`, model with the real RTL, nominal parameters).

| Case | Before | After |
|---|---|---|
| N = 10, drift -9.63% to code 980, band 10 | code to 989, `lock` low to the end, no walk (4 failed checks) | walk 267 cycles after the code left the window at 965, band 12, relock 13.14 µs after the drop, code 588 |
| N = 10, drift +9.36% to code 44, band 10 | code to 35, `lock` low to the end, no walk (4 failed checks) | walk 267 cycles after the code left the window at 60, band 8, relock 13.66 µs after the drop, code 420 |
| N = 12, band 31, drift -2.67% to code 970 | `cal_error` at code 960, no way out with the same mode (2 failed checks) | `cal_error` at code 960, lock 12.83 µs after the retry with the ring brought back, band 31, code 825 |
| N = 8, band 0, drift +4.02% to code 54 | `cal_error` at code 63, no way out with the same mode (2 failed checks) | `cal_error` at code 63, lock 13.63 µs after the retry, band 0, code 232 |
| Ring at 0.45 and 1.6 times its range | `cal_error`, no way out with the same mode | `cal_error`, then lock 11.34 µs after a write of the same mode and 11.65 µs after `en` written low and high, `cal_error` read clear 0.15 µs after the write |

Since the walk comes 256 cycles after the code leaves the window, the code goes only a few LSB past the window's edge before it walks, not to 980 or 44. Every other case of the bench printed the same line with and without the window change. The logic maps to 25907 µm² of cells at tt (`make synth`), from 25293 µm².

# Reference lost while load holds the dividers

The sequencer raises `load` for one reference cycle at the divider release after a search (ALIGN) and at the reload of a mode change or walk (RELOAD). The dividers stop while `load` is high, so a reference that stops in that cycle also stops the feedback clock, and `ref_monitor`, which runs on it, never sees the reference go. Four logic-bench cases stop the reference in ALIGN (N = 12 high, N = 8 low) and in RELOAD (N = 12 to 8 high, N = 8 to 12 low). Without a fix all four failed (logic bench, model with the real RTL, run of this design): `ref_dead` was never set within 2 µs, `load` stayed high, and when the reference returned the sequencer went on from the held state without a band search.

## Why the live flag alone cannot clear it

The reference domain is already reset by the live flag, and `load` is one of its flip-flops. But the live flag only falls on feedback edges, and there are none while `load` holds the dividers. Any release of `load` on a reference edge leaves a cycle in which the last edge has come and the next never does, so some clock that runs without the reference and the feedback has to end it.

## Fix

`ref_monitor` watches `load` from the host clock. `load` is synchronised into `pclk` by two flip-flops, and after 16 `pclk` edges in a row with it high, `load_stalled` resets the reference domain as the live flag does. That clears `load`, the dividers run again, and the live flag falls 16 feedback cycles later, which sets `ref_dead` and holds the reference domain until the reference returns. A returning reference restarts the sequencer at bias settle and band search. The hold release itself is unchanged: `load` still falls on the reference edge that clears `hold`.

`load` lasts one reference period, so with the synchroniser's two edges the watch never fires with the reference running for any `pclk` up to about 700 MHz. It needs `pclk` running, and does nothing while `pclk` is stopped (as in the loop bench's deck, where the host clock stops after the start codes are written).

## Result

| Case | `ref_dead` after the stop | Relock after the reference returns |
|---|---|---|
| ALIGN, N = 12, stopped high | 0.79 µs | 14.61 µs, band search first |
| ALIGN, N = 8, stopped low | 0.78 µs | 13.82 µs, band search first |
| RELOAD, N = 12 to 8, stopped high | 0.67 µs | 13.79 µs, band search first |
| RELOAD, N = 8 to 12, stopped low | 0.97 µs | 14.30 µs, band search first |

The reference stays stopped for 2 µs in these cases, as in the reference-loss case. These come from the logic bench run of this design at a `pclk` of 40 MHz (model with the real RTL). `sim/preset_levels.sv`, whose host clock runs at 2 GHz, gives the same levels and release edge as before.

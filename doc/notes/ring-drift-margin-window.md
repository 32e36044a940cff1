# Drift margin against the lock window

`lock_detect` declares lock only with the integral code inside 64 to 959, but the ring bench measured `ring.drift_margin_pct` against the DAC's whole range, codes 0 and 1023. A code that drifts to 960 to 1023 after lock leaves the part with `lock` low, so the figure overstated the room by about 64 codes on each side. The bench now measures it against the window, and prints the top band's frequency at the window's top code beside `fmax_mhz`.

## How the margin is measured

A ring that slows at a temperature or supply end drives the integral code up, and one that speeds up drives it down. The margin is the least room between a lock code and the window's edge, less the drift that drives the code towards that edge. Two kinds of lock are judged, both in the lock band for 600 MHz at the corner:

- A part that searched at the corner's own temperature and supply locks at the bench's lock codes. Each end (-40 and 125 °C at 1.71 and 1.89 V) moves its code by the drift at the lock codes from the corner's value.
- Any other lock, from a search at another temperature or supply, sits at a code that the bench has not measured, anywhere within the band search's worst residual of mid-code. The ends can then move it by the whole drift, from one end to the other.

The residual is the bench's existing bound, half the spacing to the farther neighbour band plus one count of the 64-cycle window. The window is judged the same way in every band. Past its outer edge an end band raises `cal_error`, and past either edge a middle band walks, which the margin does not count as room.

The window's edges in the lock band (codes 64 and 959) are run as points of their own at the corner, next to the drift points, and band 31 at code 959 joins the band sweep. Mid-code is taken on a straight line between the band's nearest measured codes. A straight line from codes 0 and 1023 would have put code 64 0.10 to 0.12% too high at every corner, which is why the edges are run rather than interpolated.

| Figure | Meaning |
|---|---|
| `room_up_pct`, `room_down_pct` | From the ring at the lock codes to the window's top and bottom edge, in % of the lock frequency |
| `drift_up_pct`, `drift_down_pct` | Largest rise and fall of the ring at the lock codes from its corner value over the four ends |
| `residual_pct` | The band search's worst residual |
| `search_room_up_pct`, `search_room_down_pct` | From mid-code to each edge, in % of the mid-code frequency, less the residual |
| `drift_margin_pct` | Least of room up less drift down, room down less drift up, and each search room less drift up plus drift down |
| `fmax_window_mhz` | Band 31 at code 959 (project row `ring_fmax_window`, at least 600 MHz) |

## Figures

These come from `signoff sim signoff/almquad.toml ring --corner CORNER` runs of this design, with the extracted quadrature core (built by `make layout`) and the other blocks from their schematics. The old figure comes from the previous bench on the same circuits.

| Figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| Lock codes (band, integral code) | 24, 502 | 31, 670 | 18, 582 |
| Room up, room down (%) | 8.555, 7.911 | 5.403, 11.035 | 7.741, 10.076 |
| Drift up, drift down (%) | 0.798, 2.993 | 5.754, 0 | 1.129, 0 |
| Residual (%) | 2.695 | 2.432 | 3.157 |
| Search room up, down (%) | 5.657, 5.388 | 6.093, 5.968 | 6.071, 5.677 |
| `drift_margin_pct` against the window | 1.596 | **0.214** | 4.548 |
| Old figure, against codes 0 and 1023 | 2.856 | 1.429 | 5.971 |
| `fmax_window_mhz` | 746.22 | 631.58 | 881.21 |
| `fmax_mhz` | 754.18 | 638.68 | 890.85 |

At every corner the least term is the search room down less the whole drift. The bench's own lock codes keep at least 5.28% after their drift.

## Failure at ss_hot

The `drift_margin` row (at least 1%) now fails at ss_hot with 0.214%. At the ss process the ring at the lock codes runs 5.754% faster at -40 °C and 1.89 V than at 125 °C and 1.71 V. A part that searches hot can lock up to the residual (2.432%) below mid-code, and the window's bottom lies 5.968% below that. Cooling then drives the code down by the whole 5.754%, which leaves 0.214% before the code leaves the window. The top side leaves 0.339% for the mirror case.

The fix is not in this change, which measures the margin and changes no circuit. For 1% at ss_hot, residual and drift together must come down by about 0.79 points, through a flatter ring at fixed codes (the bias mix) or a smaller residual. Moving the N = 12 lock out of the top band does not help this term, because the window about mid-code spans the same share of frequency in every band and the band step, and with it the residual, grows towards the lower bands.

## Cost

The bench runs two more points at ss_hot, where the lock band is band 31 and its top edge is the band sweep's own point, and three at tt and ff_cold. Each before and after pair ran side by side on the shared machine:

| Corner | Time points before, after | CPU minutes before, after |
|---|---|---|
| tt | 46669, 48429 | 5.07, 5.30 |
| ss_hot | 46081, 47236 | 4.71, 4.50 |
| ff_cold | 49780, 51541 | 6.91, 6.81 |

The time points are the transients' lengths over their time steps, summed. They rise by 2.5 to 3.8%, which is inside the spread of the CPU figures on a shared machine.

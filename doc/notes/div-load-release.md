# Divider load and hold release

The feedback divider restarts on a reference edge when `hold` falls. The logic drives `load` from a flip-flop on the rising reference edge, and the analog top passes it through a kit `buf_1` to both dividers. While `load` is high, both dividers are held. When it falls, the first `fb` rising edge comes a fixed number of ring cycles later in every mode, so that it lands near the next reference edge and the first phase error after the release is small.

## Held states

| Block | Held state | After `load` falls |
|---|---|---|
| `div2` | `out` low, input node `a` pulled low | `out` rises on the ring edge after the one that takes the release |
| `div456` | count 110, `early` high, `late` low, `fb` high, mode latches open | one whole count (4, 5 or 6 `div2` periods) before the first `fb` rising edge |

The count 110 follows the terminal count 100 in every mode, so holding it there is the same as holding the divider just after its terminal count with `fb` already high. We chose this state over the terminal count itself because released from 100 the divider raises `fb` on its first clock edge, one or two ring cycles after the release and far from the next reference edge. From 110 it runs one whole count first.

`div2` retimes `load` with a kit `dfxtp_1` on the rising ring edge, so its input stage sees the release only while the ring clock is high, when `a` cannot charge. A release close to a ring edge moves the first output edge by one ring period and never leaves `a` half charged. `div2` then keeps `div456`'s clock low for at least one ring period after `load` falls, which covers the recovery time of the kit set and reset flops in `div456` (see the note "div456 release inside its recovery time").

The mode latches (`dlxtp_1`) are open in state 100 and while `load` is high. State 100 goes to 110 in every mode, and `fb` is low in it whatever the mode, so the mode can change there without a glitch and a whole count always runs in one mode. Because they are also open during the hold, the first count after a release already runs in the mode set on `m1 m0`.

## Timing of the first edge

The first `fb` rising edge comes from the ring edge N − 1 cycles after the ring edge that takes the release (the first `tap_out` rising edge more than t_s after the reference edge at the logic flip-flop's clock pin), plus the dividers' delay d_div from that ring edge to `fb`. The delay from the reference edge is therefore t_s + (N − 1)·T + d_div plus a wait of up to one ring period, which depends on the ring's phase.

| Corner | t_s (ps) | d_div (ps) |
|---|---|---|
| tt | 421 | 800 |
| ss_hot | 591 | 1105 |
| ff_cold | 241 to 449 | 644 |

These come from the `div` testbench decks at N = 12 (schematic). t_s is the boundary found by bisection on the reference phase at tt and ss_hot, and is bounded by the swept phases at ff_cold. d_div is read from a phase-0 run at each corner.

Delay from the releasing reference edge to the first `fb` rising edge, over eight reference phases spread evenly across one ring period (schematic, ring at the frequency of the mode):

| Mode | N | Ring | Corner | Delay (ns) | Ring cycles | Mean (ns) |
|---|---|---|---|---|---|---|
| 2 | 12 | 600 MHz | tt | 19.58 to 21.04 | 11.75 to 12.62 | 20.31 |
| 2 | 12 | 600 MHz | ss_hot | 20.09 to 21.55 | 12.06 to 12.93 | 20.82 |
| 2 | 12 | 600 MHz | ff_cold | 19.42 to 20.88 | 11.65 to 12.52 | 20.15 |
| 1 | 10 | 500 MHz | tt | 19.33 to 21.08 | 9.67 to 10.54 | 20.21 |
| 1 | 10 | 500 MHz | ss_hot | 19.88 to 21.63 | 9.94 to 10.81 | 20.76 |
| 1 | 10 | 500 MHz | ff_cold | 19.18 to 20.93 | 9.59 to 10.46 | 20.05 |
| 0 | 8 | 400 MHz | tt | 18.96 to 21.14 | 7.58 to 8.46 | 20.05 |
| 0 | 8 | 400 MHz | ss_hot | 19.26 to 21.44 | 7.70 to 8.58 | 20.35 |
| 0 | 8 | 400 MHz | ff_cold | 18.49 to 20.68 | 7.39 to 8.27 | 19.58 |

The mode 2 rows are the `div` testbench as it stands. The mode 0 and 1 rows come from copies of its decks with the mode pins, the ring frequency and the expected `div2` edge count changed, run by hand with the same cells. With the ring at its lock frequency the next reference edge is 20 ns after the releasing one, so the first phase error lies between about −1.5 and +1.6 ns at every mode and corner. The spread over the phases is the ring period less one phase step (1458 ps at 600 MHz), because the wait for the sampling ring edge spans one ring period.

## Release at the sampling edge

A bisection of the reference phase at N = 12 put the release on the sampling edge of `div2`'s retiming flop to within 13 fs at tt (14 steps) and 2 fs at ss_hot, where the printed phase ran out of digits. At the closest points the flop's output fell 445 ps after its clock edge at tt (199 ps at phase 0) and 788 ps after it at ss_hot (274 ps at phase 0). `div2`'s first output edge and the first `fb` edge still came on the same ring edge as on the near side of the boundary, with no extra or short `fb` pulse. At ss_hot the late output fell 45 ps before the falling ring edge. Closer still, it would fall in the low phase and `a` would charge late in it, and a half-charged `a` at the next rising edge needs the flop to stay unresolved for most of another ring half-period.

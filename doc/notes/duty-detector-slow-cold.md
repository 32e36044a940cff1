# Duty detector decision at the slow-cold crossing

## What failed

With the lvt converter in `out_buffer`, the duty bench at ss, -40 °C, 1.71 V, low R and C (nominal sample, schematic buffer and detector, extracted core) trimmed 1.2 GHz and then stopped at 1.0 GHz with "detector output not settled". The failing decision was the first one in chop state 1, at code 16, with `avg` preset to 0.847 V against `ref` at 0.855 V. At the end of the bench's 1.2 ns comparator clock `out_p` was at 1.63 V and `out_m` at 0.06 V, which sets the SR latch to `q` high, but `decision` still read 1.76 V. That level is the previous decision's `q` (low) through the chop decode, which had just changed to chop state 1. After the clock fell both `decision` and `high` read low, which is the comparator's own answer. The detector decided correctly and the retiming flop took that decision, but the bench had read `decision` before the latch and the decode had followed the comparator.

## Cause

The bench clocked the comparator for 1.2 ns, a figure taken from the detector's settling at ss_hot, whereas in the design the detector is clocked by the 50 MHz reference and has a 10 ns high phase before the retiming flop samples `decision`. We ran the detector alone in a scratch deck (the bench's clock edges, filter nodes preset, nominal devices, schematic) and took these times from the rise of `clk` to mid-rail:

| Corner | Input | `out_p` or `out_m` | `q` | `decision` |
|---|---|---|---|---|
| tt | ±16 mV about `ref` | 0.31 ns | 0.48 ns | 0.60 ns |
| ff_cold | ±16 mV about `ref` | 0.22 ns | 0.34 ns | 0.44 ns |
| ss_cold_low | ±16 mV about `ref` | 0.50 ns | 0.75 ns | 0.94 ns |
| ss_cold_low | about 1 mV from its threshold | 0.56 ns | 1.05 ns | 1.23 ns |

At the slow-cold crossing the NAND latch and the XOR decode, whose pull-ups are hvt pfets, take 0.43 ns of the total, and a decision near the threshold does not reach `decision` within 1.2 ns of the clock source. The retiming flop's output follows the falling clock by 0.32 to 0.36 ns there, well inside the bench's 0.8 ns read. The detector meets its own timing with a wide margin, so the fault was the bench's shortened clock.

## Fix

We first held the bench's comparator clock high for 10 ns, half the reference period, as the detector runs in the design. That mended the slow-cold crossing, but it cost about 1.3 CPU minutes a sample, about 48 CPU minutes over CI's 30 samples, which CI's budget has no room for.

The bench now holds the clock high in steps of 1.2 ns until the chop decode shows the comparator's result (the latch is set when `out_m` falls, and the decode inverts it in chop state 1), and fails if that has not happened by the design's 10 ns. Once the decode agrees, the latch holds that decision to the design's clock end, so the decision is the one the design takes. Most decisions end after the first step, and the slow-cold one after the second. The read of `high` 0.8 ns after the clock falls and the check that `high` and `decision` agree are unchanged, and the detector is unchanged.

With the stepped clock (`signoff sim` of this design, extracted core) the duty bench at tt takes 1.04 to 1.28 CPU minutes a sample and trims every sample into 49.68 to 51.32%, the same as with the 1.2 ns clock, and at the crossings it trims the nominal sample to 48.75, 50.02 and 49.62% at ss_cold_low and finishes at ff_hot_high. The figures below are those of the 10 ns clock.

## Results

The `duty_detector` deck (`signoff sim`, schematic, nominal devices) on this design:

| Corner | Lower stimulus | Upper stimulus | Decisions (lower in chop 0 and 1, upper in chop 0 and 1) | Offset | Supply |
|---|---|---|---|---|---|
| tt | 48.99% | 51.02% | 0 0 1 1 | 0.250% | 8.93 uA |
| ss_hot | 49.11% | 51.27% | 0 0 1 1 | 0.374% | 8.05 uA |
| ff_cold | 48.52% | 50.71% | 0 0 1 1 | 0.138% | 10.05 uA |
| ss_cold_low | 48.40% | 50.53% | 0 0 1 0 | 0.629% | 9.32 uA |
| ff_hot_high | 49.15% | 51.19% | 0 0 1 1 | 0.117% | 8.01 uA |

At ss_cold_low the deck's drivers give 50.53% in place of 51%, which lies inside the detector's 0.63% offset, so the two chop states disagree there and the chopped search cancels it.

The duty bench at both crossings (`signoff sim` of the crossings, nominal sample, extracted core, schematic buffer and detector; 2.39 CPU minutes at ss_cold_low and 2.15 at ff_hot_high) now finishes:

| Output | Untrimmed, ss_cold_low | Chop codes | Trimmed | Untrimmed, ff_hot_high | Chop codes | Trimmed |
|---|---|---|---|---|---|---|
| 1.2 GHz | 46.66% | 17, 17 | 48.75% | 52.46% | 14, 14 | 50.93% |
| 1.0 GHz, +25 mV | 47.63% | 19, 16 | 50.01% | 51.95% | 15, 12 | 50.47% |
| 0.8 GHz, -25 mV | 48.23% | 15, 19 | 49.66% | 51.49% | 12, 15 | 50.24% |

At 1.2 GHz both chop states put the threshold at 49.28%, and with steps of about 1.05% the trimmed duty lies half a step below it.

With 10 mismatch samples a corner (`signoff sim`, extracted core) every sample trims into the row:

| Corner | Trimmed | Untrimmed | CPU in all |
|---|---|---|---|
| tt | 49.45 to 50.82% | 48.75 to 51.26% | 24.7 min |
| ss_hot | 49.36 to 51.19% | 49.65 to 53.96% | 21.8 min |
| ff_cold | 49.56 to 50.78% | 48.41 to 50.76% | 38.4 min |

# I to Q symmetry of the drawn core

The doubler takes stage 1's outputs (`ip`, `in`) as I and stage 3's (`qp`, `qn`) as Q. Stage 3 is the mirror image of stage 1 about the core's axis, so each I wire has a Q twin of the same length on the top channel and through the doubler's gap. The quadrature row (3°) is met by a wide margin and cannot see a twin that carries a few fF more than its partner, so the row `core_iq_symmetry` in the quadrature core's configuration checks the extraction directly.

`benches/core_symmetry.py` reads the extracted netlist that signoff hands it, sums every capacitor on each of the four nodes and prints each total, the difference of each I node less its Q twin, and `iq_difference_ff`, the larger magnitude of the two. A capacitor counts at its full value on both its nodes, whether its other end is a supply or another net. The netlist is the same at every corner, so the bench has no corner of its own. A missing netlist, a missing subcircuit, a twin with no capacitor or a value it cannot read stops it with a non-zero exit.

## Sensitivity

We added a capacitor from named nodes to ground in a scratch copy of the quadrature deck and ran it with nominal devices on the extracted core (`signoff sim` of a scratch configuration with `--samples 0`, layout of commit 629834c, which this change leaves as it is, one run of 2 to 3 CPU seconds each). Every run was within 1% of 600 MHz.

| Added capacitance | tt | ss_hot | ff_cold |
|---|---|---|---|
| None, Q lag | 89.845° | 89.887° | 89.861° |
| 20 fF on `ip` and on `in` | 89.092° | 89.080° | 89.060° |
| 20 fF on `ip` alone | 89.511° | 89.542° | 89.467° |
| 20 fF on `qp` alone | 90.184° | 90.256° | 90.176° |
| Both I wires, per fF | -0.0377° | -0.0404° | -0.0401° |
| `ip` alone, per fF | -0.0167° | -0.0173° | -0.0197° |
| `qp` alone, per fF | +0.0170° | +0.0185° | +0.0158° |

The 5 and 10 fF points lie on the same lines within 0.04°. A wire on one side of a pair moves the lag about half as much as the same wire on both sides, and a load on Q moves it the other way.

## Limit

The XOR doubler's duty moves by 100/180% for each degree of I to Q error, and the output buffer's trim budget holds 1.7% for the 3° of the quadrature row, which the ring's mismatch uses (Architecture, Duty cycle). The budget has no term for a fixed asymmetry of the drawn core, and at ff_cold the trim room is already short of the budget (listed as `duty-trim-room-ff-cold`). We therefore hold the layout's own asymmetry to 0.1°, 0.056% of duty, which is a fifth of one 0.26% trim step.

The worst case for a given difference is the same difference on both twins. At 0.0404° a fF (ss_hot) that gives 2.48 fF, and the row's limit is 2.4 fF. A difference on one wire alone then stays near 0.05°.

## Figures

Extracted layout throughout. The clean figures and the fault's `iq_difference_ff` are from `signoff run signoff/quad_core.toml -j 2` on commit 7689d76 and its fault check. The fault's other figures are from the bench and from `signoff sim signoff/quad_core.toml quadrature --samples 0` on a patched copy.

| Layout | `ip` less `qp` | `in` less `qn` | `iq_difference_ff` | Nominal Q lag (tt, ss_hot, ff_cold) |
|---|---|---|---|---|
| Clean | 0.280 fF | 0.368 fF | 0.368 | 89.845, 89.887, 89.861° |
| Fault `layout_qn_stub` | 0.188 fF | -7.878 fF | 7.878 | 89.963, 90.045, 89.945° |

The quadrature row's worst sample in the same run is 0.54, 0.41 and 0.67° at tt, ss_hot and ff_cold.

The clean core's nominal lag sits 0.11 to 0.16° short of 90°, of which the twins' 0.37 fF explains about 0.015°. The rest has not been traced. Note that the fault moves the nominal lag toward 90°, so a row on the nominal sample's quadrature error would have passed it.

## Layout fault

The planted fault `tests/faults/layout_qn_stub.patch` lets the `qn` track in the top channel run on 100 um to the right of its last drop, toward the bias rails. This adds 8.43 fF to `qn` and 0.18 fF to `in`. The patched layout is clean in DRC and LVS (`signoff run --only drc,lvs` on a patched copy).

We first tried stage 3 placed unmirrored, a wrong orientation of the kind that design review item R43 names. In this layout it leaves the twins' differences at -0.52 and 1.24 fF (stage 2's nodes by 2.2 and 3.0 fF), because the ports drop straight onto the channel and the tracks set most of the wire. That is inside the limit and at most 0.05° of lag, so it does not serve as a fault for this row.

The 2.4 mm detour that the fault replaces reran the quadrature bench at every corner. The new fault only reads the extraction again, and the whole run on 7689d76 took 2.0 CPU minutes, against 3.6 in CI's run on 7aef642.

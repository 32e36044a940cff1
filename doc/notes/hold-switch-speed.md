# Hold switch of cp_filter too slow for a dead reference

When the reference stops after lock, the feedback sets `dn` with no reference edge to reset it, and the pump pulls `vprop` about 0.37 V below `vprop_ref` before `hold` rises. `hold` resets the PFD asynchronously and gates the pump within a nanosecond, so what is left is the switch that ties `vprop` to `vprop_ref`, which must discharge the 1.8 pF ripple capacitor and the `vtoi` input gate. The `hold` bench measures the largest `|vprop - vprop_ref|` from 10 ns after `hold_q` crosses mid-supply to six feedback periods later, against a project row of 5 mV.

The first run of the bench (schematic, tt) gave 72 mV. The switch was an nfet of W = 1 um and a pfet of W = 2 um, both at L = 0.15 um. At mid-rail with its body at a rail, each device has less than 0.3 V of overdrive, so the pair is about 1 kOhm near balance and the offset decays with a time constant of about 8 ns.

We widened the pair in two steps, each run through the `hold` bench:

| Switch (nfet / pfet W, um) | tt | ss_hot | ff_cold |
|---|---|---|---|
| 1 / 2 | 72.2 mV | not run | not run |
| 4 / 8 | 3.5 mV | 13.4 mV | not run |
| 8 / 16 | 0.22 mV | 0.96 mV | 0.04 mV |

The pair is now 8 um and 16 um. At ss_hot the offset falls under 5 mV about 7 ns after `hold_q` crosses mid-supply. The `cp_filter` bench at tt was rerun after the change: the pump currents, the phase gain (5.14 and -4.78 mV at 200 ps lead and lag, 0.97 mV aligned) and the offset with `hold` set are as before. The larger channel charge lands on `vprop` when `hold` falls, and the bench's new release case shows it. At tt the offset dips by 1.96 mV at release (0.20 mV with the old pair), which is smaller than the aligned pump ripple (2.26 mV peak), and it decays with the filter's own 18 ns time constant.

The other blocks that `hold` gates needed no change. The PFD's `a21oi` drives both flip-flops' asynchronous reset, so a set `dn` clears within a nanosecond with no clock edge, which the `pfd` bench's new stopped-reference case checks. The pump gate in `cp_filter` and the bypass switches of `int_dac` and `vtoi` are combinational on `hold_q`. With `hold` high from power-up and the reference dead, the four ring tails reach 90% of their final current 1.94, 2.23 and 1.67 us after `en` at tt, ss_hot and ff_cold, against 5 us. With `hold` held low instead (tt, the same deck run by hand), the tails carried 0.4 uA at 16 us, which is the failure that the design review of the plan records as R30.

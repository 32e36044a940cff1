# Bias chain line after the gain by ratios

The bias chain line (`model.budget_bias_chain_ps`, 3 ps in the budget) is the noise that the tails of two stages share, from `bias_gen` through `band_dac`, `int_dac` and `vtoi`, with `vprop` held by a noiseless source. Since the gain was set by ratios the model bench of this design reads 4.15, 4.05 and 4.31 ps at tt, ss_hot and ff_cold. The earlier attempts on the schematic design before that change are in "Shared bias chain flicker over its line".

## Where it comes from

We reran the chain deck of a noise bench run with a noise summary at every frequency and took each device's share of the sum of the two tails, through the same loop gains as the run (scratch script, device contributions in quadrature). At tt the devices add up to 4.151 ps against the bench's 4.154 ps (noise bench alone on 629834c, extracted core).

| Device | tt | ss_hot |
|---|---|---|
| `vtoi` `ref_diode` (the `vbn` diode) | 2.22 ps | 2.10 ps |
| `vtoi` `sink_p` | 1.55 ps | 1.53 ps |
| `vtoi` `follow_p`, `follow_n` | 1.33, 1.29 ps | 1.41, 1.30 ps |
| `vtoi` `follow_src_p` | 1.22 ps | 1.24 ps |
| `vtoi` `degen` | 0.87 ps | |
| `vtoi` `follow_sink`, `follow_src_n`, `prop_out`, `feed_p` | 0.69 to 0.79 ps each | |
| `bias_gen` core and mix devices | 0.33 to 0.48 ps each | |
| each `int_dac` thermometer unit | 0.43 ps | |

Above 1 MHz every `vtoi` device's density is flat, so near the crossover, where the line is made, this is thermal noise and not flicker. The band current's own noise now reaches the tails only through filtered gates, and filtering the `vtoi` copy or the pump reference further would remove little: all of `bias_gen` together is under 1 ps. The line is set by the devices that carry the fast tail current into `vbn`. These are the diode, and the V-to-I's followers, whose input noise reaches `vbn` divided by the degeneration resistor, and its vprop-side sink, whose current reaches `vbn` in full.

## Attempt 4

Attempt 4 was made in three steps, on copies of `vtoi`, `int_dac` and `cp_filter` under `build/`, with the extracted core. Figures are from the noise bench alone on 629834c, run as in "Ring line over its budget".

| Step | Change | tt | ss_hot | ff_cold |
|---|---|---|---|---|
| unchanged | | 4.154 ps, crossover 1.938 MHz | 4.046 ps, 2.121 MHz | 4.308 ps, 2.119 MHz |
| 4a | `vbn` diode twice a fast tail (w = 39, nf = 4), so the DAC units run at twice their current (unit diode m = 64, dump diode w = 22.8, nf = 4) and the proportional copy at twice the feedback pfet (m = 8) | 3.595 ps, 1.969 MHz | 3.486 ps, 2.137 MHz | |
| 4b | as 4a, with the degeneration at l = 19.6 and the filter resistor at l = 59.2, the ripple capacitor halved to keep its pole | 2.978 ps, 2.100 MHz | | |
| 4c | as 4b, with the degeneration at l = 20.8 to bring the crossover back | 3.012 ps, 1.991 MHz | 2.838 ps, 2.252 MHz | 3.276 ps, 2.132 MHz |

Step 4a is the 2:1 diode. The diode's share fell from 2.22 to 1.47 ps at tt, a little better than the factor 0.71 that twice the current at the same current density gives, and the DAC units and the proportional copy fell out of the leading devices. The rest of the V-to-I was unchanged.

Step 4b doubles the degeneration, so every noise voltage at the followers puts half the current into `vbn`, and doubles the filter resistor with it, so the gain stays a resistor ratio. The followers' and the resistor's shares halved (`follow_p` 1.28 to 0.68 ps at tt). Most of the fall from 3.60 to 2.98 ps is that, but the two resistors do not scale alike (ends and contacts), and the crossover rose by 7%, which lowers every oscillator-side line.

Step 4c puts the gain back within 3% at tt and 1% at ff_cold, where the line reads 3.01 and 3.28 ps. At ss_hot the same lengths leave the crossover 6% high (2.252 against 2.121 MHz), so its 2.84 ps is partly the gain.

No step meets the row at every corner with the gain held. Step 4c was not kept, and the design is unchanged. Its costs that these runs show or leave open are:

- The integral DAC's units at twice their current lose some of it. The frequency step of an LSB fell from 183.5 to 164.7 ppm at tt and from 191.9 to 159.0 ppm at ss_hot, but only from 202.4 to 200.3 ppm at ff_cold, which points at the units' headroom. The lock moved one band up (band 21, code 454 at tt). The integral range shrinks by the same 10 to 17%, which reaches the drift margin rows. The `int_dac` step bench and the ring bench were not run on it.
- The full-scale input of the V-to-I (`vprop_fs`) doubles to about 0.12 to 0.36 V, and `vprop` swings twice as far for the same charge. The followers' and sinks' headroom at the corners was not checked.
- Supply power rises by about 0.2 mW at tt (the doubled DAC units, diode and proportional copy).

## What 3 ps would cost

After step 4c the line is led by `sink_p` and the diode (1.51 and 1.44 ps at tt, 1.60 and 1.59 ps at ff_cold), then `follow_src_p`, `follow_sink`, `feed_p` and `follow_p` at 0.66 to 0.88 ps each. All of it is thermal noise of devices whose current is a fixed share of the fast tail's, so each share falls only as the square root of its current.

- A 3:1 diode, with the DAC units and the proportional copy at three times their current, would take the diode's share to about 0.8 of its present value and the line to about 2.9 ps at tt and 3.1 ps at ff_cold, for about 0.4 mW in all at tt.
- `sink_p` then needs a lower gm for its current, a longer device or source degeneration that halves its noise power, which would bring ff_cold to about 2.9 ps. Both cost headroom at `source_p`, which the doubled full-scale input already takes.

That is within the 0.81 mW that the power row leaves at tt, so the line is not out of reach, but it competes for the same power as the ring line, and the integral DAC's loss at twice its unit current must be mended first, for example with more units instead of more current a unit.

## Step 4c as text

```
vtoi:       Xprop_out ... sky130_fd_pr__pfet_01v8_lvt w=4 l=1.5 m=8 ...            (m=4)
            Xdegen source_p source_n vss sky130_fd_pr__res_high_po w=1 l=20.8       (l=9.8)
            Xref_diode vbn vbn vss vss sky130_fd_pr__nfet_01v8 w=39 l=3 nf=4 ad=5.655 as=8.4825 pd=40.16 ps=60.24   (w=19.5 nf=2)
int_dac:    Xunit_diode p_ref p_ref vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 m=64 ...  (m=128)
            Xdump_diode dump dump vss vss sky130_fd_pr__nfet_01v8 w=22.8 l=3 nf=4 ad=3.306 as=4.959 pd=23.96 ps=35.94   (w=11.4 nf=2)
cp_filter:  Xr_prop vprop vprop_ref vss sky130_fd_pr__res_high_po w=1 l=59.2        (l=29.6)
            Xc_ripple vprop vprop_ref sky130_fd_pr__cap_mim_m3_1 w=17.68 l=17.68    (w=25 l=25)
```

# Output buffer duty over the corners

The `out_buffer` deck at the crossings (`make crossings` run of the design before this change, 1.2 GHz) gave 43.5% at code 15 and a trim range of 39.6 to 48.0% at ss, -40 °C, low R and C, and 53.9% with 49.1 to 59.1% at ff, 125 °C, high R and C. Driven by the schematic doubler in the duty bench's circuit (nominal devices, scratch runs of the bench's own deck), code 15 gave 43.7% and 56.1% at the same crossings. Neither crossing could reach 50% with room.

The cause was the single `convert` node. Its edges take about 160 ps from 20% to 80%, and the first inverter's threshold sits on them, so the threshold's move with process and temperature, and the mismatch between the pull-up mirror and the two-stage pull-down mirror, went straight into the duty. At ss_cold_low `convert` alone was high for 53.3% of the period and the inverter chain took another 3.2% off; at ff_hot_high the inverters added 3.8%.

We added the other polarity. `convert_b` is made by the mirror image of the converter (its pull-up from `diode_p`, its pull-down through a copy of `diode_n`), and it drives its own first inverter. A cross-coupled pair as strong as the first inverters holds `drive1` and `drive1_b` complementary, so each crossing lands between the two polarities' threshold errors, which have opposite signs, and the slow edge of the two-stage mirror comes once in each polarity. The trim units still sit on `diode_p`, which now speeds the fall of `convert` and the rise of `convert_b`, and both lengthen the high time of `clk_out`.

The wider skew gave a range of about 10% where 8% was wanted, so the units went to L = 2.2 (about 0.9 uA each). Four fixed units over the balance of code 15 (19 fixed, 12 dummy) centre the range over the corners. With the same deck and sources (nominal devices, 1.2 GHz):

| Corner | Code 0 | Code 15 | Code 31 |
|---|---|---|---|
| tt | 44.9 | 50.0 | 56.1 |
| ss_hot | 46.5 | 52.1 | 58.2 |
| ff_cold | 41.6 | 48.8 | 58.0 |
| ss_cold_low | 43.1 | 48.0 | 53.9 |
| ff_hot_high | 44.2 | 50.7 | 58.1 |

The tt line is the `out_buffer` deck through `signoff sim` (schematic, 5.13% of room about 50%); the other lines come from the same deck with the corner's models written by hand (schematic). Driven by the schematic doubler in the duty bench's circuit, code 15 now gives 47.6 to 51.9% over the same five corners. In the deck the nearer end of the range is at least 3.5% from 50% everywhere, which the project row `buffer_trim_room` holds at 3.1%. The second converter and the pair cost 0.73 mW: the buffer draws 3.08 mW at tt against 2.35 mW before, and 2.7 mW in the power budget.

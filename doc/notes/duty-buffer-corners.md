# Output buffer duty over the corners

The `out_buffer` deck at the crossings (`make crossings` run of the design before this change, 1.2 GHz) gave 43.5% at code 15 and a trim range of 39.6 to 48.0% at ss, -40 °C, low R and C, and 53.9% with 49.1 to 59.1% at ff, 125 °C, high R and C. Driven by the schematic doubler in the duty bench's circuit (nominal devices, scratch runs of the bench's own deck), code 15 gave 43.7% and 56.1% at the same crossings. Neither crossing could reach 50% with room.

The cause was the single `convert` node. Its edges take about 160 ps from 20% to 80%, and the first inverter's threshold sits on them, so the threshold's move with process and temperature, and the mismatch between the pull-up mirror and the two-stage pull-down mirror, went straight into the duty. At ss_cold_low `convert` alone was high for 53.3% of the period and the inverter chain took another 3.2% off; at ff_hot_high the inverters added 3.8%.

We added the other polarity. `convert_b` is made by the mirror image of the converter (its pull-up from `diode_p`, its pull-down through a copy of `diode_n`), and it drives its own first inverter. A cross-coupled pair as strong as the first inverters holds `drive1` and `drive1_b` complementary, so each crossing lands between the two polarities' threshold errors, which have opposite signs, and the slow edge of the two-stage mirror comes once in each polarity. The trim units still sit on `diode_p`, which now speeds the fall of `convert` and the rise of `convert_b`, and both lengthen the high time of `clk_out`.

The wider skew gave a range of about 10% where 8% was wanted, so the units went to L = 2.2 (about 0.9 uA each). Four fixed units over the balance of code 15 (19 fixed, 12 dummy) centre the range over the corners.

The first cross-coupled pair was as strong as the first inverters. Driven by the extracted core's doubler at ff, 125 °C, high R and C, it held `clk_out` still at code 0 (nominal devices, scratch run of the duty bench's deck), because at that code the pair outweighed the slower of the two converters. The pair is now three quarters of the first inverters' width, which toggles at every code and corner tried and keeps most of the averaging.

The `out_buffer` deck (`signoff sim`, schematic, 1.2 GHz; the crossings through `crossings/almquad.toml`) now gives:

| Corner | Code 0 | Code 15 | Code 31 | Room about 50% |
|---|---|---|---|---|
| tt | 45.37 | 50.05 | 55.56 | 4.63 |
| ss_hot | 46.84 | 52.10 | 57.84 | 3.16 |
| ff_cold | 43.70 | 49.29 | 55.94 | 5.94 |
| ss_cold_low | 42.95 | 47.38 | 52.79 | 2.79 |
| ff_hot_high | 45.18 | 50.97 | 57.39 | 4.82 |

Driven by the extracted core's doubler (nominal devices, scratch runs of the duty bench's deck), code 15 gives 46.9 to 52.7% over the same five corners and the room is at least 3.86%. The project row `buffer_trim_room` asks for 3.1%, the 1.7% of 3° of quadrature error and the 1.4% of a 25 mV comparator offset; the deck's ideal drive misses it at ss_cold_low, which the crossings do not judge. The second converter and the pair cost about 0.7 mW: the buffer draws 3.02 mW at tt against 2.35 mW before, and 2.7 mW in the power budget.

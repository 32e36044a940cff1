# AC-coupled converter held off its threshold by the trim current

The first form of the self-biased converter kept the old trim array as it was: 31 code units of about 0.9 uA drawing from `in_n` or from a dump node, and 15 fixed units drawing from `in_p`. Each input's DC current flows through its feedback resistor (60 kOhm at first), so 13.5 uA held `in_p` 0.1 to 0.35 V below the inverter's threshold and `convert` near the rail. In the `out_buffer` deck at tt (schematic) `clk_out` did not toggle at any code.

The mean of `convert` follows the DC level of its input, so a current drawn from the input moves the duty by about that current times the resistor over the supply, and the whole array's current must stay far below a volt over the resistor. We made two changes:

- Each unit now draws from `in_n` while its bit is high and from `in_p` while it is low, so the common current is the same at every code and only the difference moves the duty. A higher code lengthens the high time, as before.
- The units went to W 0.42 and L 3 (about 0.28 uA) and the resistor to about 31 kOhm. In the final design the range at tt is 42.3 to 58.7% at 1.2 GHz (`out_buffer` deck, schematic).

# Truncated wrdata cases

The first truncated duty case was read without an error. The generator cut the file a few characters after an arbitrary byte, and the cut landed inside the last number of a row, which left a shorter but valid number and a complete row. The generator now cuts a few characters into the time field of a new row, so the last row always has a single column and the reader rejects it.

The first duty case also started with a high pulse that was not part of the periodic waveform. Its inverted copy then had one short period and gave 0.513 instead of 0.52. The first fall is now placed where the periodic clock has it (0.08 ns), so both polarities give an exact answer.

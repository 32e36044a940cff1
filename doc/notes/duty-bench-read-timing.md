# Duty bench read before the detector's output settled

The first duty bench run at ss_hot with 10 mismatch samples gave trimmed duties from 48.0 to 58.0%, and at 1.0 GHz the ±25 mV offset stimulus left both chop states on the same code. The first cause was a missing window (the ring ran slower than its probe said, and the run stopped before the window's last rise), which voided 7 of the 10 runs; the bench now takes the period from each window and runs on by a period while the last rise is missing.

The second cause showed in the detector's waveforms for sample 1 at 1.0 GHz. The bench clocked the comparator for 0.7 ns and read `high` 0.4 ns after the clock fell. At 1.71 V and 125 °C the comparator, the SR latch and the chop decode took about 0.9 ns to settle `decision`, so the retiming flop took the previous decision, and its output then came after the read. Every read returned the decision before it. The altered source also stepped the kit inverter's input in zero time, which drove `clk` to -0.54 V.

The bench now holds the comparator clock for 1.2 ns and reads 0.8 ns after it falls, gives the clock and chop drivers a 50 ps edge through an RC, and fails the run when `high` and `decision` disagree at the read. The same sample then split its chop codes (24 and 16) under the stimulus at 1.0 GHz. The detector itself runs with 10 ns clock phases, so this was a fault of the bench's timing alone.

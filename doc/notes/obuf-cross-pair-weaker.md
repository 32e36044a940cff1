# Weaker cross-coupled pair at the slow-cold crossing

At ss, -40 °C, 1.71 V, low R and C the self-biased converter gave no `clk_out` edge at trim codes 0 and 31. The first fix tried was to weaken the cross-coupled pair from three quarters to half of the first inverters (nfet W 1, pfet W 2), so that the pair could no longer hold `drive1` against a small swing on `convert`.

`clk_out` then toggled at every code at the crossing, but the trim range there grew to 27.55 to 66.48% with a step of 1.26%, and at ff_cold the room about 50% fell from 5.55 to 5.05% (scratch runs of the `out_buffer` deck with the changed buffer, schematic, ideal drive). With less of the pair, each output edge rests more on one polarity alone, so the duty follows the weaker `convert` swing, whose mean moves further per volt of trim. The pair was therefore left at three quarters, and the swing on `convert` was raised instead, as the note "Output buffer without edges at the slow-cold crossing" describes.

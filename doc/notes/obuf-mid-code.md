# Output buffer duty at mid-code

With the first driver sizes the duty at code 15 was 47%, and clk_out rose in 114 ps against a 80 ps fall. We widened the last pfet from 24 um to 36 um, which brought the rise to 82 ps.

The remaining offset comes from the first inverter, whose threshold sits on the slow convert edges. Its pfet width moves the duty by about 0.5% per 0.1 um, so we set it to 2.1 um for 50.2% at code 15 (tt). The same sensitivity means that process and supply shift the mid-code duty. At ss_hot and ff_cold code 15 gives about 52%, which is still inside the trim range.

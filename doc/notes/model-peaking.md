# Jitter peaking over 3 dB at the small sampler jitter

The model bench fitted at each corner gives the closed loop's jitter transfer at N = 8, 10 and 12 with the bang-bang gain at both ends of the sampler jitter (5 and 12 ps). With 12 ps every case peaks by 0.6 to 1.6 dB. With 5 ps the peaking reaches 3.44 dB at tt, 4.34 dB at ss_hot and 2.55 dB at ff_cold, always worst at N = 12 (`signoff sim` runs of the model bench of this design at each corner), against the 3 dB row. The bandwidth is 2.3 to 3.5 MHz.

Cause: at 5 ps the bang-bang path's gain makes the integral corner about half the crossover, where the plan asked for 0.15 of it. The integral gain is `gamma * Ki * sqrt(2/pi) / sigma` with `gamma` near 184 ppm an LSB and a tracking Ki of 1/32 LSB, and the proportional path crosses over at only 1.54 MHz at N = 12 at tt (1.76 MHz at N = 8). The linear loop of the architecture's equations with the fitted parameters gives 3.48 dB at tt, close to the model's 3.44 dB, so the model and the equations agree and the miss is the design's. ss_hot is worse because its proportional gain is the lowest.

Attempt 1 (tracking Ki of 1/64 LSB, not kept). The model's peaking at N = 12, 5 ps, tt fell to 1.57 dB and its random jitter to 12.15 ps. But in the noisy locked run lock fell for 326 cycles on one-sided runs of 64, which needed the loss-of-lock run raised to 128, and then the logic bench failed two cases that had passed: a cold start at N = 8 with the target just below band 2, where the search's last window read both candidates two counts off and kept the lower band, so acquisition had 234 codes to slew and the extra halving step took lock past 20 µs; and with a faster acquisition step (2 LSB a cycle) a -6.41% drift case at N = 12 that railed the integral code. Both depend on the history of the case chain and on the search's count quantisation, so the change was put back.

A planted fault that doubles the pump current (`tests/faults/cp_filter_pump_double.patch`) shows the other side of the trade at tt: peaking 1.53 dB and random jitter 8.83 ps, but bandwidth 5.73 MHz against the 4 MHz limit. The crossover spreads by 1.14 over N and by about 1.13 over corners, so a single pump current that keeps N = 8 at ff_cold under 4 MHz leaves N = 12 at ss_hot peaking. Meeting both needs the proportional gain made flatter over N (the plan's crossover equation has no N in it, but the fitted K_f, `alpha/vprop_fs` and the lock code's tail current all move with the band), or the tracking Ki lowered with a band search whose last window is decided by more than one count. The row stays listed with its figures.

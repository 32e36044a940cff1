* Behavioural oscillator and feedback divider for the loop's settling run.
*
* The settling run keeps every loop block as transistors up to the ring's tail gates (vbb, vbn) and
* puts this model in place of the quadrature core, the output path and the divider (through the
* osc_path wrapper in this folder), so a run of a few hundred reference cycles costs minutes. The loop
* bench fits it at each corner from transistor runs of the bias chain and the oscillator path at two
* integral codes:
*
*   f(t)   = f_a + k_i * (I_slow(t) - i_a)         ring frequency from the sensed tail current
*   I_slow = I_tail through one pole at pole_hz     the replica bias's pole, from the model's block fits
*   phi(t) = integral of (f - f_a) dt              ring cycles ahead of a ring at f_a
*   fb(t)  = high while frac((f_a * t + phi) / n - t_first * f_a / n) < 1/2
*
* so the first rising feedback edge comes at t_first while the frequency is still f_a. Like the
* divider, it gives no edge while load is high, and none before a quarter of its period ahead of
* t_first, so the release of load does not cut an edge short.

.subckt tail_sense vbb vbn drain vss
* The four stages' tails on one held drain: they load vbb and vbn as the ring does and carry its tail current
Xtail1 drain vbb vbn vss ring_tail
Xtail2 drain vbb vbn vss ring_tail
Xtail3 drain vbb vbn vss ring_tail
Xtail4 drain vbb vbn vss ring_tail
.ends

.subckt osc_model vbb vbn irep load fb vdd vss
+ f_a=600e6 i_a=1e-3 k_i=1e11 n=12 t_first=15e-9 v_tail=1.0 pole_hz=13.6e6

* LOADS ON THE BIAS LINES
* The replica bias as transistors: its tail copies load vbb and vbn, and irep keeps its usual load.
Xreplica vbb vbn irep vbp vdd vss replica_bias
Cw_vbp vbp vss 10f
Xsense vbb vbn drain vss tail_sense
Vtail drain_src vss {v_tail}
Vsense drain_src drain 0 $ carries the tail current from drain_src into the tails

* REPLICA POLE
* The loads follow a tail-current step only as fast as the replica moves vbp, which this model's own
* replica does not do for them, so the sensed current (A as V) passes through 1 Ohm into 1/(2 pi pole_hz) F.
Bcurrent current vss V = i(Vsense)
Rpole current slow 1
Cpole slow vss {1 / (6.283185307 * pole_hz)}

* PHASE
* 1 F integrates (f - f_a) in Hz into ring cycles.
Bphase vss phase I = {k_i} * (v(slow) - {i_a})
Cphase phase vss 1
Rphase phase vss 1e15

* FEEDBACK EDGES
* A steep tanh of the divided phase's sine gives edges of about 100 ps; 1 kOhm stands for a kit
* flip-flop's output.
Bfb fb_src vss V = (v(load) > v(vdd) / 2 || time < {t_first - n / (4 * f_a)}) ? 0 :
+ v(vdd) / 2 * (1 + tanh(60 * sin(2 * pi * ({f_a} * (time - {t_first}) + v(phase)) / {n})))
Rfb fb_src fb 1k
.ends

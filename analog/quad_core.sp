.subckt quad_core vbb vbn irep idbl0 idbl1 itap0 itap1 itap2 itap3 outp outn tap_out vdd vss

* OSCILLATOR
Xring ip in qp qn s2p s2n s4p s4n vbp vbb vbn vdd vss ring
Xreplica vbb vbn irep vbp vdd vss replica_bias

* DOUBLER ON I AND Q
Xdoubler ip in qp qn idbl0 outp outn vdd vss doubler

* Stages 2 and 4 see the same doubler input as stages 1 and 3, so the four delays match
Xdoubler_dummy s2p s2n s4p s4n idbl1 dummy_outp dummy_outn vdd vss doubler

* DIVIDER TAP AND ITS DUMMIES
Xtap ip in itap0 tap_out vdd vss tap
Xtap_q qp qn itap1 tap_q_out vdd vss tap
Xtap_s2 s2p s2n itap2 tap_s2_out vdd vss tap
Xtap_s4 s4p s4n itap3 tap_s4_out vdd vss tap
.ends

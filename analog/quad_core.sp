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

* WIRE ESTIMATES
Cw_ip ip vss 4f
Cw_in in vss 4f
Cw_qp qp vss 4f
Cw_qn qn vss 4f
Cw_s2p s2p vss 4f
Cw_s2n s2n vss 4f
Cw_s4p s4p vss 4f
Cw_s4n s4n vss 4f
Cw_vbp vbp vss 10f
Cw_dummy_outp dummy_outp vss 3f
Cw_dummy_outn dummy_outn vss 3f
Cw_tap_q_out tap_q_out vss 2f
Cw_tap_s2_out tap_s2_out vss 2f
Cw_tap_s4_out tap_s4_out vss 2f
.ends

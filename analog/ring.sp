.subckt ring ip in qp qn s2p s2n s4p s4n vbp vbb vbn vdd vss

* STAGES
* The crossed link on the stage 1 input gives the inversion that sets 45 degrees per stage
Xstage1 s4n s4p ip in vbp vbb vbn vdd vss delay_cell
Xstage2 ip in s2p s2n vbp vbb vbn vdd vss delay_cell
Xstage3 s2p s2n qp qn vbp vbb vbn vdd vss delay_cell
Xstage4 qp qn s4p s4n vbp vbb vbn vdd vss delay_cell
.ends

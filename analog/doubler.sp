.subckt doubler ip in qp qn ibias outp outn vdd vss

* BIAS
Xbias_diode ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ long L for mirror match
Xtail_a tail_a ibias vss vss sky130_fd_pr__nfet_01v8 w=8 l=1 m=15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 15x for 300 uA
Xtail_b tail_b ibias vss vss sky130_fd_pr__nfet_01v8 w=8 l=1 m=15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 15x for 300 uA

* LEVEL SHIFT
Xshift_ip vdd ip ip_ls vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ lvt keeps tail out of triode
Xshift_in vdd in in_ls vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ lvt keeps tail out of triode
Xshift_qp vdd qp qp_ls vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ lvt keeps tail out of triode
Xshift_qn vdd qn qn_ls vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ lvt keeps tail out of triode
Xsink_ip ip_ls ibias vss vss sky130_fd_pr__nfet_01v8 w=8 l=1 m=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 2x for 40 uA
Xsink_in in_ls ibias vss vss sky130_fd_pr__nfet_01v8 w=8 l=1 m=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 2x for 40 uA
Xsink_qp qp_ls ibias vss vss sky130_fd_pr__nfet_01v8 w=8 l=1 m=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 2x for 40 uA
Xsink_qn qn_ls ibias vss vss sky130_fd_pr__nfet_01v8 w=8 l=1 m=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 2x for 40 uA

* CELL A, I ON TOP
Xlow_a_p xa qp_ls tail_a vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ full steering at 0.4 V swing
Xlow_a_n ya qn_ls tail_a vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ full steering at 0.4 V swing
Xup_a_1 outn ip xa vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ low Vgs for headroom
Xup_a_2 outp in xa vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ low Vgs for headroom
Xup_a_3 outp ip ya vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ low Vgs for headroom
Xup_a_4 outn in ya vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ low Vgs for headroom

* CELL B, Q ON TOP
Xlow_b_p xb ip_ls tail_b vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ full steering at 0.4 V swing
Xlow_b_n yb in_ls tail_b vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ full steering at 0.4 V swing
Xup_b_1 outn qp xb vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ low Vgs for headroom
Xup_b_2 outp qn xb vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ low Vgs for headroom
Xup_b_3 outp qp yb vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ low Vgs for headroom
Xup_b_4 outn qn yb vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ low Vgs for headroom

* SHARED LOADS
Xload_p vdd outp vss sky130_fd_pr__res_high_po_1p41 l=1.84 $ 0.4 V at 600 uA
Xload_n vdd outn vss sky130_fd_pr__res_high_po_1p41 l=1.84 $ 0.4 V at 600 uA
.ends

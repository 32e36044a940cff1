* two-finger pair with one finger flipped, a lone device, a capacitor and a resistor
.subckt cell a b g vss
X0 a g mid vss sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.2 ps=1.5 w=1 l=0.15
X1 mid g a vss sky130_fd_pr__nfet_01v8 ad=0.2 pd=1.5 as=0.29 ps=2.58 w=1 l=0.15
X2 mid g b vss sky130_fd_pr__nfet_01v8 ad=0.3 pd=2.6 as=0.3 ps=2.6 w=1 l=0.3
X3 a vss sky130_fd_pr__cap_mim_m3_1 l=4 w=4
X4 a b vss sky130_fd_pr__res_high_po_0p35 l=6
Cw0 a vss 1.5e-15
.ends cell

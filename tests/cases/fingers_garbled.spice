.subckt cell_flat b a vdd vss
X0 a g mid vss sky130_fd_pr__nfet_g5v0d10v5 ad=1.2 pd=8 as=0.6 ps=4 w=4 l=0.5
R0 a mid 10
.ends

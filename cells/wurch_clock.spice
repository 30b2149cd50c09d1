.subckt wurch_clock avdd avss pd clk phi phib

* input stage, shared by both paths
* a NAND with pdb: in power-down clkb stays high, so phi stays low and phib high
xinn clkb clk in_off avss sky130_fd_pr__nfet_g5v0d10v5 w=6 l=0.5 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16 $ light load on the 200 ohm clock line
xinn_pd in_off pdb avss avss sky130_fd_pr__nfet_g5v0d10v5 w=12 l=0.5 nf=2 ad=1.74 as=3.48 pd=13.16 ps=26.32 $ twice xinn, keeps the track edge
xinp_pd clkb pdb avdd avdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ static, small load on clkb
xpdb_n pdb pd avss avss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ static
xpdb_p pdb pd avdd avdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ static
xinp clkb clk avdd avdd sky130_fd_pr__pfet_g5v0d10v5 w=12 l=0.5 nf=3 ad=2.32 as=2.32 pd=17.16 ps=17.16 $ hold edge, squares the 1 ns input

* phi path, four inversions, skewed for the falling edge
xa1n a1 clkb avss avss sky130_fd_pr__nfet_g5v0d10v5 w=30 l=0.5 nf=6 ad=4.35 as=5.8 pd=31.74 ps=42.32 $ hold edge pull-down, widened with xa2p
xa1p a1 clkb avdd avdd sky130_fd_pr__pfet_g5v0d10v5 w=6 l=0.5 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16 $ track edge only
xa2n a2 a1 avss avss sky130_fd_pr__nfet_g5v0d10v5 w=8 l=0.5 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ track edge only
xa2p a2 a1 avdd avdd sky130_fd_pr__pfet_g5v0d10v5 w=140 l=0.5 nf=20 ad=20.3 as=22.33 pd=145.8 ps=160.38 $ the a2 rise, not xa3n, limits the phi fall
xa3n phi a2 avss avss sky130_fd_pr__nfet_g5v0d10v5 w=120 l=0.5 nf=24 ad=17.4 as=18.85 pd=126.96 ps=137.54 $ phi fall near 40 ps at ff, 125 C
xa3p phi a2 avdd avdd sky130_fd_pr__pfet_g5v0d10v5 w=20 l=0.5 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74 $ phi rise opens track, narrowed to unload a2

* the phi path is sized for an edge far faster than timing needs, because the pedestal
* curvature of the sampling nmos grows quickly with the phi fall time at ff and 125 C

* phib path, three inversions, kept weak to match the phi delay
xb1n b1 clkb avss avss sky130_fd_pr__nfet_g5v0d10v5 w=3.3 l=0.5 nf=1 ad=0.957 as=0.957 pd=7.18 ps=7.18 $ sets the phib delay, trimmed for the drawn b1 load
xb1p b1 clkb avdd avdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ minimum, track edge only
xb2n phib b1 avss avss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ track edge only
xb2p phib b1 avdd avdd sky130_fd_pr__pfet_g5v0d10v5 w=16 l=0.5 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74 $ phib rise into the 4 um sampling pmos

.ends

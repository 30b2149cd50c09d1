.subckt wurch_invert avdd avss in vcm invert_bias cascode_in cascode_ref outp outn

* cascoded tails
xtail_in tail_in invert_bias avdd avdd sky130_fd_pr__pfet_g5v0d10v5 w=360 l=1 nf=12 ad=52.2 as=60.9 pd=363.48 ps=424.06 $ wide for a low vdsat, about 83 uA
xcascode_in source_in cascode_in tail_in tail_in sky130_fd_pr__pfet_g5v0d10v5 w=360 l=1 nf=12 ad=52.2 as=60.9 pd=363.48 ps=424.06 $ own well, low vdsat
xtail_ref tail_ref invert_bias avdd avdd sky130_fd_pr__pfet_g5v0d10v5 w=360 l=1 nf=12 ad=52.2 as=60.9 pd=363.48 ps=424.06 $ wide for a low vdsat, about 83 uA
xcascode_ref source_ref cascode_ref tail_ref tail_ref sky130_fd_pr__pfet_g5v0d10v5 w=360 l=1 nf=12 ad=52.2 as=60.9 pd=363.48 ps=424.06 $ own well, low vdsat
xbias_bypass invert_bias avdd sky130_fd_pr__cap_mim_m3_1 w=22 l=22 $ 1 pF

* pair, each device in its own well
xpair_in outn in source_in source_in sky130_fd_pr__pfet_g5v0d10v5 w=150 l=0.5 nf=6 ad=21.75 as=29 pd=151.74 ps=202.32 $ gm x rs of 14, small overlap
xpair_ref outp vcm source_ref source_ref sky130_fd_pr__pfet_g5v0d10v5 w=150 l=0.5 nf=6 ad=21.75 as=29 pd=151.74 ps=202.32 $ matches pair_in

* n-well junctions, 1 um beyond the diffusion
xcascode_well_in avss tail_in sky130_fd_pr__model__parasitic__diode_pd2nw area=689.3 perim=107.1
xcascode_well_ref avss tail_ref sky130_fd_pr__model__parasitic__diode_pd2nw area=689.3 perim=107.1
xwell_in avss source_in sky130_fd_pr__model__parasitic__diode_pd2nw area=244.6 perim=72.1
xwell_ref avss source_ref sky130_fd_pr__model__parasitic__diode_pd2nw area=244.6 perim=72.1

* degeneration, 11 units
* Every resistor of the chain is the same 1.41/3.3 unit (about 1.04 kohm), so
* stage gains are ratios of unit counts.
xdegeneration1 source_in degeneration1 avss sky130_fd_pr__res_high_po w=1.41 l=3.3
xdegeneration2 degeneration1 degeneration2 avss sky130_fd_pr__res_high_po w=1.41 l=3.3
xdegeneration3 degeneration2 degeneration3 avss sky130_fd_pr__res_high_po w=1.41 l=3.3
xdegeneration4 degeneration3 degeneration4 avss sky130_fd_pr__res_high_po w=1.41 l=3.3
xdegeneration5 degeneration4 degeneration5 avss sky130_fd_pr__res_high_po w=1.41 l=3.3
xdegeneration6 degeneration5 degeneration6 avss sky130_fd_pr__res_high_po w=1.41 l=3.3
xdegeneration7 degeneration6 degeneration7 avss sky130_fd_pr__res_high_po w=1.41 l=3.3
xdegeneration8 degeneration7 degeneration8 avss sky130_fd_pr__res_high_po w=1.41 l=3.3
xdegeneration9 degeneration8 degeneration9 avss sky130_fd_pr__res_high_po w=1.41 l=3.3
xdegeneration10 degeneration9 degeneration10 avss sky130_fd_pr__res_high_po w=1.41 l=3.3
xdegeneration11 degeneration10 source_ref avss sky130_fd_pr__res_high_po w=1.41 l=3.3
xdegeneration_c source_in source_ref sky130_fd_pr__cap_mim_m3_1 w=4 l=4 $ 33 fF lead, cancels the chain's lag

* loads, 8 units each
xload_n1 outn load_n1 avss sky130_fd_pr__res_high_po w=1.41 l=3.3
xload_n2 load_n1 load_n2 avss sky130_fd_pr__res_high_po w=1.41 l=3.3
xload_n3 load_n2 load_n3 avss sky130_fd_pr__res_high_po w=1.41 l=3.3
xload_n4 load_n3 load_n4 avss sky130_fd_pr__res_high_po w=1.41 l=3.3
xload_n5 load_n4 load_n5 avss sky130_fd_pr__res_high_po w=1.41 l=3.3
xload_n6 load_n5 load_n6 avss sky130_fd_pr__res_high_po w=1.41 l=3.3
xload_n7 load_n6 load_n7 avss sky130_fd_pr__res_high_po w=1.41 l=3.3
xload_n8 load_n7 avss avss sky130_fd_pr__res_high_po w=1.41 l=3.3
xload_p1 outp load_p1 avss sky130_fd_pr__res_high_po w=1.41 l=3.3
xload_p2 load_p1 load_p2 avss sky130_fd_pr__res_high_po w=1.41 l=3.3
xload_p3 load_p2 load_p3 avss sky130_fd_pr__res_high_po w=1.41 l=3.3
xload_p4 load_p3 load_p4 avss sky130_fd_pr__res_high_po w=1.41 l=3.3
xload_p5 load_p4 load_p5 avss sky130_fd_pr__res_high_po w=1.41 l=3.3
xload_p6 load_p5 load_p6 avss sky130_fd_pr__res_high_po w=1.41 l=3.3
xload_p7 load_p6 load_p7 avss sky130_fd_pr__res_high_po w=1.41 l=3.3
xload_p8 load_p7 avss avss sky130_fd_pr__res_high_po w=1.41 l=3.3
.ends

.subckt wurch_invert avdd avss in vcm gm_low invert_bias invert_comp cascode_in cascode_ref comp_cascode outp outn

* cascoded tails
xtail_in tail_in invert_bias avdd avdd sky130_fd_pr__pfet_g5v0d10v5 w=360 l=1 nf=12 ad=52.2 as=60.9 pd=363.48 ps=424.06 $ wide for a low vdsat, 67.5 uA at tt from the constant-gm line
xcascode_in source_in cascode_in tail_in tail_in sky130_fd_pr__pfet_g5v0d10v5 w=360 l=1 nf=12 ad=52.2 as=60.9 pd=363.48 ps=424.06 $ own well, low vdsat
xtail_ref tail_ref invert_bias avdd avdd sky130_fd_pr__pfet_g5v0d10v5 w=360 l=1 nf=12 ad=52.2 as=60.9 pd=363.48 ps=424.06 $ wide for a low vdsat, 67.5 uA at tt from the constant-gm line
xcascode_ref source_ref cascode_ref tail_ref tail_ref sky130_fd_pr__pfet_g5v0d10v5 w=360 l=1 nf=12 ad=52.2 as=60.9 pd=363.48 ps=424.06 $ own well, low vdsat
xbias_bypass invert_bias avdd sky130_fd_pr__cap_mim_m3_1 w=22 l=22 $ 1 pF

* pair, each device in its own well
xpair_in outn in source_in source_in sky130_fd_pr__pfet_g5v0d10v5 w=120 l=0.5 nf=6 ad=17.4 as=23.2 pd=121.74 ps=162.32 $ density of the constant-gm diode
xpair_ref outp vcm source_ref source_ref sky130_fd_pr__pfet_g5v0d10v5 w=120 l=0.5 nf=6 ad=17.4 as=23.2 pd=121.74 ps=162.32 $ matches pair_in

* load make-up: a fifth of the tail back out, the rest of 83 uA in from ibias
xtake_n outn gm_low avss avss sky130_fd_pr__nfet_g5v0d10v5 w=35.4 l=4 nf=2 ad=5.133 as=10.266 pd=36.58 ps=73.16 $ 13.5 uA, a fifth of the tail
xtake_p outp gm_low avss avss sky130_fd_pr__nfet_g5v0d10v5 w=35.4 l=4 nf=2 ad=5.133 as=10.266 pd=36.58 ps=73.16 $ matches take_n
xmake_n make_n invert_comp avdd avdd sky130_fd_pr__pfet_g5v0d10v5 w=40 l=1 nf=2 ad=5.8 as=11.6 pd=40.58 ps=81.16 $ 29 uA at tt and 5 uA at ff
xmake_cascode_n outn comp_cascode make_n avdd sky130_fd_pr__pfet_g5v0d10v5 w=40 l=1 nf=2 ad=5.8 as=11.6 pd=40.58 ps=81.16 $ keeps the load node off the make-up's drain resistance
xmake_p make_p invert_comp avdd avdd sky130_fd_pr__pfet_g5v0d10v5 w=40 l=1 nf=2 ad=5.8 as=11.6 pd=40.58 ps=81.16 $ matches make_n
xmake_cascode_p outp comp_cascode make_p avdd sky130_fd_pr__pfet_g5v0d10v5 w=40 l=1 nf=2 ad=5.8 as=11.6 pd=40.58 ps=81.16 $ matches make_cascode_n

* n-well junctions, 1 um beyond the diffusion
xcascode_well_in avss tail_in sky130_fd_pr__model__parasitic__diode_pd2nw area=689.3 perim=107.1
xcascode_well_ref avss tail_ref sky130_fd_pr__model__parasitic__diode_pd2nw area=689.3 perim=107.1
xwell_in avss source_in sky130_fd_pr__model__parasitic__diode_pd2nw area=199.3 perim=62.1
xwell_ref avss source_ref sky130_fd_pr__model__parasitic__diode_pd2nw area=199.3 perim=62.1

* degeneration, 10 units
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
xdegeneration10 degeneration9 source_ref avss sky130_fd_pr__res_high_po w=1.41 l=3.3
xdegeneration_c source_in source_ref sky130_fd_pr__cap_mim_m3_1 w=8.2 l=8.2 $ 135 fF lead, cancels the chain's lag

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

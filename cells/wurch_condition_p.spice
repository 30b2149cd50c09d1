.subckt wurch_condition_p avdd avss inp inn gm_low condition_tail condition_comp comp_cascode condition_pbias outp outn

* tails
xtail_p source_p condition_tail avdd avdd sky130_fd_pr__pfet_g5v0d10v5 w=95 l=1 nf=5 ad=16.53 as=16.53 pd=115.74 ps=115.74 $ 77.5 uA at tt from the constant-gm line
xtail_n source_n condition_tail avdd avdd sky130_fd_pr__pfet_g5v0d10v5 w=95 l=1 nf=5 ad=16.53 as=16.53 pd=115.74 ps=115.74 $ matches tail_p

* pair, each device in its own well
xpair_p drain_p inp source_p source_p sky130_fd_pr__pfet_g5v0d10v5 w=140 l=0.5 nf=4 ad=20.3 as=30.45 pd=141.16 ps=211.74 $ density of the constant-gm diode
xpair_n drain_n inn source_n source_n sky130_fd_pr__pfet_g5v0d10v5 w=140 l=0.5 nf=4 ad=20.3 as=30.45 pd=141.16 ps=211.74 $ matches pair_p

* degeneration, 14 units
xdegeneration1 source_p degeneration1 avss sky130_fd_pr__res_high_po w=1.41 l=3.3
xdegeneration2 degeneration1 degeneration2 avss sky130_fd_pr__res_high_po w=1.41 l=3.3
xdegeneration3 degeneration2 degeneration3 avss sky130_fd_pr__res_high_po w=1.41 l=3.3
xdegeneration4 degeneration3 degeneration4 avss sky130_fd_pr__res_high_po w=1.41 l=3.3
xdegeneration5 degeneration4 degeneration5 avss sky130_fd_pr__res_high_po w=1.41 l=3.3
xdegeneration6 degeneration5 degeneration6 avss sky130_fd_pr__res_high_po w=1.41 l=3.3
xdegeneration7 degeneration6 degeneration7 avss sky130_fd_pr__res_high_po w=1.41 l=3.3
xdegeneration8 degeneration7 degeneration8 avss sky130_fd_pr__res_high_po w=1.41 l=3.3
xdegeneration9 degeneration8 degeneration9 avss sky130_fd_pr__res_high_po w=1.41 l=3.3
xdegeneration10 degeneration9 degeneration10 avss sky130_fd_pr__res_high_po w=1.41 l=3.3
xdegeneration11 degeneration10 degeneration11 avss sky130_fd_pr__res_high_po w=1.41 l=3.3
xdegeneration12 degeneration11 degeneration12 avss sky130_fd_pr__res_high_po w=1.41 l=3.3
xdegeneration13 degeneration12 degeneration13 avss sky130_fd_pr__res_high_po w=1.41 l=3.3
xdegeneration14 degeneration13 source_n avss sky130_fd_pr__res_high_po w=1.41 l=3.3
xdegeneration_c source_p source_n sky130_fd_pr__cap_mim_m3_1 w=6 l=6 $ 71 fF lead

* loads, 8 units each
xload_p1 drain_p load_p1 avss sky130_fd_pr__res_high_po w=1.41 l=3.3
xload_p2 load_p1 load_p2 avss sky130_fd_pr__res_high_po w=1.41 l=3.3
xload_p3 load_p2 load_p3 avss sky130_fd_pr__res_high_po w=1.41 l=3.3
xload_p4 load_p3 load_p4 avss sky130_fd_pr__res_high_po w=1.41 l=3.3
xload_p5 load_p4 load_p5 avss sky130_fd_pr__res_high_po w=1.41 l=3.3
xload_p6 load_p5 load_p6 avss sky130_fd_pr__res_high_po w=1.41 l=3.3
xload_p7 load_p6 load_p7 avss sky130_fd_pr__res_high_po w=1.41 l=3.3
xload_p8 load_p7 avss avss sky130_fd_pr__res_high_po w=1.41 l=3.3
xload_n1 drain_n load_n1 avss sky130_fd_pr__res_high_po w=1.41 l=3.3
xload_n2 load_n1 load_n2 avss sky130_fd_pr__res_high_po w=1.41 l=3.3
xload_n3 load_n2 load_n3 avss sky130_fd_pr__res_high_po w=1.41 l=3.3
xload_n4 load_n3 load_n4 avss sky130_fd_pr__res_high_po w=1.41 l=3.3
xload_n5 load_n4 load_n5 avss sky130_fd_pr__res_high_po w=1.41 l=3.3
xload_n6 load_n5 load_n6 avss sky130_fd_pr__res_high_po w=1.41 l=3.3
xload_n7 load_n6 load_n7 avss sky130_fd_pr__res_high_po w=1.41 l=3.3
xload_n8 load_n7 avss avss sky130_fd_pr__res_high_po w=1.41 l=3.3

* load make-up: a fifth of the tail back out, the rest of 95 uA in from ibias
xtake_p drain_p gm_low avss avss sky130_fd_pr__nfet_g5v0d10v5 w=40.6 l=4 nf=2 ad=5.887 as=11.774 pd=41.18 ps=82.36 $ 15.5 uA, a fifth of the tail
xtake_n drain_n gm_low avss avss sky130_fd_pr__nfet_g5v0d10v5 w=40.6 l=4 nf=2 ad=5.887 as=11.774 pd=41.18 ps=82.36 $ matches take_p
xmake_p make_p condition_comp avdd avdd sky130_fd_pr__pfet_g5v0d10v5 w=40 l=1 nf=2 ad=5.8 as=11.6 pd=40.58 ps=81.16 $ 36 uA at tt and 7 uA at ff
xmake_cascode_p drain_p comp_cascode make_p avdd sky130_fd_pr__pfet_g5v0d10v5 w=40 l=1 nf=2 ad=5.8 as=11.6 pd=40.58 ps=81.16 $ keeps the load node off the make-up's drain resistance
xmake_n make_n condition_comp avdd avdd sky130_fd_pr__pfet_g5v0d10v5 w=40 l=1 nf=2 ad=5.8 as=11.6 pd=40.58 ps=81.16 $ matches make_p
xmake_cascode_n drain_n comp_cascode make_n avdd sky130_fd_pr__pfet_g5v0d10v5 w=40 l=1 nf=2 ad=5.8 as=11.6 pd=40.58 ps=81.16 $ matches make_cascode_p

* followers, each in its own well
xfollower_p avss drain_n outp outp sky130_fd_pr__pfet_g5v0d10v5 w=80 l=1 nf=4 ad=11.6 as=17.4 pd=81.16 ps=121.74 $ long for a low gds
xfollower_n avss drain_p outn outn sky130_fd_pr__pfet_g5v0d10v5 w=80 l=1 nf=4 ad=11.6 as=17.4 pd=81.16 ps=121.74 $ matches follower_p
xsource_p outp condition_pbias avdd avdd sky130_fd_pr__pfet_g5v0d10v5 w=75 l=1 nf=3 ad=14.5 as=14.5 pd=101.16 ps=101.16 $ 75 uA
xsource_n outn condition_pbias avdd avdd sky130_fd_pr__pfet_g5v0d10v5 w=75 l=1 nf=3 ad=14.5 as=14.5 pd=101.16 ps=101.16 $ matches source_p

* n-well junctions, 1 um beyond the diffusion
xwell_p avss source_p sky130_fd_pr__model__parasitic__diode_pd2nw area=255.3 perim=87.8
xwell_n avss source_n sky130_fd_pr__model__parasitic__diode_pd2nw area=255.3 perim=87.8
xfollower_well_p avss outp sky130_fd_pr__model__parasitic__diode_pd2nw area=195.8 perim=61.8
xfollower_well_n avss outn sky130_fd_pr__model__parasitic__diode_pd2nw area=195.8 perim=61.8
.ends

.subckt wurch_condition_n avdd avss inp inn condition_give condition_ntail condition_ncomp sink_cascode condition_nbias outp outn

* tails
xtail_p source_p condition_ntail avss avss sky130_fd_pr__nfet_g5v0d10v5 w=43 l=2 nf=2 ad=6.235 as=12.47 pd=43.58 ps=87.16 $ 118 uA at tt from the constant-gm line
xtail_n source_n condition_ntail avss avss sky130_fd_pr__nfet_g5v0d10v5 w=43 l=2 nf=2 ad=6.235 as=12.47 pd=43.58 ps=87.16 $ matches tail_p

* pair, each device in an isolated p-well tied to its source
xpair_p drain_p inp source_p source_p sky130_fd_pr__nfet_g5v0d10v5 w=100 l=0.5 nf=4 ad=14.5 as=21.75 pd=101.16 ps=151.74 $ gm x rs of 13
xpair_n drain_n inn source_n source_n sky130_fd_pr__nfet_g5v0d10v5 w=100 l=0.5 nf=4 ad=14.5 as=21.75 pd=101.16 ps=151.74 $ matches pair_p

* degeneration, 8 units
xdegeneration1 source_p degeneration1 avss sky130_fd_pr__res_high_po w=1.41 l=3.3
xdegeneration2 degeneration1 degeneration2 avss sky130_fd_pr__res_high_po w=1.41 l=3.3
xdegeneration3 degeneration2 degeneration3 avss sky130_fd_pr__res_high_po w=1.41 l=3.3
xdegeneration4 degeneration3 degeneration4 avss sky130_fd_pr__res_high_po w=1.41 l=3.3
xdegeneration5 degeneration4 degeneration5 avss sky130_fd_pr__res_high_po w=1.41 l=3.3
xdegeneration6 degeneration5 degeneration6 avss sky130_fd_pr__res_high_po w=1.41 l=3.3
xdegeneration7 degeneration6 degeneration7 avss sky130_fd_pr__res_high_po w=1.41 l=3.3
xdegeneration8 degeneration7 source_n avss sky130_fd_pr__res_high_po w=1.41 l=3.3
xdegeneration_c source_p source_n sky130_fd_pr__cap_mim_m3_1 w=11.9 l=11.9 $ 283 fF lead, mostly for the make-up sources

* loads, 8 units each
xload_p1 avdd load_p1 avss sky130_fd_pr__res_high_po w=1.41 l=3.3
xload_p2 load_p1 load_p2 avss sky130_fd_pr__res_high_po w=1.41 l=3.3
xload_p3 load_p2 load_p3 avss sky130_fd_pr__res_high_po w=1.41 l=3.3
xload_p4 load_p3 load_p4 avss sky130_fd_pr__res_high_po w=1.41 l=3.3
xload_p5 load_p4 load_p5 avss sky130_fd_pr__res_high_po w=1.41 l=3.3
xload_p6 load_p5 load_p6 avss sky130_fd_pr__res_high_po w=1.41 l=3.3
xload_p7 load_p6 load_p7 avss sky130_fd_pr__res_high_po w=1.41 l=3.3
xload_p8 load_p7 drain_p avss sky130_fd_pr__res_high_po w=1.41 l=3.3
xload_n1 avdd load_n1 avss sky130_fd_pr__res_high_po w=1.41 l=3.3
xload_n2 load_n1 load_n2 avss sky130_fd_pr__res_high_po w=1.41 l=3.3
xload_n3 load_n2 load_n3 avss sky130_fd_pr__res_high_po w=1.41 l=3.3
xload_n4 load_n3 load_n4 avss sky130_fd_pr__res_high_po w=1.41 l=3.3
xload_n5 load_n4 load_n5 avss sky130_fd_pr__res_high_po w=1.41 l=3.3
xload_n6 load_n5 load_n6 avss sky130_fd_pr__res_high_po w=1.41 l=3.3
xload_n7 load_n6 load_n7 avss sky130_fd_pr__res_high_po w=1.41 l=3.3
xload_n8 load_n7 drain_n avss sky130_fd_pr__res_high_po w=1.41 l=3.3

* load make-up: half the tail current in at the top, the rest of 95 uA out below
xgive_p drain_p condition_give avdd avdd sky130_fd_pr__pfet_g5v0d10v5 w=500 l=4 nf=12 ad=72.5 as=84.5833 pd=503.48 ps=587.393 $ half the tail current; long for its drain resistance at low vsd
xgive_n drain_n condition_give avdd avdd sky130_fd_pr__pfet_g5v0d10v5 w=500 l=4 nf=12 ad=72.5 as=84.5833 pd=503.48 ps=587.393 $ matches give_p
xmake_p make_p condition_ncomp avss avss sky130_fd_pr__nfet_g5v0d10v5 w=20 l=2 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16 $ 37 uA at tt and 11 uA at ff
xmake_cascode_p drain_p sink_cascode make_p avss sky130_fd_pr__nfet_g5v0d10v5 w=20 l=2 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16 $ keeps the load node off the make-up's drain resistance
xmake_n make_n condition_ncomp avss avss sky130_fd_pr__nfet_g5v0d10v5 w=20 l=2 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16 $ matches make_p
xmake_cascode_n drain_n sink_cascode make_n avss sky130_fd_pr__nfet_g5v0d10v5 w=20 l=2 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16 $ matches make_cascode_p

* followers, each in an isolated p-well tied to its source
* The p-well to deep n-well junctions are not in this netlist: the kit's diode model needs about
* 40 Newton iterations a time step in ngspice. The followers' junctions enter wurch_wires as
* estimated loads, and the pair's, with a pole above 600 MHz, are left out.
xfollower_p avdd drain_n outp outp sky130_fd_pr__nfet_g5v0d10v5 w=120 l=1 nf=6 ad=17.4 as=23.2 pd=121.74 ps=162.32 $ long for a low gds, drives 150 fF
xfollower_n avdd drain_p outn outn sky130_fd_pr__nfet_g5v0d10v5 w=120 l=1 nf=6 ad=17.4 as=23.2 pd=121.74 ps=162.32 $ matches follower_p
xsink_p outp condition_nbias avss avss sky130_fd_pr__nfet_g5v0d10v5 w=30 l=2 ad=8.7 as=8.7 pd=60.58 ps=60.58 $ 65 uA
xsink_n outn condition_nbias avss avss sky130_fd_pr__nfet_g5v0d10v5 w=30 l=2 ad=8.7 as=8.7 pd=60.58 ps=60.58 $ matches sink_p

.ends

.subckt wurch_bias avdd avss ibias ibuf icascode invert_bias cascode_in cascode_ref condition_pbias condition_nbias

* reference and its copies
xreference ibias ibias avss avss sky130_fd_pr__nfet_g5v0d10v5 w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ long for matching
xinvert_sink invert_bias ibias avss avss sky130_fd_pr__nfet_g5v0d10v5 w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ 10 uA
xcascode_in_sink cascode_in ibias avss avss sky130_fd_pr__nfet_g5v0d10v5 w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ 10 uA
xcascode_ref_sink cascode_ref ibias avss avss sky130_fd_pr__nfet_g5v0d10v5 w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ 10 uA
xcondition_sink condition_pbias ibias avss avss sky130_fd_pr__nfet_g5v0d10v5 w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ 10 uA

* invert tail gate
xinvert_diode invert_bias invert_bias avdd avdd sky130_fd_pr__pfet_g5v0d10v5 w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ a ninth of each tail

* invert cascode gates
* Each side has its own leg because a shared line carried the input side's
* source swing into the reference side's current and slowed the copy.
xcascode_in_diode cascode_in_top cascode_in_top avdd avdd sky130_fd_pr__pfet_g5v0d10v5 w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ tail current density
xcascode_in_drop cascode_in_top cascode_in avss sky130_fd_pr__res_high_po w=1.41 l=127 $ 29.5 kohm, sets the tail vsd
xcascode_ref_diode cascode_ref_top cascode_ref_top avdd avdd sky130_fd_pr__pfet_g5v0d10v5 w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ tail current density
xcascode_ref_drop cascode_ref_top cascode_ref avss sky130_fd_pr__res_high_po w=1.41 l=127 $ 29.5 kohm, sets the tail vsd

* conditioning gates
xcondition_diode condition_pbias condition_pbias avdd avdd sky130_fd_pr__pfet_g5v0d10v5 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 10 uA, tails copy it 9.5 times
xcondition_copy condition_nbias condition_pbias avdd avdd sky130_fd_pr__pfet_g5v0d10v5 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 10 uA
xcondition_ndiode condition_nbias condition_nbias avss avss sky130_fd_pr__nfet_g5v0d10v5 w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ matches the reference
xpbias_bypass condition_pbias avdd sky130_fd_pr__cap_mim_m3_1 w=22 l=22 $ 1 pF
xnbias_bypass condition_nbias avss sky130_fd_pr__cap_mim_m3_1 w=22 l=22 $ 1 pF

* buffer leg, filtered at about 0.5 MHz
xfilter_r ibias buffer_gate avss sky130_fd_pr__res_high_po w=0.69 l=637 $ 300 kohm
xfilter_c buffer_gate avss sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4 $ 1 pF
xbuffer_a ibuf buffer_gate avss avss sky130_fd_pr__nfet_g5v0d10v5 w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ two copies for 20 uA
xbuffer_b ibuf buffer_gate avss avss sky130_fd_pr__nfet_g5v0d10v5 w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ second copy
xcascode_sink icascode buffer_gate avss avss sky130_fd_pr__nfet_g5v0d10v5 w=60 l=2 nf=12 ad=8.7 as=10.15 pd=63.48 ps=74.06 $ twelve copies, 120 uA for a 1 ns cascode gate
.ends

.subckt wurch_bias avdd avss pd ibias ibuf icascode invert_bias cascode_in cascode_ref condition_pbias condition_nbias

* reference and its copies
* In power-down the reference diode keeps the pin's 10 uA, so the pin stays at its level and the
* converter's reference stays in regulation, and the mirror line leaves it through xmirror_on.
xreference ibias ibias avss avss sky130_fd_pr__nfet_g5v0d10v5 w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ long for matching
xmirror_on mirror pdb ibias avss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ about 3 kohm, no dc current through it
xmirror_off mirror pd avss avss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ mirror gates to avss
xinvert_sink invert_bias mirror avss avss sky130_fd_pr__nfet_g5v0d10v5 w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ 10 uA
xcascode_in_sink cascode_in mirror avss avss sky130_fd_pr__nfet_g5v0d10v5 w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ 10 uA
xcascode_ref_sink cascode_ref mirror avss avss sky130_fd_pr__nfet_g5v0d10v5 w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ 10 uA
xcondition_sink condition_pbias mirror avss avss sky130_fd_pr__nfet_g5v0d10v5 w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ 10 uA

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

* buffer legs, straight from the mirror line
* No filter here: a 300 kohm and 1 pF filter on these gates added more of its own kT/C than it
* removed, the source device has its own filter in the buffer, and power-down has one node less.
xbuffer_sink ibuf mirror avss avss sky130_fd_pr__nfet_g5v0d10v5 w=20 l=2 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74 $ four copies, 40 uA for the source's filter
xcascode_sink icascode mirror avss avss sky130_fd_pr__nfet_g5v0d10v5 w=60 l=2 nf=12 ad=8.7 as=10.15 pd=63.48 ps=74.06 $ twelve copies, 120 uA for a 1 ns cascode gate

* power-down: pdb, and every other mirror gate to its off rail
xpdb_n pdb pd avss avss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ static
xpdb_p pdb pd avdd avdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ static
xinvert_off invert_bias pdb avdd avdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ tails off
xcascode_in_off cascode_in pdb avdd avdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ cascode off
xcascode_ref_off cascode_ref pdb avdd avdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ cascode off
xpbias_off condition_pbias pdb avdd avdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ tails and sources off
xnbias_off condition_nbias pd avss avss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ tails and sinks off
.ends

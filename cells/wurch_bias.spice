.subckt wurch_bias avdd avss pd ibias gm_n ibuf icascode invert_bias invert_comp cascode_in cascode_ref comp_cascode condition_tail condition_comp condition_pbias condition_nbias condition_ntail condition_give condition_ncomp sink_cascode

* reference and its copies
* In power-down the reference diode keeps the pin's 10 uA, so the pin stays at its level and the
* converter's reference stays in regulation, and the mirror line leaves it through xmirror_on.
xreference ibias ibias avss avss sky130_fd_pr__nfet_g5v0d10v5 w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ long for matching
xmirror_on mirror pdb ibias avss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ about 3 kohm, no dc current through it
xmirror_off mirror pd avss avss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ mirror gates to avss
xcascode_in_sink cascode_in mirror avss avss sky130_fd_pr__nfet_g5v0d10v5 w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ 10 uA
xcascode_ref_sink cascode_ref mirror avss avss sky130_fd_pr__nfet_g5v0d10v5 w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ 10 uA
xcondition_sink condition_pbias mirror avss avss sky130_fd_pr__nfet_g5v0d10v5 w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ 10 uA

* invert tail gate, from the constant-gm line
xinvert_sink invert_bias gm_n avss avss sky130_fd_pr__nfet_g5v0d10v5 w=8.3 l=4 ad=2.175 as=2.175 pd=15.58 ps=15.58 $ 8.3 uA, tails copy it 8 times
xinvert_diode invert_bias invert_bias avdd avdd sky130_fd_pr__pfet_g5v0d10v5 w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ a ninth of each tail

* invert cascode gates
* Each side has its own leg because a shared line carried the input side's
* source swing into the reference side's current and slowed the copy.
xcascode_in_diode cascode_in_top cascode_in_top avdd avdd sky130_fd_pr__pfet_g5v0d10v5 w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ tail current density
xcascode_in_drop cascode_in_top cascode_in avss sky130_fd_pr__res_high_po w=1.41 l=127 $ 29.5 kohm, sets the tail vsd
xcascode_ref_diode cascode_ref_top cascode_ref_top avdd avdd sky130_fd_pr__pfet_g5v0d10v5 w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ tail current density
xcascode_ref_drop cascode_ref_top cascode_ref avss sky130_fd_pr__res_high_po w=1.41 l=127 $ 29.5 kohm, sets the tail vsd

* conditioning gates
xcondition_diode condition_pbias condition_pbias avdd avdd sky130_fd_pr__pfet_g5v0d10v5 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 10 uA, followers copy it 7.5 times
xcondition_copy condition_nbias condition_pbias avdd avdd sky130_fd_pr__pfet_g5v0d10v5 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 10 uA
xcondition_ndiode condition_nbias condition_nbias avss avss sky130_fd_pr__nfet_g5v0d10v5 w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ matches the reference
xpbias_bypass condition_pbias avdd sky130_fd_pr__cap_mim_m3_1 w=22 l=22 $ 1 pF
xnbias_bypass condition_nbias avss sky130_fd_pr__cap_mim_m3_1 w=22 l=22 $ 1 pF

* conditioning tail gate, from the constant-gm line
xcondition_tail_sink condition_tail gm_n avss avss sky130_fd_pr__nfet_g5v0d10v5 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 8 uA, tails copy it 9.3 times
xcondition_tail_diode condition_tail condition_tail avdd avdd sky130_fd_pr__pfet_g5v0d10v5 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ the follower diode's size at 8 uA

* load make-up lines
* Each diode carries a share of the load's ibias current less four fifths of the pair's, so
* that each load keeps its ibias current while the pair follows the constant-gm line.
xinvert_comp_pull invert_comp mirror avss avss sky130_fd_pr__nfet_g5v0d10v5 w=11.3 l=2 nf=2 ad=1.6385 as=3.277 pd=11.88 ps=23.76 $ 83 uA over the sources' ratio
xinvert_comp_take invert_comp invert_bias avdd avdd sky130_fd_pr__pfet_g5v0d10v5 w=66 l=1 nf=6 ad=9.57 as=12.76 pd=67.74 ps=90.32 $ four fifths of the tail, subtracted at the diode
xinvert_comp_diode invert_comp invert_comp avdd avdd sky130_fd_pr__pfet_g5v0d10v5 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ make-up sources copy it 3.6 times
xcondition_comp_pull condition_comp mirror avss avss sky130_fd_pr__nfet_g5v0d10v5 w=12.7 l=2 nf=2 ad=1.8415 as=3.683 pd=13.28 ps=26.56 $ 95 uA over the sources' ratio
xcondition_comp_take condition_comp condition_tail avdd avdd sky130_fd_pr__pfet_g5v0d10v5 w=20.2 l=1 nf=2 ad=2.929 as=5.858 pd=20.78 ps=41.56 $ four fifths of the tail, subtracted at the diode
xcondition_comp_diode condition_comp condition_comp avdd avdd sky130_fd_pr__pfet_g5v0d10v5 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ make-up sources copy it 3.6 times

* second-stage tail gate, from the constant-gm line
xcondition_ntail_source condition_ntail condition_tail avdd avdd sky130_fd_pr__pfet_g5v0d10v5 w=15.1 l=1 nf=2 ad=2.1895 as=4.379 pd=15.68 ps=31.36 $ 14 uA from the conditioning line
xcondition_ntail_diode condition_ntail condition_ntail avss avss sky130_fd_pr__nfet_g5v0d10v5 w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ matches the reference, tails copy it 8.6 times

* second-stage make-up source gate, as long as the sources
xcondition_give_sink condition_give gm_n avss avss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 10 uA
xcondition_give_diode condition_give condition_give avdd avdd sky130_fd_pr__pfet_g5v0d10v5 w=86 l=4 nf=2 ad=12.47 as=24.94 pd=86.58 ps=173.16 $ the make-up sources' density

* second-stage make-up line: a share of 95 uA less half the pair's
xcondition_ncomp_give condition_ncomp condition_pbias avdd avdd sky130_fd_pr__pfet_g5v0d10v5 w=21.9 l=1 nf=2 ad=3.1755 as=6.351 pd=22.48 ps=44.96 $ 95 uA over the sinks' ratio
xcondition_ncomp_take condition_ncomp condition_ntail avss avss sky130_fd_pr__nfet_g5v0d10v5 w=5.35 l=2 ad=1.5515 as=1.5515 pd=11.28 ps=11.28 $ half the tail, subtracted at the diode
xcondition_ncomp_diode condition_ncomp condition_ncomp avss avss sky130_fd_pr__nfet_g5v0d10v5 w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ make-up sinks copy it 4 times

* make-up sink cascode gate, two diodes above avss
xsink_cascode_source sink_cascode condition_pbias avdd avdd sky130_fd_pr__pfet_g5v0d10v5 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 10 uA
xsink_cascode_top sink_cascode sink_cascode sink_cascode_low avss sky130_fd_pr__nfet_g5v0d10v5 w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ vgs with body effect, as the cascodes
xsink_cascode_bottom sink_cascode_low sink_cascode_low avss avss sky130_fd_pr__nfet_g5v0d10v5 w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ vgs of the make-up sinks
xsink_cascode_bypass sink_cascode avss sky130_fd_pr__cap_mim_m3_1 w=22 l=22 $ 1 pF

* make-up cascode gate, two diodes below avdd
xcomp_cascode_sink comp_cascode mirror avss avss sky130_fd_pr__nfet_g5v0d10v5 w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ 10 uA
xcomp_cascode_top comp_cascode_top comp_cascode_top avdd avdd sky130_fd_pr__pfet_g5v0d10v5 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ vsg at 10 uA
xcomp_cascode_bottom comp_cascode comp_cascode comp_cascode_top comp_cascode_top sky130_fd_pr__pfet_g5v0d10v5 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ own well
xcomp_bypass comp_cascode avdd sky130_fd_pr__cap_mim_m3_1 w=22 l=22 $ 1 pF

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
xpbias_off condition_pbias pdb avdd avdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ follower sources off
xinvert_comp_off invert_comp pdb avdd avdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ make-up sources off
xcondition_tail_off condition_tail pdb avdd avdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ tails and second-stage lines off
xcondition_comp_off condition_comp pdb avdd avdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ make-up sources off
xcomp_cascode_off comp_cascode pdb avdd avdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ cascodes off
xnbias_off condition_nbias pd avss avss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ follower sinks off
xntail_off condition_ntail pd avss avss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ tails off
xgive_off condition_give pdb avdd avdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ make-up sources off
xncomp_off condition_ncomp pd avss avss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ make-up sinks off
xsink_cascode_off sink_cascode pd avss avss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ cascodes off
xcomp_cascode_well avss comp_cascode_top sky130_fd_pr__model__parasitic__diode_pd2nw area=79 perim=51
.ends

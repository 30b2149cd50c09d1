.subckt wurch_buffer avdd avss hold out ibuf

* follower, well on its own source
xfol avss hold out out sky130_fd_pr__pfet_g5v0d10v5 w=320 l=1 nf=16 ad=46.4 as=52.2 pd=324.64 ps=365.22 $ l of 1 um halves the curvature of l = 0.5 um

* reference diode on ibuf, stacked for the low-voltage cascode
xref ref ibuf avdd avdd sky130_fd_pr__pfet_g5v0d10v5 w=10 l=1 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16 $ unit of the source, near triode
xrefc ibuf ibuf ref avdd sky130_fd_pr__pfet_g5v0d10v5 w=40 l=0.5 nf=2 ad=5.8 as=11.6 pd=40.58 ps=81.16 $ wide, keeps xref at a small vsd

* mirror gate filter
xrf ibuf gate avss sky130_fd_pr__res_high_po w=0.35 l=150 $ about 150 kohm
xcf gate avdd sky130_fd_pr__cap_mim_m3_1 w=63 l=63 $ 8 pF, corner near 0.1 MHz

* the filter capacitor is large because xsrcc couples each step of out onto the gate, and the
* slow recovery of that kick reaches hold through the follower gate as droop

* cascoded source, 15 times the reference
xsrc mid gate avdd avdd sky130_fd_pr__pfet_g5v0d10v5 w=150 l=1 nf=30 ad=21.75 as=23.2 pd=158.7 ps=169.28 $ 15 units of xref
xsrcc out gate mid avdd sky130_fd_pr__pfet_g5v0d10v5 w=600 l=0.5 nf=30 ad=87 as=92.8 pd=608.7 ps=649.28 $ 15 units of xrefc, holds 0.3 mA down to 0.3 V across the pair

.ends

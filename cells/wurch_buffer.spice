.subckt wurch_buffer avdd avss hold out ibuf icascode

* follower, well on its own source
xfol avss hold out out sky130_fd_pr__pfet_g5v0d10v5 w=320 l=1 nf=16 ad=46.4 as=52.2 pd=324.64 ps=365.22 $ l of 1 um halves the curvature of l = 0.5 um

* reference diode on ibuf, stacked for the low-voltage cascode
xref ref ibuf avdd avdd sky130_fd_pr__pfet_g5v0d10v5 w=10 l=1 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16 $ unit of the source, near triode
xrefc ibuf ibuf ref avdd sky130_fd_pr__pfet_g5v0d10v5 w=40 l=0.5 nf=2 ad=5.8 as=11.6 pd=40.58 ps=81.16 $ wide, keeps xref at a small vsd

* source gate filter, behind the cascode so that out does not reach it
xrf ibuf gate avss sky130_fd_pr__res_high_po w=0.35 l=150 $ about 150 kohm
* 8 pF, corner near 0.1 MHz, drawn as nine 21 um units because the MIM generator stops at 30 um
xcf1 gate avdd sky130_fd_pr__cap_mim_m3_1 w=21 l=21
xcf2 gate avdd sky130_fd_pr__cap_mim_m3_1 w=21 l=21
xcf3 gate avdd sky130_fd_pr__cap_mim_m3_1 w=21 l=21
xcf4 gate avdd sky130_fd_pr__cap_mim_m3_1 w=21 l=21
xcf5 gate avdd sky130_fd_pr__cap_mim_m3_1 w=21 l=21
xcf6 gate avdd sky130_fd_pr__cap_mim_m3_1 w=21 l=21
xcf7 gate avdd sky130_fd_pr__cap_mim_m3_1 w=21 l=21
xcf8 gate avdd sky130_fd_pr__cap_mim_m3_1 w=21 l=21
xcf9 gate avdd sky130_fd_pr__cap_mim_m3_1 w=21 l=21

* cascode gate leg, 120 uA from icascode
* A stacked copy of xref and xrefc at six times their width. Its diode holds the cascode gate
* at about 1 ns, so the kick of out through the cascode overlap is gone within the hold.
xcascode_ref cascode_mid icascode avdd avdd sky130_fd_pr__pfet_g5v0d10v5 w=60 l=1 nf=6 ad=8.7 as=11.6 pd=61.74 ps=82.32 $ xref's current density
xcascode_diode icascode icascode cascode_mid avdd sky130_fd_pr__pfet_g5v0d10v5 w=240 l=0.5 nf=12 ad=34.8 as=40.6 pd=243.48 ps=284.06 $ xrefc's fingers and current density

* cascoded source, 15 times the reference
* the 30 um fingers of xsrc fall in another model bin than the 5 um fingers of xref, so the
* copy ratio spans 13.8 to 15.3 over the corners instead of 15.0 to 15.4
xsrc mid gate avdd avdd sky130_fd_pr__pfet_g5v0d10v5 w=150 l=1 nf=5 ad=26.1 as=26.1 pd=181.74 ps=181.74 $ 15 times xref in width, at out 2.56 V (ss, 3.0 V, -40 C) vsd 0.20 V against vdsat 0.23 V, the edge of triode
xsrcc out icascode mid avdd sky130_fd_pr__pfet_g5v0d10v5 w=600 l=0.5 nf=20 ad=95.7 as=87 pd=666.38 ps=605.8 $ 15 times xrefc, saturated there, vsd 0.23 V against vdsat 0.09 V and vsg 55 mV above threshold

.ends

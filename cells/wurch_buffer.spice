.subckt wurch_buffer avdd avss pd hold out ibuf icascode

* follower, well on its own source
xfol avss hold out out sky130_fd_pr__pfet_g5v0d10v5 w=320 l=1 nf=16 ad=46.4 as=52.2 pd=324.64 ps=365.22 $ l of 1 um halves the curvature of l = 0.5 um

* reference leg, 40 uA from ibuf, stacked for the low-voltage cascode
xref ref ibuf avdd avdd sky130_fd_pr__pfet_g5v0d10v5 w=20 l=1 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16 $ unit of the source, near triode
xrefc ibuf ibuf ref avdd sky130_fd_pr__pfet_g5v0d10v5 w=80 l=0.5 nf=4 ad=11.6 as=17.4 pd=81.16 ps=121.74 $ wide, keeps xref at a small vsd

* cascode gate leg, 120 uA from icascode
* A stacked copy of xref and xrefc at three times their width. Its diode holds the cascode gate
* at about 1 ns, so the kick of out through the cascode overlap is gone within the hold.
xcascode_ref cascode_mid icascode avdd avdd sky130_fd_pr__pfet_g5v0d10v5 w=60 l=1 nf=6 ad=8.7 as=11.6 pd=61.74 ps=82.32 $ xref's current density
xcascode_diode icascode icascode cascode_mid avdd sky130_fd_pr__pfet_g5v0d10v5 w=240 l=0.5 nf=12 ad=34.8 as=40.6 pd=243.48 ps=284.06 $ xrefc's current density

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

* cascoded source, 7.5 times the reference leg
xsrc mid gate avdd avdd sky130_fd_pr__pfet_g5v0d10v5 w=150 l=1 nf=5 ad=26.1 as=26.1 pd=181.74 ps=181.74 $ 7.5 times xref, at in 1.3 V (ss, 3.0 V, -40 C, out 2.64 V) vsd 0.20 V against vdsat 0.23 V, the edge of triode
xsrcc out icascode mid avdd sky130_fd_pr__pfet_g5v0d10v5 w=600 l=0.5 nf=20 ad=95.7 as=87 pd=666.38 ps=605.8 $ 7.5 times xrefc, saturated there, vsd 0.16 V against vdsat 0.09 V and vsg 62 mV above threshold

* power-down: pdb, the gate lines to avdd, out to avss
xpdb_n pdb pd avss avss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ static
xpdb_p pdb pd avdd avdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ static
xibuf_off ibuf pdb avdd avdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ source off, through xfilter_short
xicascode_off icascode pdb avdd avdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ cascode off
xout_off out pd avss avss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ empties the 1 pF load within 20 ns, keeps the follower off

* source filter bypass, closed in power-down and for a fixed time after wake-up
* The timer node wake rises from avss on a small copy of the cascode leg's current, so it starts
* only once the leg is up. When it trips the inverter, the switch gate short is let go and lifted
* by another small copy, slowly, so that the channel charge leaves through the diode. The dummy,
* switched the other way once short has passed the switch's threshold, takes back the charge that
* the rest of short's swing couples through the switch's overlap onto the 8 pF.
xfilter_short ibuf short gate ibuf sky130_fd_pr__pfet_g5v0d10v5 w=8 l=0.5 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ about 2 kohm, well on ibuf against the body effect
xfilter_dummy gate short_b gate ibuf sky130_fd_pr__pfet_g5v0d10v5 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ balances the injection at ss against ff
xshort_hold short release avss avss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ holds the switch on
xshort_lift lift icascode avdd avdd sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=2 ad=0.2436 as=0.2436 pd=2.42 ps=2.42 $ about 0.8 uA
xshort_gate short release lift avdd sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.42 ps=2.42 $ lets the lift go
xshort_c short avss sky130_fd_pr__cap_mim_m3_1 w=5 l=5 $ about 50 fF, a turn-off near 100 ns
xshort_bn short_b short avss avss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ static once tripped
xshort_bp short_b short avdd avdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ static once tripped
xwake_reset wake pd avss avss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ discharge in power-down
xwake_ramp wake icascode avdd avdd sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=2 ad=0.2436 as=0.2436 pd=2.42 ps=2.42 $ about 0.8 uA
xwake_c wake avss sky130_fd_pr__cap_mim_m3_1 w=20 l=20 $ about 0.8 pF
xrelease_n release wake avss avss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ static once tripped
xrelease_p release wake avdd avdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ static once tripped
.ends

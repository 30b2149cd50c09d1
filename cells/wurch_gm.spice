.subckt wurch_gm avdd avss pd gm_n gm_low

* beta multiplier: gm of the 18 um diode is set by the 8-unit resistor
xdiode pg pg avdd avdd sky130_fd_pr__pfet_g5v0d10v5 w=18 l=0.5 nf=2 ad=2.61 as=5.22 pd=18.58 ps=37.16 $ current density of the copy pairs
xwide wide pg top top sky130_fd_pr__pfet_g5v0d10v5 w=72 l=0.5 nf=8 ad=10.44 as=13.05 pd=74.32 ps=92.9 $ four times the diode, own well
xr1 avdd r1 avss sky130_fd_pr__res_high_po w=1.41 l=3.3
xr2 r1 r2 avss sky130_fd_pr__res_high_po w=1.41 l=3.3
xr3 r2 r3 avss sky130_fd_pr__res_high_po w=1.41 l=3.3
xr4 r3 r4 avss sky130_fd_pr__res_high_po w=1.41 l=3.3
xr5 r4 r5 avss sky130_fd_pr__res_high_po w=1.41 l=3.3
xr6 r5 r6 avss sky130_fd_pr__res_high_po w=1.41 l=3.3
xr7 r6 r7 avss sky130_fd_pr__res_high_po w=1.41 l=3.3
xr8 r7 top avss sky130_fd_pr__res_high_po w=1.41 l=3.3
xwide_cascode gm_n pcascode wide wide sky130_fd_pr__pfet_g5v0d10v5 w=18 l=0.5 nf=2 ad=2.61 as=5.22 pd=18.58 ps=37.16 $ holds the wide device's vds near the diode's
xline gm_n gm_n avss avss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ output line, long for the copies
xmirror mirror_low gm_n avss avss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ matches the line diode
xmirror_cascode pg ncascode mirror_low avss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ same vds as the line diode

* a second line at a quarter of the density, for copies that sit low on a load node
xlow_source gm_low pg avdd avdd sky130_fd_pr__pfet_g5v0d10v5 w=18 l=0.5 nf=2 ad=2.61 as=5.22 pd=18.58 ps=37.16 $ 10 uA
xlow_line gm_low gm_low avss avss sky130_fd_pr__nfet_g5v0d10v5 w=40 l=4 nf=2 ad=5.8 as=11.6 pd=40.58 ps=81.16 $ a quarter of the line density, for a low vdsat

* cascode gates, two diodes below avdd and two above avss
* Both stacks run at the cell's own current, so each cascode leaves its device at the
* vds of the diode that it matches over supply and temperature.
xpstack_top pstack pstack avdd avdd sky130_fd_pr__pfet_g5v0d10v5 w=18 l=0.5 nf=2 ad=2.61 as=5.22 pd=18.58 ps=37.16 $ the diode's vsg at the cell current
xpstack_bottom pcascode pcascode pstack pstack sky130_fd_pr__pfet_g5v0d10v5 w=18 l=0.5 nf=2 ad=2.61 as=5.22 pd=18.58 ps=37.16 $ own well
xpstack_sink pcascode gm_n avss avss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ the cell current
xnstack_source ncascode pg avdd avdd sky130_fd_pr__pfet_g5v0d10v5 w=18 l=0.5 nf=2 ad=2.61 as=5.22 pd=18.58 ps=37.16 $ the cell current
xnstack_top ncascode ncascode nstack avss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ the line diode's vgs, body on avss like the mirror cascode
xnstack_bottom nstack nstack avss avss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ the line diode's vgs

* start-up: while the line is low, dead pulls the diode and the cascode gate down
xsense dead gm_n avss avss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ trips well below the running line
xsense_load dead pd avdd avdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ weak, and off in power-down
xkick pg dead avss avss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ weaker than the running loop
xkick_cascode pcascode dead avss avss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matches kick

* power-down
xpdb_n pdb pd avss avss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ static
xpdb_p pdb pd avdd avdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ static
xoff_p pg pdb avdd avdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ diode gate to avdd
xoff_n gm_n pd avss avss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ line to avss
xoff_low gm_low pd avss avss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ line to avss
xoff_dead dead pd avss avss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ no kick in power-down

* n-well junctions of the devices in wells of their own
xwide_well avss top sky130_fd_pr__model__parasitic__diode_pd2nw area=128 perim=45
xcascode_well avss wide sky130_fd_pr__model__parasitic__diode_pd2nw area=48 perim=31
xstack_well avss pstack sky130_fd_pr__model__parasitic__diode_pd2nw area=48 perim=31
.ends

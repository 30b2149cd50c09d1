.subckt wurch_gates avdd avss in inb inbt phi phib hold

* sampling gate
xsn hold phi in avss sky130_fd_pr__nfet_g5v0d10v5 w=60 l=0.5 nf=10 ad=8.7 as=10.44 pd=62.9 ps=75.48 $ ron near 90 ohm at 1.3 V, ss, -40 C
xsp hold phib in avdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ narrow, see below

* the pmos of every gate is 4 um, not the nmos width, because near in = 1.3 V at ff and 125 C
* it sits at threshold and its channel charge bends the pedestal enough to cost SFDR

* cancelling gate, always off
xcn hold avss inb avss sky130_fd_pr__nfet_g5v0d10v5 w=60 l=0.5 nf=10 ad=8.7 as=10.44 pd=62.9 ps=75.48 $ same as sampling nmos
xcp hold avdd inb avdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ same as sampling pmos

* dummy gate on the true copy
xdn avss avss inbt avss sky130_fd_pr__nfet_g5v0d10v5 w=60 l=0.5 nf=10 ad=8.7 as=10.44 pd=62.9 ps=75.48 $ loads inbt as xcn loads inb
xdp avss avdd inbt avdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ loads inbt as xcp loads inb

* hold capacitor, bottom plate on avss
xch hold avss sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2 $ 1 pF

.ends

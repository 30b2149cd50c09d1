WURCH hold-mode feedthrough references: no cancellation, and a DC input
.include cells/wurch.spice

vdd avdd 0 {vdd}
vsig src 0 dc 0.9 sin(0.9 0.4 9.53125meg)

* clock: one track phase, then held low
.param tfall=50n
vclk1 clkdrv1 0 dc 0 pwl(0 {vdd} {tfall-1n} {vdd} {tfall} 0)
vclk2 clkdrv2 0 dc 0 pwl(0 {vdd} {tfall-1n} {vdd} {tfall} 0)

* core alone, cancelling input on mid-rail through the copy's output resistance
rsig1 src in1 50
rclk1 clkdrv1 clk1 200
vmid midsrc 0 {vdd/2}
rmid midsrc mid 300
ibuf1 ibuf1 0 40u
icascode1 icascode1 0 120u
x1 avdd 0 0 in1 mid mid clk1 ibuf1 icascode1 out1 wurch_core
xdac1 out1 0 sky130_fd_pr__cap_mim_m3_1 w=22.36 l=22.36

* null case: whole circuit on a DC input
vdc2 src2 0 0.9
rsig2 src2 in2 50
rclk2 clkdrv2 clk2 200
vvcm2 vcmsrc2 0 0.9
rvcm2 vcmsrc2 vcm2 1k
ibias2 avdd ibias2 10u
ribias2 avdd ibias2 10meg
x2 avdd 0 0 in2 vcm2 ibias2 clk2 out2 wurch
xdac2 out2 0 sky130_fd_pr__cap_mim_m3_1 w=22.36 l=22.36

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(in1) v(x1.hold) v(x2.xcore.hold)
tran 20p 0.95u
wrdata reference.txt v(in1) v(x1.hold) v(x2.xcore.hold)
.endc
.end

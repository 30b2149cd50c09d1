WURCH wake-up: held samples after pd falls, against a circuit that never slept
.include cells/wurch.spice

vdd avdd 0 {vdd}

* one clock and one source for both circuits, each through its own 200 and 50 ohm
vclk clkdrv 0 pulse(0 {vdd} 0 1n 1n 24n 50n)
vsig src 0 dc 0.9 sin(0.9 0.4 1.09375meg)

* circuit 1 starts from its operating point in power-down and wakes at 100.5 ns
vpd pd1 0 pwl(0 {vdd} 100n {vdd} 101n 0)
rsig1 src in1 50
vvcm1 vcmsrc1 0 0.9
rvcm1 vcmsrc1 vcm1 1k
ibias1 avdd ibias1 10u
ribias1 avdd ibias1 10meg
rclk1 clkdrv clk1 200
x1 avdd 0 pd1 in1 vcm1 ibias1 clk1 out1 wurch
xdac1 out1 0 sky130_fd_pr__cap_mim_m3_1 w=22.36 l=22.36

* circuit 2 never sleeps
rsig2 src in2 50
vvcm2 vcmsrc2 0 0.9
rvcm2 vcmsrc2 vcm2 1k
ibias2 avdd ibias2 10u
ribias2 avdd ibias2 10meg
rclk2 clkdrv clk2 200
x2 avdd 0 0 in2 vcm2 ibias2 clk2 out2 wurch
xdac2 out2 0 sky130_fd_pr__cap_mim_m3_1 w=22.36 l=22.36

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* steps near a breakpoint can be 1e-16 s, which ten digits print as a repeated time
set numdgt=15

* inb of each circuit is the copy that drives its cancelling gate
save v(clk1) v(pd1) v(out1) v(out2) v(x1.inb) v(x2.inb)

* reltol 1e-5 with a 0.5 ns step limit, as in the step bench
option reltol=1e-5 vntol=1e-7 abstol=1e-13
tran 0.5n 2.6u
wrdata wakeup.txt v(clk1) v(pd1) v(out1) v(out2) v(x1.inb) v(x2.inb)
.endc
.end

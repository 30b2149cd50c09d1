WURCH hold-node droop at 0.5 and 1.3 V
.include cells/wurch.spice

vdd avdd 0 {vdd}

* clock: one track phase, hold edge at 50 ns, then held low
vclk clkdrv 0 pwl(0 {vdd} 49n {vdd} 50n 0)
rclk1 clkdrv clk1 200
rclk2 clkdrv clk2 200

* input at 0.5 V
vin1 src1 0 0.5
rsig1 src1 in1 50
vvcm1 vcmsrc1 0 0.9
rvcm1 vcmsrc1 vcm1 1k
ibias1 avdd ibias1 10u
ribias1 avdd ibias1 10meg
x1 avdd 0 0 in1 vcm1 ibias1 clk1 out1 wurch
xdac1 out1 0 sky130_fd_pr__cap_mim_m3_1 w=22.36 l=22.36

* input at 1.3 V
vin2 src2 0 1.3
rsig2 src2 in2 50
vvcm2 vcmsrc2 0 0.9
rvcm2 vcmsrc2 vcm2 1k
ibias2 avdd ibias2 10u
ribias2 avdd ibias2 10meg
x2 avdd 0 0 in2 vcm2 ibias2 clk2 out2 wurch
xdac2 out2 0 sky130_fd_pr__cap_mim_m3_1 w=22.36 l=22.36

* null case: a lone hold capacitor, which leaks only through the solver
xnull nullhold 0 sky130_fd_pr__cap_mim_m3_1 w=22.36 l=22.36
.ic v(nullhold)=1.3

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(x1.xcore.hold) v(x2.xcore.hold) v(nullhold)
tran 10p 80n
wrdata droop.txt v(x1.xcore.hold) v(x2.xcore.hold) v(nullhold)
.endc
.end

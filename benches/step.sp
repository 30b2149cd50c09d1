WURCH held-sample error after a full-scale input step, up and down
.include cells/wurch.spice

vdd avdd 0 {vdd}

* clock starts in track, so that every circuit starts from its own track operating point
vclk clkdrv 0 pulse({vdd} 0 25n 1n 1n 24n 50n)

* up in the middle of the hold after 10 clocks, down 20 clocks later
.param tup=537.5n tdown=1587.5n
vin1 src1 0 pwl(0 0.5 {tup} 0.5 {tup+1n} 1.3 {tdown} 1.3 {tdown+1n} 0.5)
rsig1 src1 in1 50
vvcm1 vcmsrc1 0 0.9
rvcm1 vcmsrc1 vcm1 1k
ibias1 avdd ibias1 10u
ribias1 avdd ibias1 10meg
rclk1 clkdrv clk1 200
x1 avdd 0 0 in1 vcm1 ibias1 clk1 out1 wurch
xdac1 out1 0 sky130_fd_pr__cap_mim_m3_1 w=22.36 l=22.36

* references held at the two final levels, so that static errors cancel in the difference
vin2 src2 0 1.3
rsig2 src2 in2 50
vvcm2 vcmsrc2 0 0.9
rvcm2 vcmsrc2 vcm2 1k
ibias2 avdd ibias2 10u
ribias2 avdd ibias2 10meg
rclk2 clkdrv clk2 200
x2 avdd 0 0 in2 vcm2 ibias2 clk2 out2 wurch
xdac2 out2 0 sky130_fd_pr__cap_mim_m3_1 w=22.36 l=22.36

vin3 src3 0 0.5
rsig3 src3 in3 50
vvcm3 vcmsrc3 0 0.9
rvcm3 vcmsrc3 vcm3 1k
ibias3 avdd ibias3 10u
ribias3 avdd ibias3 10meg
rclk3 clkdrv clk3 200
x3 avdd 0 0 in3 vcm3 ibias3 clk3 out3 wurch
xdac3 out3 0 sky130_fd_pr__cap_mim_m3_1 w=22.36 l=22.36

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* steps near a breakpoint can be 1e-16 s, which ten digits print as a repeated time
set numdgt=15

save v(clk1) v(in1) v(out1) v(out2) v(out3)

* reltol 1e-5 with a 0.5 ns step limit, as in the transfer bench
option reltol=1e-5 vntol=1e-7 abstol=1e-13
tran 0.5n 2.61u
wrdata step.txt v(clk1) v(in1) v(out1) v(out2) v(out3)
.endc
.end

WURCH held sample after a full-scale input step inside the hold
.include cells/wurch.spice

vdd avdd 0 {vdd}

* clock starts in track, so that every circuit starts from its own track operating point
vclk clkdrv 0 pulse({vdd} 0 25n 1n 1n 24n 50n)

* both steps fall in the middle of the second hold, which the rising edge at 100.5 ns closes;
* a step after two clocks reads within 0.1 uV of one after twenty at tt and ff
.param tstep=87.5n

* step up, beside a circuit held at 0.5 V
vin1 src1 0 pwl(0 0.5 {tstep} 0.5 {tstep+1n} 1.3)
rsig1 src1 in1 50
vvcm1 vcmsrc1 0 0.9
rvcm1 vcmsrc1 vcm1 1k
ibias1 avdd ibias1 10u
ribias1 avdd ibias1 10meg
rclk1 clkdrv clk1 200
x1 avdd 0 0 in1 vcm1 ibias1 clk1 out1 wurch
xdac1 out1 0 sky130_fd_pr__cap_mim_m3_1 w=22.36 l=22.36

vin2 src2 0 0.5
rsig2 src2 in2 50
vvcm2 vcmsrc2 0 0.9
rvcm2 vcmsrc2 vcm2 1k
ibias2 avdd ibias2 10u
ribias2 avdd ibias2 10meg
rclk2 clkdrv clk2 200
x2 avdd 0 0 in2 vcm2 ibias2 clk2 out2 wurch
xdac2 out2 0 sky130_fd_pr__cap_mim_m3_1 w=22.36 l=22.36

* step down, beside a circuit held at 1.3 V
vin3 src3 0 pwl(0 1.3 {tstep} 1.3 {tstep+1n} 0.5)
rsig3 src3 in3 50
vvcm3 vcmsrc3 0 0.9
rvcm3 vcmsrc3 vcm3 1k
ibias3 avdd ibias3 10u
ribias3 avdd ibias3 10meg
rclk3 clkdrv clk3 200
x3 avdd 0 0 in3 vcm3 ibias3 clk3 out3 wurch
xdac3 out3 0 sky130_fd_pr__cap_mim_m3_1 w=22.36 l=22.36

vin4 src4 0 1.3
rsig4 src4 in4 50
vvcm4 vcmsrc4 0 0.9
rvcm4 vcmsrc4 vcm4 1k
ibias4 avdd ibias4 10u
ribias4 avdd ibias4 10meg
rclk4 clkdrv clk4 200
x4 avdd 0 0 in4 vcm4 ibias4 clk4 out4 wurch
xdac4 out4 0 sky130_fd_pr__cap_mim_m3_1 w=22.36 l=22.36

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* steps near a breakpoint can be 1e-16 s, which ten digits print as a repeated time
set numdgt=15

save v(clk1) v(in1) v(in3) v(out1) v(out2) v(out3) v(out4)

* reltol 1e-5 with a 0.5 ns step limit, as in the step bench; the run ends just after the sample
option reltol=1e-5 vntol=1e-7 abstol=1e-13
tran 0.5n 102n
wrdata hold_step.txt v(clk1) v(in1) v(in3) v(out1) v(out2) v(out3) v(out4)
.endc
.end

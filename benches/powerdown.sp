WURCH supply current in power-down, clk running
.include cells/wurch.spice

vdd avdd 0 {vdd}

* the converter's reference feeds ibias from a supply of its own, so its 10 uA is not counted
vref refsupply 0 {vdd}
ibias refsupply ibias 10u
ribias refsupply ibias 10meg

* awake for 4 clocks, then down; the current is read from a transient, not an operating point
vpd pd 0 pwl(0 0 200n 0 201n {vdd})
vclk clkdrv 0 pulse(0 {vdd} 0 1n 1n 24n 50n)
rclk clkdrv clk 200
vsig src 0 dc 0.9 sin(0.9 0.4 1.09375meg)
rsig src in 50
vvcm vcmsrc 0 0.9
rvcm vcmsrc vcm 1k
xdac out 0 sky130_fd_pr__cap_mim_m3_1 w=22.36 l=22.36

x1 avdd 0 pd in vcm ibias clk out wurch

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* steps near a breakpoint can be 1e-16 s, which ten digits print as a repeated time
set numdgt=15

save i(vdd) v(pd) v(clk) v(out) v(ibias) v(x1.xcore.phi) v(x1.xcore.hold)
option reltol=1e-4 vntol=1e-7 abstol=1e-13
tran 0.5n 1.5u
wrdata powerdown.txt i(vdd) v(pd) v(clk) v(out) v(ibias) v(x1.xcore.phi) v(x1.xcore.hold)
.endc
.end

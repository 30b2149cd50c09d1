WURCH held samples from power-up
.include cells/wurch.spice

* supply ramps in 1 us while the clock runs at the full supply from the start
vdd avdd 0 pwl(0 0 1u {vdd})
vclk clkdrv 0 pulse(0 {vdd} 0 1n 1n 24n 50n)

vin src 0 0.9
rsig src in 50
vvcm vcmsrc 0 0.9
rvcm vcmsrc vcm 1k
rclk clkdrv clk 200
x1 avdd 0 0 in vcm ibias clk out wurch
xdac out 0 sky130_fd_pr__cap_mim_m3_1 w=22.36 l=22.36

* the reference that feeds ibias sits on the same supply, so its current ramps with avdd
ibias avdd ibias pwl(0 0 1u 10u)
ribias avdd ibias 10meg

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* steps near a breakpoint can be 1e-16 s, which ten digits print as a repeated time
set numdgt=15

save v(clk) v(avdd) v(out)

* reltol 2e-6 with a 0.5 ns step limit, so that the settled samples at tt stay within the reader's 0.1 mV
option reltol=2e-6 vntol=1e-7 abstol=1e-13
tran 0.5n 22u
wrdata powerup.txt v(clk) v(avdd) v(out)
.endc
.end

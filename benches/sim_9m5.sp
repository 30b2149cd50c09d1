WURCH whole circuit, held-sample SFDR at 9.53125 MHz
.include cells/wurch.spice

vdd avdd 0 {vdd}
vsig src 0 dc 0.9 sin(0.9 0.4 9.53125meg)
rsig src in 50
vvcm vcmsrc 0 0.9
rvcm vcmsrc vcm 1k
ibias avdd ibias 10u
ribias avdd ibias 10meg
vclk clkdrv 0 pulse(0 {vdd} 0 1n 1n 24n 50n)
rclk clkdrv clk 200
xdac out 0 sky130_fd_pr__cap_mim_m3_1 w=22.36 l=22.36

x1 avdd 0 0 in vcm ibias clk out wurch

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(out) v(clk)
* tolerance as the sim bench
option reltol=1e-5 vntol=1e-7 abstol=1e-13
tran 25p 7.45u
wrdata sim_9m5.txt v(out) v(clk)
.endc
.end

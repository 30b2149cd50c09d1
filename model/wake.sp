WURCH wake-up of one circuit on a DC input, for the model's wake-up time
.include cells/wurch.spice

vdd avdd 0 {vdd}

* starts from its operating point in power-down and wakes at 100.5 ns
vpd pd 0 pwl(0 {vdd} 100n {vdd} 101n 0)
vclk clkdrv 0 pulse(0 {vdd} 0 1n 1n 24n 50n)
rclk clkdrv clk 200
vsig src 0 0.9
rsig src in 50
vvcm vcmsrc 0 0.9
rvcm vcmsrc vcm 1k
ibias avdd ibias 10u
ribias avdd ibias 10meg
xdac out 0 sky130_fd_pr__cap_mim_m3_1 w=22.36 l=22.36

x1 avdd 0 pd in vcm ibias clk out wurch

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* steps near a breakpoint can be 1e-16 s, which ten digits print as a repeated time
set numdgt=15

save v(clk) v(pd) v(out)

* reltol 1e-5 with a 0.5 ns step limit, as in the wakeup bench
option reltol=1e-5 vntol=1e-7 abstol=1e-13
tran 0.5n 3.1u
wrdata wake.txt v(clk) v(pd) v(out)
.endc
.end

WURCH DC transfer of held samples at five input levels
.include cells/wurch.spice

vdd avdd 0 {vdd}
vin src 0 0.9
rsig src in 50
vvcm vcmsrc 0 0.9
rvcm vcmsrc vcm 1k
ibias avdd ibias 10u
ribias avdd ibias 10meg
rclk clkdrv clk 200
xdac out 0 sky130_fd_pr__cap_mim_m3_1 w=22.36 l=22.36

* clock starts in track, so that each run starts from the track operating point at its level
vclk clkdrv 0 pulse({vdd} 0 25n 1n 1n 24n 50n)

x1 avdd 0 0 in vcm ibias clk out wurch

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* steps near a breakpoint can be 1e-16 s, which ten digits print as a repeated time
set numdgt=15

save v(clk) v(out) v(x1.xcore.hold)

* The default reltol of 1e-3 moves the pedestal by 8 to 15 mV, and 1e-4 still leaves 0.2 mV
* of scatter from sample to sample. At 1e-5 the held sample at 0.9 V agrees within 0.03 mV
* with a 10 ps step limit, so the step limit stays at 0.5 ns.
option reltol=1e-5 vntol=1e-7 abstol=1e-13

* one level a run, 70 clocks each
foreach level 0.5 0.7 0.9 1.1 1.3
  alter vin dc=$level
  tran 0.5n 3.5u
  wrdata transfer_{$level}.txt v(clk) v(out) v(x1.xcore.hold)
end
.endc
.end

WURCH model block run: turn-off instant, pedestal, leakage and buffer in hold
.include cells/wurch.spice

vdd avdd 0 {vdd}

* level plus a 25 mV/ns ramp through the hold edge, or no ramp
vlevel level 0 0.9
vramp src level pwl(0 -0.1 25.5n -0.1 30.5n 0.025)
rsig src in 50
vvcm vcmsrc 0 0.9
rvcm vcmsrc vcm 1k
ibias avdd ibias 10u
ribias avdd ibias 10meg

* track from the start, hold edge at 29.5 ns
vclk clkdrv 0 pwl(0 {vdd} 29n {vdd} 30n 0)
rclk clkdrv clk 200
xdac out 0 sky130_fd_pr__cap_mim_m3_1 w=22.36 l=22.36

x1 avdd 0 0 in vcm ibias clk out wurch

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(src) v(clk) v(x1.xcore.hold) v(out)

* The pedestal differs from the ramp's by a millivolt, so the edge is solved tightly.
option reltol=1e-5 vntol=1e-7 abstol=1e-13

foreach level 0.3 0.4 0.5 0.6 0.7 0.8 0.9 1.0 1.1 1.2 1.3 1.4 1.5
  alter vlevel dc=$level
  alter @vramp[pwl] = [ 0 0 30.5n 0 ]
  tran 10p 55n
  wrdata edge_still_$level v(src) v(clk) v(x1.xcore.hold) v(out)
  destroy all
  alter @vramp[pwl] = [ 0 -0.1 25.5n -0.1 30.5n 0.025 ]
  tran 10p 55n
  wrdata edge_ramp_$level v(src) v(clk) v(x1.xcore.hold) v(out)
  destroy all
end
.endc
.end

WURCH supply rejection at 9.53125 MHz, in track and in hold
.include cells/wurch.spice

* 10 mV of ripple on avdd, and a second circuit on a quiet supply
vdd avdd 0 dc {vdd} sin({vdd} 10m 9.53125meg)
vquiet quietavdd 0 {vdd}

* clock: track up to 450 ns, then held low
.param tfall=450n
vclk clkdrv 0 pwl(0 {vdd} {tfall-1n} {vdd} {tfall} 0)

vsig src 0 0.9
vvcm vcmsrc 0 0.9

* rippled circuit
rsig src in 50
rclk clkdrv clk 200
rvcm vcmsrc vcm 1k
* the reference current comes from the quiet supply, so that ripple enters through avdd alone
ibias quietavdd ibias 10u
ribias quietavdd ibias 10meg
x1 avdd 0 0 in vcm ibias clk out wurch
xdac out 0 sky130_fd_pr__cap_mim_m3_1 w=22.36 l=22.36

* quiet circuit, whose traces are subtracted from the rippled one
rquietsig src quietin 50
rquietclk clkdrv quietclk 200
rquietvcm vcmsrc quietvcm 1k
iquietbias quietavdd quietibias 10u
rquietbias quietavdd quietibias 10meg
x2 quietavdd 0 0 quietin quietvcm quietibias quietclk quietout wurch
xquietdac quietout 0 sky130_fd_pr__cap_mim_m3_1 w=22.36 l=22.36

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
* reltol 1e-4 agrees with 1e-5 on a 25 ps step within 0.01 dB, the default within 0.03 dB
option reltol=1e-4 vntol=1e-7 abstol=1e-13
save v(avdd) v(clk) v(out) v(x1.xcore.hold) v(quietout) v(x2.xcore.hold)
tran 100p 0.88u
wrdata supply_rejection.txt v(avdd) v(clk) v(out) v(x1.xcore.hold) v(quietout) v(x2.xcore.hold)
.endc
.end

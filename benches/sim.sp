WURCH whole circuit, held-sample SFDR at 1.09375 MHz
.include cells/wurch.spice

vdd avdd 0 {vdd}
vsig src 0 dc 0.9 sin(0.9 0.4 1.09375meg)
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
save v(avdd) v(out) v(clk) v(x1.xcore.phi) v(x1.xcore.phib) i(vdd)

* 20 clocks to settle, then the 128-sample record
* The default reltol of 1e-3 leaves charge errors at each hold edge that read as a -45 dBc
* second harmonic, and 1e-4 still moves SFDR by up to 8 dB on the extracted core. Between 2e-5
* and 1e-5 it still moves by up to 3.3 dB at tt, where the spurs sit near -75 dBc, and 1e-5 costs
* no more time than 2e-5.
option reltol=1e-5 vntol=1e-7 abstol=1e-13
tran 25p 7.45u
wrdata sim_1m1.txt v(out) v(clk)

let supply = v(avdd)[0]
let hi = 0.9*supply
let mid = 0.5*supply
let lo = 0.1*supply
meas tran phi_fall trig v(x1.xcore.phi) val=$&hi fall=100 targ v(x1.xcore.phi) val=$&lo fall=100
meas tran phi_edge when v(x1.xcore.phi)=$&mid fall=100
meas tran phib_edge when v(x1.xcore.phib)=$&mid rise=100
meas tran supply_avg avg i(vdd) from=1u to=7.45u
let phi_fall_ns = phi_fall*1e9
let phi_skew_ps = (phib_edge - phi_edge)*1e12
let idd_ma = -supply_avg*1e3
echo "idd_ma = $&idd_ma"
echo "phi_fall_ns = $&phi_fall_ns"
echo "phi_skew_ps = $&phi_skew_ps"
.endc
.end

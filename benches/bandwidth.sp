WURCH small-signal track bandwidth, source to out
.include cells/wurch.spice

vdd avdd 0 {vdd}
vsig src 0 dc 0.9 ac 1
rsig src in 50
vvcm vcmsrc 0 0.9
rvcm vcmsrc vcm 1k
ibias avdd ibias 10u
ribias avdd ibias 10meg
vclk clkdrv 0 {vdd}
rclk clkdrv clk 200
xdac out 0 sky130_fd_pr__cap_mim_m3_1 w=22.36 l=22.36

x1 avdd 0 0 in vcm ibias clk out wurch

.control
set num_threads=1
ac dec 50 1meg 5g
let gain = db(v(out))
let corner = gain[0] - 3
meas ac f3db when gain=$&corner fall=1
let f3db_mhz = f3db/1e6
echo "f3db_mhz = $&f3db_mhz"
.endc
.end

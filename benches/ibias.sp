WURCH supply current and track bandwidth against the bias current
.include cells/wurch.spice

* one whole circuit a bias current, each on its own supply, clk held high (track)

* ibias 5 uA
vdd5 avdd5 0 {vdd}
vsig5 src5 0 dc 0.9 ac 1
rsig5 src5 in5 50
vvcm5 vcmsrc5 0 0.9
rvcm5 vcmsrc5 vcm5 1k
ibias5 avdd5 ibias5 5u
ribias5 avdd5 ibias5 10meg
vclk5 clkdrv5 0 {vdd}
rclk5 clkdrv5 clk5 200
x5 avdd5 0 in5 vcm5 ibias5 clk5 out5 wurch
xdac5 out5 0 sky130_fd_pr__cap_mim_m3_1 w=22.36 l=22.36

* ibias 7.5 uA
vdd7p5 avdd7p5 0 {vdd}
vsig7p5 src7p5 0 dc 0.9 ac 1
rsig7p5 src7p5 in7p5 50
vvcm7p5 vcmsrc7p5 0 0.9
rvcm7p5 vcmsrc7p5 vcm7p5 1k
ibias7p5 avdd7p5 ibias7p5 7.5u
ribias7p5 avdd7p5 ibias7p5 10meg
vclk7p5 clkdrv7p5 0 {vdd}
rclk7p5 clkdrv7p5 clk7p5 200
x7p5 avdd7p5 0 in7p5 vcm7p5 ibias7p5 clk7p5 out7p5 wurch
xdac7p5 out7p5 0 sky130_fd_pr__cap_mim_m3_1 w=22.36 l=22.36

* ibias 10 uA
vdd10 avdd10 0 {vdd}
vsig10 src10 0 dc 0.9 ac 1
rsig10 src10 in10 50
vvcm10 vcmsrc10 0 0.9
rvcm10 vcmsrc10 vcm10 1k
ibias10 avdd10 ibias10 10u
ribias10 avdd10 ibias10 10meg
vclk10 clkdrv10 0 {vdd}
rclk10 clkdrv10 clk10 200
x10 avdd10 0 in10 vcm10 ibias10 clk10 out10 wurch
xdac10 out10 0 sky130_fd_pr__cap_mim_m3_1 w=22.36 l=22.36

* ibias 12.5 uA
vdd12p5 avdd12p5 0 {vdd}
vsig12p5 src12p5 0 dc 0.9 ac 1
rsig12p5 src12p5 in12p5 50
vvcm12p5 vcmsrc12p5 0 0.9
rvcm12p5 vcmsrc12p5 vcm12p5 1k
ibias12p5 avdd12p5 ibias12p5 12.5u
ribias12p5 avdd12p5 ibias12p5 10meg
vclk12p5 clkdrv12p5 0 {vdd}
rclk12p5 clkdrv12p5 clk12p5 200
x12p5 avdd12p5 0 in12p5 vcm12p5 ibias12p5 clk12p5 out12p5 wurch
xdac12p5 out12p5 0 sky130_fd_pr__cap_mim_m3_1 w=22.36 l=22.36

* ibias 15 uA
vdd15 avdd15 0 {vdd}
vsig15 src15 0 dc 0.9 ac 1
rsig15 src15 in15 50
vvcm15 vcmsrc15 0 0.9
rvcm15 vcmsrc15 vcm15 1k
ibias15 avdd15 ibias15 15u
ribias15 avdd15 ibias15 10meg
vclk15 clkdrv15 0 {vdd}
rclk15 clkdrv15 clk15 200
x15 avdd15 0 in15 vcm15 ibias15 clk15 out15 wurch
xdac15 out15 0 sky130_fd_pr__cap_mim_m3_1 w=22.36 l=22.36

* ibias 20 uA
vdd20 avdd20 0 {vdd}
vsig20 src20 0 dc 0.9 ac 1
rsig20 src20 in20 50
vvcm20 vcmsrc20 0 0.9
rvcm20 vcmsrc20 vcm20 1k
ibias20 avdd20 ibias20 20u
ribias20 avdd20 ibias20 10meg
vclk20 clkdrv20 0 {vdd}
rclk20 clkdrv20 clk20 200
x20 avdd20 0 in20 vcm20 ibias20 clk20 out20 wurch
xdac20 out20 0 sky130_fd_pr__cap_mim_m3_1 w=22.36 l=22.36

.control
set num_threads=1

* supply current from a transient, because a failed operating point would pass unseen in op
save i(vdd5) i(vdd7p5) i(vdd10) i(vdd12p5) i(vdd15) i(vdd20) v(out5) v(out7p5) v(out10) v(out12p5) v(out15) v(out20)
tran 1n 1u
meas tran supply_5 avg i(vdd5) from=0.5u to=1u
let idd_5ua_ma = -supply_5*1e3
echo "idd_5ua_ma = $&idd_5ua_ma"
meas tran supply_7p5 avg i(vdd7p5) from=0.5u to=1u
let idd_7p5ua_ma = -supply_7p5*1e3
echo "idd_7p5ua_ma = $&idd_7p5ua_ma"
meas tran supply_10 avg i(vdd10) from=0.5u to=1u
let idd_10ua_ma = -supply_10*1e3
echo "idd_10ua_ma = $&idd_10ua_ma"
meas tran supply_12p5 avg i(vdd12p5) from=0.5u to=1u
let idd_12p5ua_ma = -supply_12p5*1e3
echo "idd_12p5ua_ma = $&idd_12p5ua_ma"
meas tran supply_15 avg i(vdd15) from=0.5u to=1u
let idd_15ua_ma = -supply_15*1e3
echo "idd_15ua_ma = $&idd_15ua_ma"
meas tran supply_20 avg i(vdd20) from=0.5u to=1u
let idd_20ua_ma = -supply_20*1e3
echo "idd_20ua_ma = $&idd_20ua_ma"

* track bandwidth, source to out
ac dec 50 1meg 5g
let gain_5 = db(v(out5))
let gain_7p5 = db(v(out7p5))
let gain_10 = db(v(out10))
let gain_12p5 = db(v(out12p5))
let gain_15 = db(v(out15))
let gain_20 = db(v(out20))
let corner_5 = gain_5[0] - 3
meas ac f3db_5 when gain_5=$&corner_5 fall=1
let f3db_5ua_mhz = f3db_5/1e6
echo "f3db_5ua_mhz = $&f3db_5ua_mhz"
let corner_7p5 = gain_7p5[0] - 3
meas ac f3db_7p5 when gain_7p5=$&corner_7p5 fall=1
let f3db_7p5ua_mhz = f3db_7p5/1e6
echo "f3db_7p5ua_mhz = $&f3db_7p5ua_mhz"
let corner_10 = gain_10[0] - 3
meas ac f3db_10 when gain_10=$&corner_10 fall=1
let f3db_10ua_mhz = f3db_10/1e6
echo "f3db_10ua_mhz = $&f3db_10ua_mhz"
let corner_12p5 = gain_12p5[0] - 3
meas ac f3db_12p5 when gain_12p5=$&corner_12p5 fall=1
let f3db_12p5ua_mhz = f3db_12p5/1e6
echo "f3db_12p5ua_mhz = $&f3db_12p5ua_mhz"
let corner_15 = gain_15[0] - 3
meas ac f3db_15 when gain_15=$&corner_15 fall=1
let f3db_15ua_mhz = f3db_15/1e6
echo "f3db_15ua_mhz = $&f3db_15ua_mhz"
let corner_20 = gain_20[0] - 3
meas ac f3db_20 when gain_20=$&corner_20 fall=1
let f3db_20ua_mhz = f3db_20/1e6
echo "f3db_20ua_mhz = $&f3db_20ua_mhz"
.endc
.end

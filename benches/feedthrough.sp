WURCH hold-mode feedthrough at 9.53125 MHz
.include cells/wurch.spice

vdd avdd 0 {vdd}
vsig src 0 dc 0.9 ac 1 sin(0.9 0.4 9.53125meg)

* clock: one track phase, then held low
.param tfall=50n
vclk1 clkdrv1 0 dc 0 pwl(0 {vdd} {tfall-1n} {vdd} {tfall} 0)
vclk2 clkdrv2 0 dc 0 pwl(0 {vdd} {tfall-1n} {vdd} {tfall} 0)
vclk3 clkdrv3 0 dc 0 pwl(0 {vdd} {tfall-1n} {vdd} {tfall} 0)

* whole circuit
rsig1 src in1 50
rclk1 clkdrv1 clk1 200
vvcm1 vcmsrc1 0 0.9
rvcm1 vcmsrc1 vcm1 1k
ibias1 avdd ibias1 10u
ribias1 avdd ibias1 10meg
x1 avdd 0 in1 vcm1 ibias1 clk1 out1 wurch
xdac1 out1 0 sky130_fd_pr__cap_mim_m3_1 w=22.36 l=22.36

* sampler alone, cancelling input on mid-rail through the copy's output resistance
rsig2 src in2 50
rclk2 clkdrv2 clk2 200
vmid midsrc 0 {vdd/2}
rmid midsrc mid 300
x2clock avdd 0 clk2 phi2 phib2 wurch_clock
x2gates avdd 0 in2 mid mid phi2 phib2 hold2 wurch_gates
x2wires avdd 0 in2 hold2 mid mid phi2 phib2 out2 wurch_wires
x2buffer avdd 0 hold2 out2 ibuf2 wurch_buffer
ibuf2 ibuf2 0 20u
xdac2 out2 0 sky130_fd_pr__cap_mim_m3_1 w=22.36 l=22.36

* null case: whole circuit on a DC input
vdc3 src3 0 0.9
rsig3 src3 in3 50
rclk3 clkdrv3 clk3 200
vvcm3 vcmsrc3 0 0.9
rvcm3 vcmsrc3 vcm3 1k
ibias3 avdd ibias3 10u
ribias3 avdd ibias3 10meg
x3 avdd 0 in3 vcm3 ibias3 clk3 out3 wurch
xdac3 out3 0 sky130_fd_pr__cap_mim_m3_1 w=22.36 l=22.36

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(in1) v(out1) v(x1.hold) v(x1.inb) v(in2) v(hold2) v(x3.hold)
tran 20p 0.95u
wrdata feedthrough.txt v(in1) v(out1) v(x1.hold) v(x1.inb) v(in2) v(hold2) v(x3.hold)

* small-signal cross-check, clocks at their DC value (low, hold)
ac lin 3 9.43125meg 9.63125meg
let ratio = v(x1.hold)/v(in1)
let feedthrough_ac_db = db(ratio[1])
echo "feedthrough_ac_db = $&feedthrough_ac_db"
.endc
.end

WURCH hold-mode feedthrough at 9.53125 MHz
.include cells/wurch.spice

vdd avdd 0 {vdd}
vsig src 0 dc 0.9 ac 1 sin(0.9 0.4 9.53125meg)

* clock: one track phase, then held low
.param tfall=50n
vclk clkdrv 0 dc 0 pwl(0 {vdd} {tfall-1n} {vdd} {tfall} 0)

rsig src in 50
rclk clkdrv clk 200
vvcm vcmsrc 0 0.9
rvcm vcmsrc vcm 1k
ibias avdd ibias 10u
ribias avdd ibias 10meg
x1 avdd 0 0 in vcm ibias clk out wurch
xdac out 0 sky130_fd_pr__cap_mim_m3_1 w=22.36 l=22.36

* hold level for the .ac, open during the transient
* Left alone, the floating hold node settles where leakage puts it, below the input range. The
* 1 H choke holds it at the clamp's level and takes only 0.3 fF off the hold node at 9.5 MHz.
vclamp clamplevel 0 0.9
lclamp x1.xcore.hold clampmid 1
rclamp clampmid clamplevel 1e16

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(in) v(out) v(x1.xcore.hold) v(x1.inb)
tran 20p 0.95u
wrdata feedthrough.txt v(in) v(out) v(x1.xcore.hold) v(x1.inb)

* small-signal cross-check, clock at its DC value (low, hold), hold at its level at the end of the transient
let held = v(x1.xcore.hold)[length(v(x1.xcore.hold)) - 1]
echo "feedthrough_ac_hold_v = $&held"
alter vclamp dc = $&held
alter rclamp = 1
ac lin 3 9.43125meg 9.63125meg
let ratio = v(x1.xcore.hold)/v(in)
let feedthrough_ac_db = db(ratio[1])
echo "feedthrough_ac_db = $&feedthrough_ac_db"
.endc
.end

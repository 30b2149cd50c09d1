WURCH hold-mode feedthrough against frequency, with and without cancellation
.include cells/wurch.spice

vdd avdd 0 {vdd}

* whole circuit, clk low (hold)
vsig1 src1 0 dc 0.9 ac 1
rsig1 src1 in1 50
vclk1 clkdrv1 0 0
rclk1 clkdrv1 clk1 200
vvcm1 vcmsrc1 0 0.9
rvcm1 vcmsrc1 vcm1 1k
ibias1 avdd ibias1 10u
ribias1 avdd ibias1 10meg
x1 avdd 0 0 in1 vcm1 ibias1 clk1 out1 wurch
xdac1 out1 0 sky130_fd_pr__cap_mim_m3_1 w=22.36 l=22.36

* core alone, cancelling input on mid-rail through the copy's output resistance
vsig2 src2 0 dc 0.9 ac 1
rsig2 src2 in2 50
vclk2 clkdrv2 0 0
rclk2 clkdrv2 clk2 200
vmid midsrc 0 {vdd/2}
rmid midsrc mid 300
ibuf2 ibuf2 0 40u
icascode2 icascode2 0 120u
x2 avdd 0 0 in2 mid mid clk2 ibuf2 icascode2 out2 wurch_core
xdac2 out2 0 sky130_fd_pr__cap_mim_m3_1 w=22.36 l=22.36

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(in1) v(x1.xcore.hold) v(in2) v(x2.hold)

ac dec 10 100k 10meg
let cancelled_db = db(v(x1.xcore.hold)/v(in1))
let uncancelled_db = db(v(x2.hold)/v(in2))
wrdata feedthrough_sweep.txt cancelled_db uncancelled_db

ac lin 3 9.43125meg 9.63125meg
let cancelled_db = db(v(x1.xcore.hold)/v(in1))
let uncancelled_db = db(v(x2.hold)/v(in2))
let feedthrough_ac_9m5_db = cancelled_db[1]
let feedthrough_ac_nocancel_9m5_db = uncancelled_db[1]
echo "feedthrough_ac_9m5_db = $&feedthrough_ac_9m5_db"
echo "feedthrough_ac_nocancel_9m5_db = $&feedthrough_ac_nocancel_9m5_db"
.endc
.end

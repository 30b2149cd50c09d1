WURCH on-resistance of a 1.8 V transmission gate against the sampling gate
.include cells/wurch.spice

vdd avdd 0 {vdd}

* both gates pass 1 mV from high to their own low node, which follows high
vhigh high 0 0.9
vlow1v8 low1v8 high -1m
vlow5v low5v high -1m

* 1.8 V devices at the sampling gate's widths, gates at the most that they may take
vgate1v8 gate1v8 0 1.8
xn1v8 low1v8 gate1v8 high 0 sky130_fd_pr__nfet_01v8 w=60 l=0.15 nf=10 ad=8.7 as=10.44 pd=62.9 ps=75.48
xp1v8 low1v8 0 high gate1v8 sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* the sampling gate's 5 V devices, as drawn in wurch_gates
xn5v low5v avdd high 0 sky130_fd_pr__nfet_g5v0d10v5 w=60 l=0.5 nf=10 ad=8.7 as=10.44 pd=62.9 ps=75.48
xp5v low5v 0 high avdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

.control
set num_threads=1

* swept past both ends, so that find at 0.5 and 1.3 V stays inside the sweep
dc vhigh 0.4 1.4 5m
let ron_1v8 = 1m/abs(i(vlow1v8))
let ron_5v = 1m/abs(i(vlow5v))

meas dc ron_1v8_0v5_ohm find ron_1v8 at=0.5
meas dc ron_1v8_0v9_ohm find ron_1v8 at=0.9
meas dc ron_1v8_1v3_ohm find ron_1v8 at=1.3
meas dc ron_5v_0v5_ohm find ron_5v at=0.5
meas dc ron_5v_0v9_ohm find ron_5v at=0.9
meas dc ron_5v_1v3_ohm find ron_5v at=1.3

* meas prints a maximum with its place, which the datasheet's reader refuses, so each is echoed alone
meas dc ron_1v8_largest max ron_1v8 from=0.5 to=1.3
meas dc ron_5v_largest max ron_5v from=0.5 to=1.3
echo "ron_1v8_max_ohm = $&ron_1v8_largest"
echo "ron_5v_max_ohm = $&ron_5v_largest"
.endc
.end

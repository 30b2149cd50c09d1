WURCH core alone, small-signal track bandwidth from a 50 ohm source to out
.include cells/wurch_core.spice

vdd avdd 0 {vdd}
vsig src 0 dc 0.9 ac 1
rsig src in 50

* copies held at their level through the copy's output resistance
vcopy copysrc 0 {vdd/2}
rinb copysrc inb 300
rinbt copysrc inbt 300

* clock high (track) through 200 ohm, buffer sinks of 40 and 120 uA
vclk clkdrv 0 {vdd}
rclk clkdrv clk 200
ibuf ibuf 0 40u
icascode icascode 0 120u
xdac out 0 sky130_fd_pr__cap_mim_m3_1 w=22.36 l=22.36

x1 avdd 0 0 in inb inbt clk ibuf icascode out wurch_core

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

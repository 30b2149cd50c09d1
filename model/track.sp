WURCH model block run: tracking, buffer and hold capacitance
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

* phase lag from the source to hold at 10 MHz, and the copy's level, in track
foreach level 0.3 0.4 0.5 0.6 0.7 0.8 0.9 1.0 1.1 1.2 1.3 1.4 1.5
  alter vsig dc=$level
  op
  let inb_level = v(x1.inb)
  set inb_level = $&inb_level
  ac lin 1 10meg 10meg
  let lag = -cph(v(x1.xcore.hold)/v(src))
  echo "track_point $level $&lag $inb_level"
  destroy all
end

* input capacitance at 1 MHz in track and in hold, whose difference is the hold capacitance
alter vsig dc=0.9
ac lin 1 1meg 1meg
let admittance = (v(src)-v(in))/50/v(in)
let input_c = imag(admittance)/(2*pi*1meg)
echo "input_capacitance track $&input_c"
destroy all
alter vclk dc=0
ac lin 1 1meg 1meg
let admittance = (v(src)-v(in))/50/v(in)
let input_c = imag(admittance)/(2*pi*1meg)
echo "input_capacitance hold $&input_c"
.endc
.end

WURCH supply current and track bandwidth against the bias current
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
save i(vdd) v(out)

* one bias current a pass, clk held high (track)
* Each measure is named after its pass, because meas prints every result and a name printed
* twice with two values is refused by the datasheet's reader.
compose currents values 5u 7.5u 10u 12.5u 15u 20u
let index = 0
foreach label 5 7p5 10 12p5 15 20
  let current = currents[index]
  alter ibias dc = $&current

  * supply current from a transient, because a failed operating point would pass unseen in op
  tran 1n 1u
  meas tran supply_{$label} avg i(vdd) from=0.5u to=1u
  let idd = -supply_{$label}*1e3
  echo "idd_{$label}ua_ma = $&idd"

  * track bandwidth, source to out
  ac dec 50 1meg 5g
  let gain = db(v(out))
  let corner = gain[0] - 3
  meas ac f3db_{$label} when gain=$&corner fall=1
  let bandwidth = f3db_{$label}/1e6
  echo "f3db_{$label}ua_mhz = $&bandwidth"

  * each pass reads only its own plots, so that a failed measure cannot reuse the last value
  destroy all
  let index = index + 1
end
.endc
.end

WURCH noise of the held sample, hold capacitance and output noise in hold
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
set sqrnoise

* KLU gives wrong .noise results, so the sparse solver is asked for by name
option sparse

* hold capacitance as the input sees it, track less hold
ac lin 1 1meg 1meg
let track_pf = imag(-i(vsig)/v(in))/(2*pi*1meg)*1e12
set track_pf = $&track_pf
alter vclk dc=0
ac lin 1 1meg 1meg
let hold_pf = imag(-i(vsig)/v(in))/(2*pi*1meg)*1e12
let noise_hold_pf = $track_pf - hold_pf
echo "noise_track_pf = $track_pf"
echo "noise_hold_pf = $&noise_hold_pf"
print noise_hold_pf > noise_capacitance.txt

* output noise in hold, every contribution in V^2 to a file for the post script
* With the clock held low the hold node floats to where its leakages balance, near 0.3 V, so
* the buffer's noise is taken at that level.
op
let noise_hold_v = v(x1.xcore.hold)
echo "noise_hold_v = $&noise_hold_v"
noise v(out) vsig dec 20 1k 1g 1
print all > noise_totals.txt
.endc
.end

track path: the core (clock sharpener, gates, hold capacitor and buffer) with ideal copies
.include cells/wurch_core.spice

vdd avdd 0 {vdd}

* clock through 200 ohm with 1 ns edges, high is track
* starts in track, falling edges at 24.5 and 74.5 ns
vclk clks 0 pulse({vdd} 0 24n 1n 1n 24n 50n)
rclk clks clk 200

* input through 50 ohm
vin ins 0 dc 0.9 ac 1
rin ins in 50

* copies of the input near 1.8 V, inverted and true
binb inbs 0 v=2.7-v(ins)
binbt inbts 0 v=0.9+v(ins)
rinb inbs inb 300
rinbt inbts inbt 300

* buffer bias sink and DAC load
ibuf ibuf 0 40u
icascode icascode 0 120u
xdac out 0 sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2

x1 avdd 0 0 in inb inbt clk ibuf icascode out wurch_core

.control
set num_threads=1
save avdd x1.phi x1.phib x1.hold in out vdd#branch
option reltol=1e-5 vntol=1e-7 abstol=1e-13

op
let vsupply = v(avdd)
let v90 = 0.9*vsupply
let v50 = 0.5*vsupply
let v10 = 0.1*vsupply
set vsupply = $&vsupply
set v90 = $&v90
set v50 = $&v50
set v10 = $&v10

* edges and currents at mid-scale, second hold edge
tran 5p 100n 0 10p
meas tran phi_fall_s trig v(x1.phi) val=$v90 fall=2 targ v(x1.phi) val=$v10 fall=2
meas tran phi_mid when v(x1.phi)=$v50 fall=2
meas tran phib_mid when v(x1.phib)=$v50 rise=2
meas tran core_i avg vdd#branch from=50n to=100n
meas tran hold_mid find v(x1.hold) at=79.5n
meas tran in_mid find v(in) at=79.5n
let phi_fall_ns = phi_fall_s*1e9
let skew_ps = (phib_mid-phi_mid)*1e12
let core_idd_ma = -core_i*1e3
let pedestal_0v9_mv = (hold_mid-in_mid)*1e3
print phi_fall_ns skew_ps core_idd_ma pedestal_0v9_mv

* pedestal 5 ns after the edge, out just before the next track edge
alter vin dc=0.5
tran 5p 100n 0 10p
meas tran hold_low find v(x1.hold) at=79.5n
meas tran in_low find v(in) at=79.5n
meas tran out_at_0v5 find v(out) at=99n
let pedestal_0v5_mv = (hold_low-in_low)*1e3
print pedestal_0v5_mv

alter vin dc=1.3
tran 5p 100n 0 10p
meas tran hold_high find v(x1.hold) at=79.5n
meas tran in_high find v(in) at=79.5n
meas tran out_at_1v3 find v(out) at=99n
let pedestal_1v3_mv = (hold_high-in_high)*1e3
print pedestal_1v3_mv

* droop after one edge, clock then held low, in at 1.3 V
* least-squares slope over 5 to 24 ns after the edge, negative when hold falls
alter @vclk[pulse] = [ $vsupply 0 24n 1n 1n 1 2 ]
tran 5p 50n 0 10p
let tc = time-39e-9
let vc = v(x1.hold)-v(in)
let tv = tc*vc
let tt = tc*tc
meas tran mean_t avg tc from=29.5n to=48.5n
meas tran mean_v avg vc from=29.5n to=48.5n
meas tran mean_tv avg tv from=29.5n to=48.5n
meas tran mean_tt avg tt from=29.5n to=48.5n
let droop_slope_uv_per_ns = (mean_tv-mean_t*mean_v)/(mean_tt-mean_t*mean_t)*1e-3
let droop_uv_per_ns = abs(droop_slope_uv_per_ns)
print droop_slope_uv_per_ns droop_uv_per_ns

* track bandwidth from the source to out, clock held high, lowest over the range
alter @vclk[pulse] = [ $vsupply $vsupply 24n 1n 1n 24n 50n ]
alter vin dc=0.5
ac dec 40 1meg 10g
meas ac gain_dc find vdb(out) at=1meg
meas ac f3db when vdb(out)={gain_dc-3} fall=1
let f3db_0v5_mhz = f3db/1e6
set f3db_0v5 = $&f3db_0v5_mhz
alter vin dc=0.9
ac dec 40 1meg 10g
meas ac gain_dc find vdb(out) at=1meg
meas ac f3db when vdb(out)={gain_dc-3} fall=1
let f3db_0v9_mhz = f3db/1e6
set f3db_0v9 = $&f3db_0v9_mhz
alter vin dc=1.3
ac dec 40 1meg 10g
meas ac gain_dc find vdb(out) at=1meg
meas ac f3db when vdb(out)={gain_dc-3} fall=1
let f3db_1v3_mhz = f3db/1e6
let f3db_0v5_mhz = $f3db_0v5
let f3db_0v9_mhz = $f3db_0v9
let f3db_mhz = f3db_0v5_mhz
if f3db_0v9_mhz < f3db_mhz
  let f3db_mhz = f3db_0v9_mhz
end
if f3db_1v3_mhz < f3db_mhz
  let f3db_mhz = f3db_1v3_mhz
end
print f3db_0v5_mhz f3db_0v9_mhz f3db_1v3_mhz f3db_mhz
.endc
.end

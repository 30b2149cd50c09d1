copy chain gain and phase

* supplies
vdd avdd 0 {vdd}
vaux aux 0 {vdd}

* reference current, and the buffer's own diodes on the buffer legs
iref aux ibias 10u
rref aux ibias 10meg
vbuffer aux buffer_top 0
xbuffer_diode ibuf ibuf buffer_top aux sky130_fd_pr__pfet_g5v0d10v5 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xcascode_diode icascode icascode aux aux sky130_fd_pr__pfet_g5v0d10v5 w=60 l=1 nf=6 ad=8.7 as=11.6 pd=61.74 ps=82.32

* input from 50 ohm, reference gate
vsource source 0 dc 0.9 ac 1 sin(0.9 0.4 9.53125meg)
rsource source in 50
vcm vcm 0 0.9

* chain
xchain avdd 0 0 in vcm ibias ibuf icascode inbt inb wurch_chain

* cancelling and dummy gates with their wiring
cinb inb 0 150f
cinbt inbt 0 150f

.control
set num_threads=1
save in inb inbt xchain.condition1_p xchain.xcondition1.drain_n xchain.xcondition2.drain_n vdd#branch vbuffer#branch @m.xchain.xinvert.xtail_in.msky130_fd_pr__pfet_g5v0d10v5[id] @m.xchain.xinvert.xmake_n.msky130_fd_pr__pfet_g5v0d10v5[id] @m.xchain.xinvert.xtake_n.msky130_fd_pr__nfet_g5v0d10v5[id] @m.xchain.xcondition1.xtail_p.msky130_fd_pr__pfet_g5v0d10v5[id] @m.xchain.xcondition1.xmake_p.msky130_fd_pr__pfet_g5v0d10v5[id] @m.xchain.xcondition1.xtake_p.msky130_fd_pr__nfet_g5v0d10v5[id] @m.xchain.xcondition2.xtail_p.msky130_fd_pr__nfet_g5v0d10v5[id] @m.xchain.xcondition2.xmake_p.msky130_fd_pr__nfet_g5v0d10v5[id] @m.xchain.xcondition2.xgive_p.msky130_fd_pr__pfet_g5v0d10v5[id]

op
let inb_dc_v = v(inb)

* load currents, pair current plus make-up, each stage's inb side
let invert_load_ua = (abs(@m.xchain.xinvert.xtail_in.msky130_fd_pr__pfet_g5v0d10v5[id]) + abs(@m.xchain.xinvert.xmake_n.msky130_fd_pr__pfet_g5v0d10v5[id]) - abs(@m.xchain.xinvert.xtake_n.msky130_fd_pr__nfet_g5v0d10v5[id]))*1e6
let first_load_ua = (abs(@m.xchain.xcondition1.xtail_p.msky130_fd_pr__pfet_g5v0d10v5[id]) + abs(@m.xchain.xcondition1.xmake_p.msky130_fd_pr__pfet_g5v0d10v5[id]) - abs(@m.xchain.xcondition1.xtake_p.msky130_fd_pr__nfet_g5v0d10v5[id]))*1e6
let second_load_ua = (abs(@m.xchain.xcondition2.xtail_p.msky130_fd_pr__nfet_g5v0d10v5[id]) + abs(@m.xchain.xcondition2.xmake_p.msky130_fd_pr__nfet_g5v0d10v5[id]) - abs(@m.xchain.xcondition2.xgive_p.msky130_fd_pr__pfet_g5v0d10v5[id]))*1e6
let invert_tail_ua = abs(@m.xchain.xinvert.xtail_in.msky130_fd_pr__pfet_g5v0d10v5[id])*1e6
print invert_load_ua first_load_ua second_load_ua invert_tail_ua
let inbt_dc_v = v(inbt)
let ibuf_ua = i(vbuffer)*1e6
print inb_dc_v inbt_dc_v ibuf_ua

* small signal at the tone
ac lin 1 9.53125meg 9.53125meg
let ratio = v(inb)/v(in)
let copy_gain_db = db(ratio)
let phase = cph(ratio)*180/pi - 180
let copy_phase_deg = phase - 360*floor((phase + 180)/360)
let copy_delay_ns = -copy_phase_deg/360/9.53125e6*1e9
let follower_gain_p = mag(v(xchain.condition1_p)/v(xchain.xcondition1.drain_n))
let follower_gain_n = mag(v(inbt)/v(xchain.xcondition2.drain_n))
let ibuf_ripple_na = mag(i(vbuffer)/v(in))*0.4*1e9
print copy_gain_db copy_phase_deg copy_delay_ns follower_gain_p follower_gain_n ibuf_ripple_na

* full scale, last of four periods
tran 0.1n 420n 0 0.2n
fourier 9.53125meg v(inb) v(in)
let copy_gain_tran_db = db(fourier11[1][1]/fourier12[1][1])
let phase = fourier11[2][1] - fourier12[2][1] - 180
let copy_phase_tran_deg = phase - 360*floor((phase + 180)/360)
meas tran chain_current avg vdd#branch from=315n to=420n
let chain_idd_ma = -chain_current*1e3
let gain = 10^(copy_gain_tran_db/20)
let angle = copy_phase_tran_deg*pi/180
let copy_depth_db = db(sqrt((1 - gain*cos(angle))^2 + (gain*sin(angle))^2))
print copy_gain_tran_db copy_phase_tran_deg copy_depth_db chain_idd_ma
.endc
.end

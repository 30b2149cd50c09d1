copy chain headroom over the input range
.include cells/wurch_bias.spice
.include cells/wurch_invert.spice
.include cells/wurch_condition_p.spice
.include cells/wurch_condition_n.spice

* supplies, reference and buffer legs
vdd avdd 0 {vdd}
vaux aux 0 {vdd}
iref aux ibias 10u
rref aux ibias 10meg
xbuffer_diode ibuf ibuf aux aux sky130_fd_pr__pfet_g5v0d10v5 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xcascode_diode icascode icascode aux aux sky130_fd_pr__pfet_g5v0d10v5 w=60 l=1 nf=6 ad=8.7 as=11.6 pd=61.74 ps=82.32

* input and reference gate
vsource source 0 0.9
rsource source in 50
vcm vcm 0 0.9

* chain
xbias avdd 0 0 ibias ibuf icascode invert_bias cascode_in cascode_ref condition_pbias condition_nbias wurch_bias
xinvert avdd 0 in vcm invert_bias cascode_in cascode_ref invert_p invert_n wurch_invert
xfirst avdd 0 invert_p invert_n condition_pbias first_p first_n wurch_condition_p
xsecond avdd 0 first_p first_n condition_nbias inbt inb wurch_condition_n
cinb inb 0 150f
cinbt inbt 0 150f

.control
set num_threads=1

* every transistor of the chain; one left off these lists goes unchecked
set nmos = ( xbias.xreference xbias.xinvert_sink xbias.xcascode_in_sink xbias.xcascode_ref_sink xbias.xcondition_sink xbias.xcondition_ndiode xbias.xbuffer_a xbias.xbuffer_b xbias.xcascode_sink xsecond.xtail_p xsecond.xtail_n xsecond.xpair_p xsecond.xpair_n xsecond.xfollower_p xsecond.xfollower_n xsecond.xsink_p xsecond.xsink_n )
set pmos = ( xbias.xinvert_diode xbias.xcascode_in_diode xbias.xcascode_ref_diode xbias.xcondition_diode xbias.xcondition_copy xinvert.xtail_in xinvert.xtail_ref xinvert.xcascode_in xinvert.xcascode_ref xinvert.xpair_in xinvert.xpair_ref xfirst.xtail_p xfirst.xtail_n xfirst.xpair_p xfirst.xpair_n xfirst.xfollower_p xfirst.xfollower_n xfirst.xsource_p xfirst.xsource_n )

* device quantities must be saved before the sweep
save inb inbt
foreach device $nmos
  save @m.{$device}.msky130_fd_pr__nfet_g5v0d10v5[vds] @m.{$device}.msky130_fd_pr__nfet_g5v0d10v5[vdsat]
end
foreach device $pmos
  save @m.{$device}.msky130_fd_pr__pfet_g5v0d10v5[vds] @m.{$device}.msky130_fd_pr__pfet_g5v0d10v5[vdsat]
end

dc vsource 0.5 1.3 0.02

let headroom_min_v = 10
set worst = none
foreach device $nmos
  let margin = vecmin(abs(@m.{$device}.msky130_fd_pr__nfet_g5v0d10v5[vds]) - abs(@m.{$device}.msky130_fd_pr__nfet_g5v0d10v5[vdsat]))
  echo "$device $&margin"
  if margin < headroom_min_v
    let headroom_min_v = margin
    set worst = $device
  end
end
foreach device $pmos
  let margin = vecmin(abs(@m.{$device}.msky130_fd_pr__pfet_g5v0d10v5[vds]) - abs(@m.{$device}.msky130_fd_pr__pfet_g5v0d10v5[vdsat]))
  echo "$device $&margin"
  if margin < headroom_min_v
    let headroom_min_v = margin
    set worst = $device
  end
end
let inb_min_v = vecmin(inb)
let inb_max_v = vecmax(inb)
print headroom_min_v inb_min_v inb_max_v
echo "worst device: $worst"
.endc
.end

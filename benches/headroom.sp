copy chain headroom over the input range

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
xchain avdd 0 0 in vcm ibias ibuf icascode inbt inb wurch_chain
cinb inb 0 150f
cinbt inbt 0 150f

.control
set num_threads=1

* every transistor of the chain; one left off these lists goes unchecked
set nmos = ( xchain.xgm.xline xchain.xgm.xmirror xchain.xgm.xmirror_cascode xchain.xgm.xlow_line xchain.xgm.xpstack_sink xchain.xgm.xnstack_top xchain.xgm.xnstack_bottom xchain.xbias.xreference xchain.xbias.xcascode_in_sink xchain.xbias.xcascode_ref_sink xchain.xbias.xcondition_sink xchain.xbias.xinvert_sink xchain.xbias.xcondition_ndiode xchain.xbias.xcondition_tail_sink xchain.xbias.xinvert_comp_pull xchain.xbias.xcondition_comp_pull xchain.xbias.xcondition_ntail_diode xchain.xbias.xcondition_give_sink xchain.xbias.xcondition_ncomp_take xchain.xbias.xcondition_ncomp_diode xchain.xbias.xsink_cascode_top xchain.xbias.xsink_cascode_bottom xchain.xbias.xcomp_cascode_sink xchain.xbias.xbuffer_sink xchain.xbias.xcascode_sink xchain.xinvert.xtake_n xchain.xinvert.xtake_p xchain.xcondition1.xtake_p xchain.xcondition1.xtake_n xchain.xcondition2.xtail_p xchain.xcondition2.xtail_n xchain.xcondition2.xpair_p xchain.xcondition2.xpair_n xchain.xcondition2.xmake_p xchain.xcondition2.xmake_cascode_p xchain.xcondition2.xmake_n xchain.xcondition2.xmake_cascode_n xchain.xcondition2.xfollower_p xchain.xcondition2.xfollower_n xchain.xcondition2.xsink_p xchain.xcondition2.xsink_n )
set pmos = ( xchain.xgm.xdiode xchain.xgm.xwide xchain.xgm.xwide_cascode xchain.xgm.xlow_source xchain.xgm.xpstack_top xchain.xgm.xpstack_bottom xchain.xgm.xnstack_source xchain.xbias.xinvert_diode xchain.xbias.xcascode_in_diode xchain.xbias.xcascode_ref_diode xchain.xbias.xcondition_diode xchain.xbias.xcondition_copy xchain.xbias.xcondition_tail_diode xchain.xbias.xinvert_comp_take xchain.xbias.xinvert_comp_diode xchain.xbias.xcondition_comp_take xchain.xbias.xcondition_comp_diode xchain.xbias.xcondition_ntail_source xchain.xbias.xcondition_give_diode xchain.xbias.xcondition_ncomp_give xchain.xbias.xsink_cascode_source xchain.xbias.xcomp_cascode_top xchain.xbias.xcomp_cascode_bottom xchain.xinvert.xtail_in xchain.xinvert.xcascode_in xchain.xinvert.xtail_ref xchain.xinvert.xcascode_ref xchain.xinvert.xpair_in xchain.xinvert.xpair_ref xchain.xinvert.xmake_n xchain.xinvert.xmake_cascode_n xchain.xinvert.xmake_p xchain.xinvert.xmake_cascode_p xchain.xcondition1.xtail_p xchain.xcondition1.xtail_n xchain.xcondition1.xpair_p xchain.xcondition1.xpair_n xchain.xcondition1.xmake_p xchain.xcondition1.xmake_cascode_p xchain.xcondition1.xmake_n xchain.xcondition1.xmake_cascode_n xchain.xcondition1.xfollower_p xchain.xcondition1.xfollower_n xchain.xcondition1.xsource_p xchain.xcondition1.xsource_n xchain.xcondition2.xgive_p xchain.xcondition2.xgive_n )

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

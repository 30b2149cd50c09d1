WURCH copy bias start-up: the constant-gm cell from a supply ramp and from pd falling
.include cells/wurch_chain.spice

* circuit 1: avdd and the reference current ramp from zero in 1 us, pd low
vramp avdd1 0 pwl(0 0 1u {vdd})
iref1 avdd1 ibias1 pwl(0 0 1u 10u)
rref1 avdd1 ibias1 10meg
xgm1 avdd1 0 0 gm_n1 gm_low1 wurch_gm
xbias1 avdd1 0 0 ibias1 gm_n1 ibuf1 icascode1 invert_bias1 invert_comp1 cascode_in1 cascode_ref1 comp_cascode1
+ condition_tail1 condition_comp1 condition_pbias1 condition_nbias1 condition_ntail1 condition_give1 condition_ncomp1
+ sink_cascode1 wurch_bias
xbuffer1 ibuf1 ibuf1 avdd1 avdd1 sky130_fd_pr__pfet_g5v0d10v5 w=20 l=1
xcascode1 icascode1 icascode1 avdd1 avdd1 sky130_fd_pr__pfet_g5v0d10v5 w=60 l=1 nf=6

* circuit 2: avdd up, starts from its operating point in power-down, pd falls at 1 us
vdd avdd 0 {vdd}
vpd pd2 0 pwl(0 {vdd} 1u {vdd} 1.001u 0)
iref2 avdd ibias2 10u
rref2 avdd ibias2 10meg
xgm2 avdd 0 pd2 gm_n2 gm_low2 wurch_gm
xbias2 avdd 0 pd2 ibias2 gm_n2 ibuf2 icascode2 invert_bias2 invert_comp2 cascode_in2 cascode_ref2 comp_cascode2
+ condition_tail2 condition_comp2 condition_pbias2 condition_nbias2 condition_ntail2 condition_give2 condition_ncomp2
+ sink_cascode2 wurch_bias
xbuffer2 ibuf2 ibuf2 avdd avdd sky130_fd_pr__pfet_g5v0d10v5 w=20 l=1
xcascode2 icascode2 icascode2 avdd avdd sky130_fd_pr__pfet_g5v0d10v5 w=60 l=1 nf=6

* circuit 3 never sleeps, and a unit resistor of the chain beside it
vunit unit 0 1
xunit unit 0 0 sky130_fd_pr__res_high_po w=1.41 l=3.3
iref3 avdd ibias3 10u
rref3 avdd ibias3 10meg
xgm3 avdd 0 0 gm_n3 gm_low3 wurch_gm
xbias3 avdd 0 0 ibias3 gm_n3 ibuf3 icascode3 invert_bias3 invert_comp3 cascode_in3 cascode_ref3 comp_cascode3
+ condition_tail3 condition_comp3 condition_pbias3 condition_nbias3 condition_ntail3 condition_give3 condition_ncomp3
+ sink_cascode3 wurch_bias
xbuffer3 ibuf3 ibuf3 avdd avdd sky130_fd_pr__pfet_g5v0d10v5 w=20 l=1
xcascode3 icascode3 icascode3 avdd avdd sky130_fd_pr__pfet_g5v0d10v5 w=60 l=1 nf=6

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save vunit#branch @m.xgm3.xdiode.msky130_fd_pr__pfet_g5v0d10v5[gm] v(avdd1) v(pd2) @m.xgm1.xdiode.msky130_fd_pr__pfet_g5v0d10v5[id] @m.xgm2.xdiode.msky130_fd_pr__pfet_g5v0d10v5[id] @m.xgm3.xdiode.msky130_fd_pr__pfet_g5v0d10v5[id]
op
let gm_cell_gm_r = @m.xgm3.xdiode.msky130_fd_pr__pfet_g5v0d10v5[gm]/abs(i(vunit))
print gm_cell_gm_r
tran 1n 4u

* the cell's current against the cell that never slept, each start timed to its last exit from 1 %
let cell1 = abs(@m.xgm1.xdiode.msky130_fd_pr__pfet_g5v0d10v5[id])
let cell2 = abs(@m.xgm2.xdiode.msky130_fd_pr__pfet_g5v0d10v5[id])
let cell3 = abs(@m.xgm3.xdiode.msky130_fd_pr__pfet_g5v0d10v5[id])
let error1 = abs(cell1/cell3 - 1)
let error2 = abs(cell2/cell3 - 1)
meas tran settled1 when error1=0.01 fall=last
meas tran settled2 when error2=0.01 fall=last
meas tran cell_pd_high find cell2 at=0.9u
let gm_cell_ua = cell3[length(cell3)-1]*1e6
let gm_ramp_error_pct = error1[length(error1)-1]*100
let gm_pd_error_pct = error2[length(error2)-1]*100
let gm_ramp_start_us = settled1*1e6
let gm_pd_start_us = (settled2 - 1.001u)*1e6
let gm_pd_high_na = cell_pd_high*1e9
let gm_start_us = max(gm_ramp_start_us, gm_pd_start_us)
wrdata gm_startup.txt v(avdd1) v(pd2) cell1 cell2 cell3
print gm_cell_ua gm_pd_high_na gm_ramp_error_pct gm_pd_error_pct gm_ramp_start_us gm_pd_start_us gm_start_us
.endc
.end

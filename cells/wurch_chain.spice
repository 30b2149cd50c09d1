.subckt wurch_chain avdd avss pd in vcm ibias ibuf icascode inbt inb

xgm avdd avss pd gm_n gm_low wurch_gm
xbias avdd avss pd ibias gm_n ibuf icascode invert_bias invert_comp cascode_in cascode_ref comp_cascode
+ condition_tail condition_comp condition_pbias condition_nbias condition_ntail condition_give condition_ncomp sink_cascode wurch_bias

* inverted copy of in: the n outputs carry -in, the p outputs +in
xinvert avdd avss in vcm gm_low invert_bias invert_comp cascode_in cascode_ref comp_cascode invert_p invert_n wurch_invert
xcondition1 avdd avss invert_p invert_n gm_low condition_tail condition_comp comp_cascode condition_pbias
+ condition1_p condition1_n wurch_condition_p
xcondition2 avdd avss condition1_p condition1_n condition_give condition_ntail condition_ncomp sink_cascode condition_nbias
+ inbt inb wurch_condition_n
.ends

* wurch: track-and-hold with active feedthrough cancellation
.subckt wurch avdd avss in vcm ibias clk out

xbias avdd avss ibias ibuf invert_bias cascode_in cascode_ref condition_pbias condition_nbias wurch_bias

* inverted copy of in: the n outputs carry -in, the p outputs +in
xinvert avdd avss in vcm invert_bias cascode_in cascode_ref invert_p invert_n wurch_invert
xcondition1 avdd avss invert_p invert_n condition_pbias condition1_p condition1_n wurch_condition_p
xcondition2 avdd avss condition1_p condition1_n condition_nbias inbt inb wurch_condition_n

* sampler
xclock avdd avss clk phi phib wurch_clock
xgates avdd avss in inb inbt phi phib hold wurch_gates
xbuffer avdd avss hold out ibuf wurch_buffer
xwires avdd avss in hold inb inbt phi phib out wurch_wires
.ends

* wurch: track-and-hold with active feedthrough cancellation
.subckt wurch avdd avss pd in vcm ibias clk out

xbias avdd avss pd ibias ibuf icascode invert_bias cascode_in cascode_ref condition_pbias condition_nbias wurch_bias

* inverted copy of in: the n outputs carry -in, the p outputs +in
xinvert avdd avss in vcm invert_bias cascode_in cascode_ref invert_p invert_n wurch_invert
xcondition1 avdd avss invert_p invert_n condition_pbias condition1_p condition1_n wurch_condition_p
xcondition2 avdd avss condition1_p condition1_n condition_nbias inbt inb wurch_condition_n

* sampler: gates, clock sharpener, hold capacitor and buffer
xcore avdd avss pd in inb inbt clk ibuf icascode out wurch_core
xwires avdd avss in inb inbt out wurch_wires
.ends

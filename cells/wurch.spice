* wurch: track-and-hold with active feedthrough cancellation
.subckt wurch avdd avss pd in vcm ibias clk out

* copy chain and bias
xchain avdd avss pd in vcm ibias ibuf icascode inbt inb wurch_chain

* sampler: gates, clock sharpener, hold capacitor and buffer
xcore avdd avss pd in inb inbt clk ibuf icascode out wurch_core
xwires avdd avss in inb inbt out wurch_wires
.ends

.subckt wurch_core avdd avss pd in inb inbt clk ibuf icascode out
xclock avdd avss pd clk phi phib wurch_clock
xgates avdd avss in inb inbt phi phib hold wurch_gates
xbuffer avdd avss pd hold out ibuf icascode wurch_buffer
.ends

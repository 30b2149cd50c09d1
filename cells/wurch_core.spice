.subckt wurch_core avdd avss in inb inbt clk ibuf icascode out
xclock avdd avss clk phi phib wurch_clock
xgates avdd avss in inb inbt phi phib hold wurch_gates
xbuffer avdd avss hold out ibuf icascode wurch_buffer
.ends

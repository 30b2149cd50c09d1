.subckt wurch_core avdd avss in inb inbt clk ibuf out
xclock avdd avss clk phi phib wurch_clock
xgates avdd avss in inb inbt phi phib hold wurch_gates
xbuffer avdd avss hold out ibuf wurch_buffer
.ends

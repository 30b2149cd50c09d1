WURCH model block run: couplings of the off gates and the copy
.include cells/wurch.spice

vdd avdd 0 {vdd}
vtone tone 0 dc 0.9 sin(0.9 0.4 9.53125meg)
vquiet quiet 0 0.9
vvcm vcmsrc 0 0.9

* one track phase, then held low
.param tfall=50n
vclk clkdrv 0 dc 0 pwl(0 {vdd} {tfall-1n} {vdd} {tfall} 0)

* cancelling path: the copy carries the tone, the sampler's input is still
rcopy_c tone copy_c 50
rin_c quiet in_c 50
rclk_c clkdrv clk_c 200
rvcm_c vcmsrc vcm_c 1k
ibias_c avdd ibias_c 10u
ribias_c avdd ibias_c 10meg
xchain_c avdd 0 0 copy_c vcm_c ibias_c ibuf_c icascode_c inbt_c inb_c wurch_chain
xcore_c avdd 0 0 in_c inb_c inbt_c clk_c ibuf_c icascode_c out_c wurch_core
xwires_c avdd 0 in_c inb_c inbt_c out_c wurch_wires
xdac_c out_c 0 sky130_fd_pr__cap_mim_m3_1 w=22.36 l=22.36

* sampling path: the sampler's input carries the tone, the copy is still
rcopy_s quiet copy_s 50
rin_s tone in_s 50
rclk_s clkdrv clk_s 200
rvcm_s vcmsrc vcm_s 1k
ibias_s avdd ibias_s 10u
ribias_s avdd ibias_s 10meg
xchain_s avdd 0 0 copy_s vcm_s ibias_s ibuf_s icascode_s inbt_s inb_s wurch_chain
xcore_s avdd 0 0 in_s inb_s inbt_s clk_s ibuf_s icascode_s out_s wurch_core
xwires_s avdd 0 in_s inb_s inbt_s out_s wurch_wires
xdac_s out_s 0 sky130_fd_pr__cap_mim_m3_1 w=22.36 l=22.36

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(copy_c) v(inb_c) v(xcore_c.hold) v(in_s) v(xcore_s.hold)
tran 20p 0.95u
wrdata coupling.txt v(copy_c) v(inb_c) v(xcore_c.hold) v(in_s) v(xcore_s.hold)
.endc
.end

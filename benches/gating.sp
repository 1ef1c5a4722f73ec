agamo clock driver gating: ck into the core's ck load while pd is released, raised and released again
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../circuits/clkdrv.sp
.param vdd=1.8 dvdd=1.8

* supplies
vvdda vdda 0 {vdd}
vdvdd dvdd 0 {dvdd}

* 40 MHz clock and pd, each through a kit buffer on dvdd
* pd moves in the middle of clk's low half, 6.25 ns before a rising edge, so that no period is cut:
* high for the first 2 periods, low for 20, high for 10, low for 10
vclk clk_source 0 pulse(0 {dvdd} 10n 100p 100p 12.4n 25n)
rclk clk_source clk_in 100
xclkbuf clk_in 0 0 dvdd dvdd clk sky130_fd_sc_hd__clkbuf_4
vpd pd_source 0 pwl(0 {dvdd} 53.75n {dvdd} 53.85n 0 553.75n 0 553.85n {dvdd} 803.75n {dvdd} 803.85n 0)
rpd pd_source pd_in 100
xpdbuf pd_in 0 0 dvdd dvdd pd sky130_fd_sc_hd__buf_2

* vssa through a source of its own, which reads the driver's ground current
vvssa vssa 0 0
xdut vdda vssa clk pd ck clkdrv

* the core's ck load: the ck gates of its 63 strongarms and its extracted ck wiring
* tail drains at ground, where a decided latch leaves them, and reset drains at vdda, their reset level
xtail 0 ck 0 0 sky130_fd_pr__nfet_01v8 w=0.7 l=0.7 m=63
xreset vdda ck vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 m=252
cwire ck 0 864f

.option klu
.control
set wr_singlescale
save v(clk) v(pd) v(ck) v(vdda) v(dvdd) i(vvdda) i(vvssa)
* steps of 25 ps keep the run near 25 s of CPU, and read the ck edges about 4% slower than 10 ps steps
tran 5p 1055n 0 25p
wrdata gating.txt v(clk) v(pd) v(ck) v(vdda) v(dvdd) i(vvdda) i(vvssa)
rusage time
.endc
.end

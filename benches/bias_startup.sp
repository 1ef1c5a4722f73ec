agamo bias block alone: supply ramp, then power-down release, with the gates of the 63 preamp tails on the tail line
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../circuits/bias.sp
.param vdd=1.8 dvdd=1.8

* supplies
vdda vdda 0 pwl(0 0 10n 0 110n {vdd})
vdvdd dvdd 0 {dvdd}

* power-down from 600 ns to 800 ns, through a kit buffer
vpd pd_source 0 pwl(0 0 600n 0 600.1n {dvdd} 800n {dvdd} 800.1n 0)
rpd pd_source pd_in 100
xpdbuf pd_in 0 0 dvdd dvdd pd sky130_fd_sc_hd__buf_2

xbias vdda 0 pd nbias bias

* tail line load
* the 63 preamp tails, with their drains held by a source that reads the tail-line current at 0.5 V,
* where the pairs put the tail node within 50 mV at every corner, reached along the supply ramp
vtail tail 0 pwl(0 0 10n 0 110n 0.5)
xtails tail nbias 0 0 sky130_fd_pr__nfet_01v8 w=18 l=1 ad=5.22 as=5.22 pd=36.58 ps=36.58 m=63

* tail-line wiring: the capacitance on nbias in the extracted core, and the wire from the bias block
cnbias nbias 0 494f
cnbiaswire nbias 0 20f

.control
set wr_singlescale
save vtail#branch
tran 0.2n 1300n 0 0.2n
wrdata bias_startup.txt i(vtail)
rusage time
.endc
.end

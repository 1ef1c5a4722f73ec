agamo bias start-up: supply ramp, then power-down release, with the 63 preamp tails on the tail line
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../circuits/ladder.sp
.include ../circuits/preamp.sp
.include ../circuits/bias.sp
.include preamp_row.sp
.param vdd=1.8 dvdd=1.8

* supplies
* the preamps draw through a source of their own, which reads the tail-line current
vdda vdda 0 pwl(0 0 10n 0 110n {vdd})
vpre vpre 0 pwl(0 0 10n 0 110n {vdd})
vdvdd dvdd 0 {dvdd}

* references and input through 50 ohm
vrefp refp_source 0 1.3
vrefn refn_source 0 0.8
rrefp refp_source refp 50
rrefn refn_source refn 50
vvin vin_source 0 1.054
rvin vin_source vin 50

* power-down from 600 ns to 800 ns, through a kit buffer
vpd pd_source 0 pwl(0 0 600n 0 600.1n {dvdd} 800n {dvdd} 800.1n 0)
rpd pd_source pd_in 100
xpdbuf pd_in 0 0 dvdd dvdd pd sky130_fd_sc_hd__buf_2

xbias vdda 0 pd nbias bias
xladder vdda 0 refp refn pd tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15 tap16
+ tap17 tap18 tap19 tap20 tap21 tap22 tap23 tap24 tap25 tap26 tap27 tap28 tap29 tap30 tap31 tap32 tap33 tap34
+ tap35 tap36 tap37 tap38 tap39 tap40 tap41 tap42 tap43 tap44 tap45 tap46 tap47 tap48 tap49 tap50 tap51 tap52
+ tap53 tap54 tap55 tap56 tap57 tap58 tap59 tap60 tap61 tap62 tap63 ladder
xrow vpre 0 vin nbias tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15 tap16
+ tap17 tap18 tap19 tap20 tap21 tap22 tap23 tap24 tap25 tap26 tap27 tap28 tap29 tap30 tap31 tap32 tap33 tap34
+ tap35 tap36 tap37 tap38 tap39 tap40 tap41 tap42 tap43 tap44 tap45 tap46 tap47 tap48 tap49 tap50 tap51 tap52
+ tap53 tap54 tap55 tap56 tap57 tap58 tap59 tap60 tap61 tap62 tap63 preamp_row

* tail-line wiring as extracted: the capacitors on nbias in the reduced core netlist, and the
* estimate of circuits/wires.sp from the bias block to the core
cnbias nbias 0 494f
cnbiaswire nbias 0 20f

.control
set wr_singlescale
save vpre#branch
tran 0.2n 1300n 0 0.2n
wrdata startup.txt i(vpre)
rusage time
.endc
.end

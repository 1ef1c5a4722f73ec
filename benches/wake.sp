agamo wake-up: code 5, then power-down while the input moves to the centre of code 32, then release
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../circuits/agamo.sp
.include cosim/encoder_bridge.sp
.param vdd=1.8 dvdd=1.8 clock_start=150n
.include converter.sp

vvdda vdda 0 {vdd}

* ten conversions at the centre of code 5, then code 32 from 450 ns, inside power-down
vvin vin_source 0 pwl(0 0.8526 450n 0.8526 460n 1.054)

* power-down from 420 ns, after the tenth code has been read, to 620 ns
vpd pd_source 0 pwl(0 0 420n 0 420.1n {dvdd} 620n {dvdd} 620.1n 0)

.option klu
.control
save code0 code1 code2 code3 code4 code5
* the bridges would lower trtol to 1
set xtrtol=7
tran 250p 1320n 0 1n
set wr_singlescale
wrdata codes.txt code0 code1 code2 code3 code4 code5
rusage time
.endc
.end

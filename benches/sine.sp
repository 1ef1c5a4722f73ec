agamo sine: 64 conversions of a coherent full-scale sine of 29/64 of the clock (18.125 MHz)
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../circuits/agamo.sp
.include cosim/encoder_bridge.sp
.param vdd=1.8 dvdd=1.8 clock_start=150n
.include converter.sp

vvdda vdda 0 {vdd}
vpd pd_source 0 0

* 0.812 to 1.288 V, inside the ends of codes 0 and 63
vvin vin_source 0 sin(1.05 0.238 18.125meg 0)

.option klu
.control
save code0 code1 code2 code3 code4 code5
* the bridges would lower trtol to 1
set xtrtol=7
tran 250p 1800n 0 1n
set wr_singlescale
wrdata codes.txt code0 code1 code2 code3 code4 code5
rusage time
.endc
.end

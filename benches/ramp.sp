agamo ramp: 128 conversions from 0.78 to 1.32 V at 40 MS/s
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../circuits/agamo.sp
.include cosim/encoder_bridge.sp
.param vdd=1.8 dvdd=1.8 clock_start=150n
.include converter.sp

vvdda vdda 0 {vdd}
vpd pd_source 0 0

* sample n at clock_start + n periods sees 0.78 + n (0.54 / 127) V
vvin vin_source 0 pwl(0 0.78 150n 0.78 3325n 1.32)

.option klu
.control
save code0 code1 code2 code3 code4 code5
* the bridges would lower trtol to 1
set xtrtol=7
tran 250p 3400n 0 1n
set wr_singlescale
wrdata codes.txt code0 code1 code2 code3 code4 code5
rusage time
.endc
.end

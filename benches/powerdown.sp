agamo power-down current: pd high with the clock running
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../circuits/agamo.sp
.include cosim/encoder_bridge.sp
.param vdd=1.8 dvdd=1.8 clock_start=20n
.include converter.sp

vvdda vdda 0 {vdd}
vvin vin_source 0 1.054

* four conversions, so every latch has resolved, then power-down from 100 ns
vpd pd_source 0 pwl(0 0 100n 0 100.1n {dvdd})

.option klu
.control
save vvdda#branch
* the bridges would lower trtol to 1
set xtrtol=7
tran 250p 400n 0 1n
meas tran vdda_current avg i(vvdda) from=300n to=400n
let idd_ua = -1e6 * vdda_current
print idd_ua
rusage time
.endc
.end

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
save vvdda#branch vrefp#branch vrefn#branch
* the bridges would lower trtol to 1
set xtrtol=7
tran 250p 400n 0 1n
meas tran vdda_current avg i(vvdda) from=300n to=400n
let idd_ua = -1e6 * vdda_current
meas tran refp_current avg i(vrefp) from=300n to=400n
meas tran refn_current avg i(vrefn) from=300n to=400n
* reference current through the rest strings, into refp and out of refn
let refp_ua = -1e6 * refp_current
let refn_ua = 1e6 * refn_current
print idd_ua refp_ua refn_ua
rusage time
.endc
.end

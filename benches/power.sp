agamo active power at 40 MS/s with a full-scale 1 MHz sine, ladder included
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../circuits/agamo.sp
.include cosim/encoder_bridge.sp
.param vdd=1.8 dvdd=1.8 clock_start=150n
.include converter.sp

vvdda vdda 0 {vdd}
vpd pd_source 0 0

* one sine period over the 40 measured conversions
vvin vin_source 0 sin(1.05 0.238 1meg 150n)

.option klu
.control
save vdda refp_source refn_source vvdda#branch vrefp#branch vrefn#branch
* the bridges would lower trtol to 1
set xtrtol=7
tran 250p 1150n 0 1n
let delivered = -(v(vdda) * i(vvdda) + v(refp_source) * i(vrefp) + v(refn_source) * i(vrefn))
meas tran average_w avg delivered from=150n to=1150n
let active_mw = 1000 * average_w
print active_mw
rusage time
.endc
.end

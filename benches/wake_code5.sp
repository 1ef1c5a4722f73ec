agamo wake-up at code 5: ten conversions at code 58, 2 us of power-down, then code 5
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../circuits/agamo.sp
.include cosim/encoder_bridge.sp
.param vdd=1.8 dvdd=1.8 clock_start=20n
.include converter.sp
.include wake_codes.sp

* centres of codes 58 and 5
bfirst first 0 v = 0.5 * (v(c58) + v(c59))
btarget target 0 v = 0.5 * (v(c5) + v(c6))
.end

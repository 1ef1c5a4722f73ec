agamo wake-up at code 32: ten conversions at code 5, 2 us of power-down, then code 32
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../circuits/agamo.sp
.include cosim/encoder_bridge.sp
.param vdd=1.8 dvdd=1.8 clock_start=20n
.include converter.sp
.include wake_codes.sp

* centres of codes 5 and 32
bfirst first 0 v = 0.5 * (v(c5) + v(c6))
btarget target 0 v = 0.5 * (v(c32) + v(c33))
.end

agamo input at the centre of code 32: kickback at 40 MS/s after wake-up, then held latched
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../circuits/agamo.sp
.param vdd=1.8 dvdd=1.8 clock_start=20n
.include converter_core.sp
.include copy_ladder.sp
.include input_cap_kick.sp

* centre of code 32
bcentre centre 0 v = 0.5 * (v(c32) + v(c33))
.end

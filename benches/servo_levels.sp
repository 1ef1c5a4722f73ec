agamo servo levels: eight transition levels located on the transistor converter at 40 MS/s
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../circuits/agamo.sp
.include converter_core.sp
.include servo_dac.sp
.param vdd=1.8 dvdd=1.8 clock_start=150n

vvdda vdda 0 {vdd}
vpd pd_source 0 0

* make servo-cosim builds the .vvp with one integrator and the default servo settings
.model agamo_servo_vvp d_cosim simulation="ivlng" delay=0.5n
+ sim_args=["$ROOT/build/servo/agamo_servo_cosim.vvp"]

.option klu
.control
* the servo reads its targets from the run folder at time zero
shell cp $ROOT/tests/cases/levels_targets.txt servo_targets.txt
save code0 code1 code2 code3 code4 code5 done
* latency check ends on falling edge 10, then 8 levels of 20 periods, and 2 periods to spare
* the bridges would lower trtol to 1
set xtrtol=7
tran 250p 4470n 0 1n
rusage time
.endc
.end

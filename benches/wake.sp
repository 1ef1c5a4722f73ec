agamo wake-up: release from a settled power-down with the input at the centre of code 32
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../circuits/agamo.sp
.include cosim/encoder_bridge.sp
.param vdd=1.8 dvdd=1.8 clock_start=20n
.include converter.sp

vvdda vdda 0 {vdd}

* the run starts at the operating point with pd high, the state that a frame's power-down of
* milliseconds leaves once the rest strings have settled the floating ladder
vpd pd_source 0 pwl(0 {dvdd} 100n {dvdd} 100.1n 0)

* centre of code 32 as this corner's ladder puts it, from a copy of the ladder in use
.include copy_ladder.sp
bvin vin_source 0 v = 0.5 * (v(c32) + v(c33))

.option klu
.control
save code0 code1 code2 code3 code4 code5 xdut.nbias
+ xdut.xcore.tap1 xdut.xcore.tap2 xdut.xcore.tap3 xdut.xcore.tap4 xdut.xcore.tap5 xdut.xcore.tap6
+ xdut.xcore.tap7 xdut.xcore.tap8 xdut.xcore.tap9 xdut.xcore.tap10 xdut.xcore.tap11 xdut.xcore.tap12
+ xdut.xcore.tap13 xdut.xcore.tap14 xdut.xcore.tap15 xdut.xcore.tap16 xdut.xcore.tap17 xdut.xcore.tap18
+ xdut.xcore.tap19 xdut.xcore.tap20 xdut.xcore.tap21 xdut.xcore.tap22 xdut.xcore.tap23 xdut.xcore.tap24
+ xdut.xcore.tap25 xdut.xcore.tap26 xdut.xcore.tap27 xdut.xcore.tap28 xdut.xcore.tap29 xdut.xcore.tap30
+ xdut.xcore.tap31 xdut.xcore.tap32 xdut.xcore.tap33 xdut.xcore.tap34 xdut.xcore.tap35 xdut.xcore.tap36
+ xdut.xcore.tap37 xdut.xcore.tap38 xdut.xcore.tap39 xdut.xcore.tap40 xdut.xcore.tap41 xdut.xcore.tap42
+ xdut.xcore.tap43 xdut.xcore.tap44 xdut.xcore.tap45 xdut.xcore.tap46 xdut.xcore.tap47 xdut.xcore.tap48
+ xdut.xcore.tap49 xdut.xcore.tap50 xdut.xcore.tap51 xdut.xcore.tap52 xdut.xcore.tap53 xdut.xcore.tap54
+ xdut.xcore.tap55 xdut.xcore.tap56 xdut.xcore.tap57 xdut.xcore.tap58 xdut.xcore.tap59 xdut.xcore.tap60
+ xdut.xcore.tap61 xdut.xcore.tap62 xdut.xcore.tap63
+ c1 c2 c3 c4 c5 c6 c7 c8 c9 c10 c11 c12 c13 c14 c15 c16 c17 c18 c19 c20 c21 c22 c23 c24 c25 c26 c27 c28
+ c29 c30 c31 c32 c33 c34 c35 c36 c37 c38 c39 c40 c41 c42 c43 c44 c45 c46 c47 c48 c49 c50 c51 c52 c53 c54
+ c55 c56 c57 c58 c59 c60 c61 c62 c63
* the bridges would lower trtol to 1
set xtrtol=7
tran 250p 800n 0 1n
set wr_singlescale
wrdata codes.txt code0 code1 code2 code3 code4 code5
linearize
wrdata taps.txt xdut.nbias
+ xdut.xcore.tap1 xdut.xcore.tap2 xdut.xcore.tap3 xdut.xcore.tap4 xdut.xcore.tap5 xdut.xcore.tap6
+ xdut.xcore.tap7 xdut.xcore.tap8 xdut.xcore.tap9 xdut.xcore.tap10 xdut.xcore.tap11 xdut.xcore.tap12
+ xdut.xcore.tap13 xdut.xcore.tap14 xdut.xcore.tap15 xdut.xcore.tap16 xdut.xcore.tap17 xdut.xcore.tap18
+ xdut.xcore.tap19 xdut.xcore.tap20 xdut.xcore.tap21 xdut.xcore.tap22 xdut.xcore.tap23 xdut.xcore.tap24
+ xdut.xcore.tap25 xdut.xcore.tap26 xdut.xcore.tap27 xdut.xcore.tap28 xdut.xcore.tap29 xdut.xcore.tap30
+ xdut.xcore.tap31 xdut.xcore.tap32 xdut.xcore.tap33 xdut.xcore.tap34 xdut.xcore.tap35 xdut.xcore.tap36
+ xdut.xcore.tap37 xdut.xcore.tap38 xdut.xcore.tap39 xdut.xcore.tap40 xdut.xcore.tap41 xdut.xcore.tap42
+ xdut.xcore.tap43 xdut.xcore.tap44 xdut.xcore.tap45 xdut.xcore.tap46 xdut.xcore.tap47 xdut.xcore.tap48
+ xdut.xcore.tap49 xdut.xcore.tap50 xdut.xcore.tap51 xdut.xcore.tap52 xdut.xcore.tap53 xdut.xcore.tap54
+ xdut.xcore.tap55 xdut.xcore.tap56 xdut.xcore.tap57 xdut.xcore.tap58 xdut.xcore.tap59 xdut.xcore.tap60
+ xdut.xcore.tap61 xdut.xcore.tap62 xdut.xcore.tap63
+ c1 c2 c3 c4 c5 c6 c7 c8 c9 c10 c11 c12 c13 c14 c15 c16 c17 c18 c19 c20 c21 c22 c23 c24 c25 c26 c27 c28
+ c29 c30 c31 c32 c33 c34 c35 c36 c37 c38 c39 c40 c41 c42 c43 c44 c45 c46 c47 c48 c49 c50 c51 c52 c53 c54
+ c55 c56 c57 c58 c59 c60 c61 c62 c63
rusage time
.endc
.end

agamo rest drift: ten conversions at code 32, then 10 ms of power-down with the clock stopped
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../circuits/agamo.sp
.param vdd=1.8 dvdd=1.8 clock_start=20n
.include converter_core.sp

vvdda vdda 0 {vdd}

* the op takes the dc value, so it finds the rest state with pd high, and the transient starts from
* the pwl's pd low
vpd pd_source 0 dc {dvdd} pwl(0 0 290n 0 290.1n {dvdd})

* centre of code 32 as this corner's ladder puts it, from a copy of the ladder in use
.include copy_ladder.sp
bvin vin_source 0 v = 0.5 * (v(c32) + v(c33))

.option klu
.control
save clk xdut.xcore.tap1 xdut.xcore.tap2 xdut.xcore.tap3 xdut.xcore.tap4 xdut.xcore.tap5 xdut.xcore.tap6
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
set wr_singlescale
op
wrdata rest.txt xdut.xcore.tap1 xdut.xcore.tap2 xdut.xcore.tap3 xdut.xcore.tap4 xdut.xcore.tap5
+ xdut.xcore.tap6 xdut.xcore.tap7 xdut.xcore.tap8 xdut.xcore.tap9 xdut.xcore.tap10 xdut.xcore.tap11
+ xdut.xcore.tap12 xdut.xcore.tap13 xdut.xcore.tap14 xdut.xcore.tap15 xdut.xcore.tap16 xdut.xcore.tap17
+ xdut.xcore.tap18 xdut.xcore.tap19 xdut.xcore.tap20 xdut.xcore.tap21 xdut.xcore.tap22 xdut.xcore.tap23
+ xdut.xcore.tap24 xdut.xcore.tap25 xdut.xcore.tap26 xdut.xcore.tap27 xdut.xcore.tap28 xdut.xcore.tap29
+ xdut.xcore.tap30 xdut.xcore.tap31 xdut.xcore.tap32 xdut.xcore.tap33 xdut.xcore.tap34 xdut.xcore.tap35
+ xdut.xcore.tap36 xdut.xcore.tap37 xdut.xcore.tap38 xdut.xcore.tap39 xdut.xcore.tap40 xdut.xcore.tap41
+ xdut.xcore.tap42 xdut.xcore.tap43 xdut.xcore.tap44 xdut.xcore.tap45 xdut.xcore.tap46 xdut.xcore.tap47
+ xdut.xcore.tap48 xdut.xcore.tap49 xdut.xcore.tap50 xdut.xcore.tap51 xdut.xcore.tap52 xdut.xcore.tap53
+ xdut.xcore.tap54 xdut.xcore.tap55 xdut.xcore.tap56 xdut.xcore.tap57 xdut.xcore.tap58 xdut.xcore.tap59
+ xdut.xcore.tap60 xdut.xcore.tap61 xdut.xcore.tap62 xdut.xcore.tap63

* cut the harness's clock to eleven periods, the last one loading the tenth code at 270 ns, since a
* running clock would put a breakpoint every 12.5 ns through the 10 ms
let high = @vdvdd[dc]
alter @vclk[pulse] = [ 0 $&high 20n 100p 100p 12.4n 25n 11 ]
tran 250p 10.001m 0 1u
wrdata drift.txt clk xdut.xcore.tap1 xdut.xcore.tap2 xdut.xcore.tap3 xdut.xcore.tap4 xdut.xcore.tap5
+ xdut.xcore.tap6 xdut.xcore.tap7 xdut.xcore.tap8 xdut.xcore.tap9 xdut.xcore.tap10 xdut.xcore.tap11
+ xdut.xcore.tap12 xdut.xcore.tap13 xdut.xcore.tap14 xdut.xcore.tap15 xdut.xcore.tap16 xdut.xcore.tap17
+ xdut.xcore.tap18 xdut.xcore.tap19 xdut.xcore.tap20 xdut.xcore.tap21 xdut.xcore.tap22 xdut.xcore.tap23
+ xdut.xcore.tap24 xdut.xcore.tap25 xdut.xcore.tap26 xdut.xcore.tap27 xdut.xcore.tap28 xdut.xcore.tap29
+ xdut.xcore.tap30 xdut.xcore.tap31 xdut.xcore.tap32 xdut.xcore.tap33 xdut.xcore.tap34 xdut.xcore.tap35
+ xdut.xcore.tap36 xdut.xcore.tap37 xdut.xcore.tap38 xdut.xcore.tap39 xdut.xcore.tap40 xdut.xcore.tap41
+ xdut.xcore.tap42 xdut.xcore.tap43 xdut.xcore.tap44 xdut.xcore.tap45 xdut.xcore.tap46 xdut.xcore.tap47
+ xdut.xcore.tap48 xdut.xcore.tap49 xdut.xcore.tap50 xdut.xcore.tap51 xdut.xcore.tap52 xdut.xcore.tap53
+ xdut.xcore.tap54 xdut.xcore.tap55 xdut.xcore.tap56 xdut.xcore.tap57 xdut.xcore.tap58 xdut.xcore.tap59
+ xdut.xcore.tap60 xdut.xcore.tap61 xdut.xcore.tap62 xdut.xcore.tap63
rusage time
.endc
.end

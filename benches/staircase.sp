core staircase: 64 conversions at the centres of codes 0 to 63 at 40 MS/s
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../circuits/core.sp
.include ../circuits/preamp.sp
.include ../circuits/strongarm.sp
.include ../circuits/srlatch.sp
.param vdd=1.8 clock_start=50n

vvdda vdda 0 {vdd}

* tail line, a bench current into the bias block's diode
vbias biassupply 0 {vdd}
ibias biassupply nbias 100u
xdiode nbias nbias 0 0 sky130_fd_pr__nfet_01v8 w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58

* references through 50 ohm
vrefp refp_source 0 1.3
vrefn refn_source 0 0.8
rrefp refp_source refp 50
rrefn refn_source refn 50

* 40 MHz clock through a kit buffer on vdda, pd held low
vclk clk_source 0 pulse(0 {vdd} {clock_start} 100p 100p 12.4n 25n)
rclk clk_source clk_in 100
xclkbuf clk_in 0 0 vdda vdda ck sky130_fd_sc_hd__clkbuf_16
vpd pd_source 0 0
rpd pd_source pd 100

* unit and switch resistances at the ladder current, so the code centres follow the corner
.param ladder_current=238u
iunit 0 unit {ladder_current}
xunit unit 0 sky130_fd_pr__res_generic_po w=6 l=3.9
vswitch switch_source 0 1.3
iswitch switch_drain 0 {ladder_current}
xswitch switch_drain 0 switch_source switch_source sky130_fd_pr__pfet_01v8 w=480 l=0.15 nf=48 ad=72 as=72 pd=538 ps=538
vswitchn switchn_source 0 0.8125
iswitchn 0 switchn_drain {ladder_current}
xswitchn switchn_drain vdda switchn_source 0 sky130_fd_pr__nfet_01v8_lvt w=480 l=0.15 nf=48 ad=72 as=72 pd=538 ps=538

* code index, a staircase that steps 8 ns before each rising clock edge in about 3 ns
* and is flat to 1e-4 of a step at the edges, from three turns of x - sin(2 pi x) / (2 pi)
.func stair(x) {x - sin(2*pi*x)/(2*pi)}
.func code(t) {min(63, max(0, stair(stair(stair((t - clock_start + 20.5n)/25n))) - 1))}
bvin vin_source 0 v = 0.8 + 0.5*(50 + (v(switchn_drain) - 0.8125)/ladder_current + (code(time) + 0.5)*v(unit)/ladder_current)
+ / (100 + 64*v(unit)/ladder_current + (1.3 - v(switch_drain))/ladder_current + (v(switchn_drain) - 0.8125)/ladder_current)
rvin vin_source vin 50

xdut vdda 0 vin refp refn pd nbias ck
+ t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17 t18 t19 t20 t21
+ t22 t23 t24 t25 t26 t27 t28 t29 t30 t31 t32 t33 t34 t35 t36 t37 t38 t39 t40 t41 t42
+ t43 t44 t45 t46 t47 t48 t49 t50 t51 t52 t53 t54 t55 t56 t57 t58 t59 t60 t61 t62 t63 core

* encoder flip-flop pin and its wire on each output
cload1 t1 0 17f
cload2 t2 0 17f
cload3 t3 0 17f
cload4 t4 0 17f
cload5 t5 0 17f
cload6 t6 0 17f
cload7 t7 0 17f
cload8 t8 0 17f
cload9 t9 0 17f
cload10 t10 0 17f
cload11 t11 0 17f
cload12 t12 0 17f
cload13 t13 0 17f
cload14 t14 0 17f
cload15 t15 0 17f
cload16 t16 0 17f
cload17 t17 0 17f
cload18 t18 0 17f
cload19 t19 0 17f
cload20 t20 0 17f
cload21 t21 0 17f
cload22 t22 0 17f
cload23 t23 0 17f
cload24 t24 0 17f
cload25 t25 0 17f
cload26 t26 0 17f
cload27 t27 0 17f
cload28 t28 0 17f
cload29 t29 0 17f
cload30 t30 0 17f
cload31 t31 0 17f
cload32 t32 0 17f
cload33 t33 0 17f
cload34 t34 0 17f
cload35 t35 0 17f
cload36 t36 0 17f
cload37 t37 0 17f
cload38 t38 0 17f
cload39 t39 0 17f
cload40 t40 0 17f
cload41 t41 0 17f
cload42 t42 0 17f
cload43 t43 0 17f
cload44 t44 0 17f
cload45 t45 0 17f
cload46 t46 0 17f
cload47 t47 0 17f
cload48 t48 0 17f
cload49 t49 0 17f
cload50 t50 0 17f
cload51 t51 0 17f
cload52 t52 0 17f
cload53 t53 0 17f
cload54 t54 0 17f
cload55 t55 0 17f
cload56 t56 0 17f
cload57 t57 0 17f
cload58 t58 0 17f
cload59 t59 0 17f
cload60 t60 0 17f
cload61 t61 0 17f
cload62 t62 0 17f
cload63 t63 0 17f

.option klu
.control
save vin t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 t31 t32 t33 t34 t35 t36 t37 t38 t39 t40 t41 t42 t43 t44 t45 t46 t47 t48 t49 t50 t51 t52 t53 t54 t55 t56 t57 t58 t59 t60 t61 t62 t63
tran 250p 1650n 0 1n
set wr_singlescale
wrdata thermometer.txt vin t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 t31 t32 t33 t34 t35 t36 t37 t38 t39 t40 t41 t42 t43 t44 t45 t46 t47 t48 t49 t50 t51 t52 t53 t54 t55 t56 t57 t58 t59 t60 t61 t62 t63
rusage time
.endc
.end

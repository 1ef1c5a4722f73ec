* kickback and held-clock input at one code, shared by the input_cap_kick decks
* each deck includes converter_core.sp and copy_ladder.sp and drives centre from the copy taps

vvdda vdda 0 {vdd}

* settled power-down at the operating point, released at 100 ns
vpd pd_source 0 pwl(0 {dvdd} 100n {dvdd} 100.1n 0)

* input at the code's centre, with a 2 mV 10 MHz sine from 700 ns while clk is held high
vprobe probe 0 sin(0 2m 10meg 700n)
bvin vin_source 0 v = v(centre) + v(probe)

.option klu
.control
save vin vin_source clk t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17 t18 t19 t20 t21 t22 t23
+ t24 t25 t26 t27 t28 t29 t30 t31 t32 t33 t34 t35 t36 t37 t38 t39 t40 t41 t42 t43 t44 t45 t46 t47 t48 t49
+ t50 t51 t52 t53 t54 t55 t56 t57 t58 t59 t60 t61 t62 t63

* the clock rises at 20 ns and every 25 ns after, and stays high from its 26th rise at 645 ns, so
* every slice holds that conversion latched while the sine runs
let high = @vdvdd[dc]
alter @vclk[pulse] = [ $&high 0 7.5n 100p 100p 12.4n 25n 26 ]
tran 250p 1000n 0 1n
set wr_singlescale
wrdata kick.txt vin vin_source clk t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17 t18 t19 t20
+ t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 t31 t32 t33 t34 t35 t36 t37 t38 t39 t40 t41 t42 t43 t44 t45 t46
+ t47 t48 t49 t50 t51 t52 t53 t54 t55 t56 t57 t58 t59 t60 t61 t62 t63
rusage time
.endc

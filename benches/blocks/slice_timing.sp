slice timing: one slice, hysteresis from a slow ramp up and down, delay at the slope of a near-nyquist sine

vsupply vdda 0 {vdd}

vdigital dvdd 0 {dvdd}
vpd pd 0 0

* tail line from the converter's bias block
xbias vdda 0 pd nbias bias

* mid-scale tap through the ladder's 500 ohm at its middle
.param tap=1.05
vvref refsource 0 dc {tap}
rvref refsource vref 500

* clock through the converter's own driver, 100 ps edges at the source, rising at @first_edge@ and
* every 25 ns after; ck carries the other 62 strongarms' tail and reset gates and the core's ck wiring
vclk clk_source 0 pulse(0 {dvdd} {@first_edge@ - 50p} 100p 100p 12.4n 25n)
rclk clk_source clk 100
xclkdrv vdda 0 clk pd ck clkdrv
xwires @wires@ wires
xtails 0 ck 0 0 sky130_fd_pr__nfet_01v8 w=0.7 l=0.7 ad=0.203 as=0.203 pd=1.98 ps=1.98 m=62 mult=62
xresets vdda ck vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=248 mult=248
cckwiring ck 0 @ck_wiring@

* input through 50 ohm: a ramp (span and time of each half) added to a sine of amplitude
* sine_amplitude that leaves its trough a quarter period before crossing the tap at crossing
.param span=0 half=1u sine_amplitude=0 crossing=1u
.param quarter={0.25/@frequency@}
vramp rampsource 0 pwl(0 {tap-span} {@first_edge@ - 12.5n} {tap-span} {@first_edge@ - 12.5n + half} {tap+span}
+ {@first_edge@ - 12.5n + 2*half} {tap-span})
vsine vinsource rampsource sin(0 {sine_amplitude} @frequency@ {crossing-quarter} 0 -90)
rvin vinsource vin 50

xslice vdda 0 vin vref nbias ck t slice
cload t 0 @output_load@

.option klu
.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* hysteresis: the decision at each edge along a ramp up and back down
alterparam span = @span@
alterparam half = @half@
reset
save v(vin) v(clk) v(ck) v(t)
tran 50p @ramp_stop@ 0 @ramp_max_step@
wrdata ramp.txt v(vin) v(clk) v(ck) v(t)
destroy all

* delay: bisection of the crossing time at which the decision at the edge after
* @first_edge@ flips, rising and falling
alterparam span = 0
let edge = @first_edge@ + 25n
let read = edge + 3n
let rising = 0
let falling = 0
foreach direction 1 -1
  let amplitude = $direction * @amplitude@
  alterparam sine_amplitude = $&amplitude
  let early = edge - @window@ + 1n
  let late = edge + 1n
  let step = 0
  while step lt @steps@
    let middle = (early + late) / 2
    alterparam crossing = $&middle
    reset
    save v(t)
    tran 10p $&read 0 @delay_max_step@
    meas tran level find v(t) at=$&read
    let high = level gt @half_supply@
    if $direction gt 0
      let flipped = high
    else
      let flipped = (high eq 0)
    end
    if flipped
      let early = middle
    else
      let late = middle
    end
    destroy all
    let step = step + 1
  end
  if $direction gt 0
    let rising = edge - (early + late) / 2
  else
    let falling = edge - (early + late) / 2
  end
end
print rising falling > delay.txt
rusage time
.endc
.end

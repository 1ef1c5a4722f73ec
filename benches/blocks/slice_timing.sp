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

* clock through a kit buffer to the clk pin, as in the converter benches, and the converter's own
* driver; 100 ps edges at the source, rising at @first_edge@ and every 25 ns after. ck carries the
* other 62 strongarms' tail and reset gates and the core's ck wiring
vclk clk_source 0 pulse(0 {dvdd} {@first_edge@ - 50p} 100p 100p 12.4n 25n)
rclk clk_source clk_in 100
xclkbuf clk_in 0 0 dvdd dvdd clk sky130_fd_sc_hd__clkbuf_4
xclkdrv vdda 0 clk pd ck clkdrv
xwires @wires@ wires
xtails 0 ck 0 0 sky130_fd_pr__nfet_01v8 w=0.7 l=0.7 ad=0.203 as=0.203 pd=1.98 ps=1.98 m=62 mult=62
xresets vdda ck vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=248 mult=248
cckwiring ck 0 @ck_wiring@

* input through 50 ohm: a ramp (span and time of each half) added to a sine of amplitude
* sine_amplitude that leaves its trough a quarter period before crossing the tap at crossing
.param span=0 half=1u sine_amplitude=0 crossing=1u frequency=@frequency@
.param quarter={0.25/frequency}
vramp rampsource 0 pwl(0 {tap-span} {@first_edge@ - 12.5n} {tap-span} {@first_edge@ - 12.5n + half} {tap+span}
+ {@first_edge@ - 12.5n + 2*half} {tap-span})
vsine vinsource rampsource sin(0 {sine_amplitude} {frequency} {crossing-quarter} 0 -90)
rvin vinsource vin 50

xslice vdda 0 vin vref nbias ck t slice
cload t 0 @output_load@

* extracted wiring of slice 32's preamp outputs
coutp xslice.amplifiedp 0 @output_wiring@
coutn xslice.amplifiedn 0 @output_wiring@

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

* delay: bisection of the crossing time at which the decision at a clock edge flips, rising and
* falling, at the slope of the near-nyquist sine and again at a low slope, since a preamp that
* leaves saturation later decides later. The pair drags its tap by 1 to 3 mV in the crossing, so
* each run times the instant at which vin passes the tap itself, and the delay is counted from it.
alterparam span = 0
let frequencies = vector(2)
let edges = vector(2)
let bisections = vector(2)
let delays = vector(4)
let frequencies[0] = @frequency@
let frequencies[1] = @frequency_low@
let edges[0] = @first_edge@ + 25n
let edges[1] = @edge_low@
let bisections[0] = @steps@
let bisections[1] = @steps_low@
foreach which 0 1
  let sine_frequency = frequencies[$which]
  alterparam frequency = $&sine_frequency
  let edge = edges[$which]
  let read = edge + 3n
  let steps = bisections[$which]
  foreach direction 1 -1
    let amplitude = $direction * @amplitude@
    alterparam sine_amplitude = $&amplitude
    let early = edge - @window@ + 1n
    let late = edge + 1n
    let early_passed = 0
    let late_passed = 0
    let step = 0
    while step lt steps
      let middle = (early + late) / 2
      alterparam crossing = $&middle
      reset
      save v(t) v(vin) v(vref)
      tran 10p $&read 0 @delay_max_step@
      meas tran level find v(t) at=$&read
      meas tran passed when v(vin)=v(vref) cross=1
      let high = level gt @half_supply@
      if $direction gt 0
        let flipped = high
      else
        let flipped = (high eq 0)
      end
      if flipped
        let early = middle
        let early_passed = passed
      else
        let late = middle
        let late_passed = passed
      end
      destroy all
      let step = step + 1
    end
    let slot = 2 * $which + ($direction lt 0)
    let delays[slot] = edge - (early_passed + late_passed) / 2
  end
end
let rising = delays[0]
let falling = delays[1]
let rising_low = delays[2]
let falling_low = delays[3]
print rising falling rising_low falling_low > delay.txt
rusage time
.endc
.end

one slice: effective sampling instant against input slope, vin crossing its tap in a ramp

.param vdd=1.8
.include ../../circuits/preamp.sp
.include ../../circuits/strongarm.sp
.include ../../circuits/srlatch.sp
.include ../../circuits/slice.sp

vsupply vdda 0 {vdd}

* tail line, a bench current into the bias block's diode
vbias biassupply 0 {vdd}
ibias biassupply nbias 100u
xdiode nbias nbias 0 0 sky130_fd_pr__nfet_01v8 w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58

* clock, 40 MHz with 100 ps edges, decision under test at the rising edge at 100 ns
vck ck 0 pulse(0 {vdd} 24.95n 100p 100p 12.4n 25n)

* tap through a mid-ladder 500 ohm
.param tap=1.05
vvref refsource 0 dc {tap}
rvref refsource vref 500

* vin through 50 ohm, held 150 mV from the tap, then a ramp crossing the tap at crossing
.param slope=27e6 direction=1 crossing=98n
.param span=0.15 ramp={span/slope}
vvin vinsource 0 pwl(0 {tap-direction*span} {crossing-ramp} {tap-direction*span}
+ {crossing+ramp} {tap+direction*span})
rvin vinsource vin 50

xslice vdda 0 vin vref nbias ck t slice
cload t 0 15f

.control
set num_threads=1
let slopes = vector(5)
let slopes[0] = 3e6
let slopes[1] = 8e6
let slopes[2] = 15e6
let slopes[3] = 27e6
let slopes[4] = 45e6
let edge = 100e-9
let read = 103e-9
let shortest = 100
let longest = 0

* bisection of the crossing time at which the decision at edge flips
foreach direction 1 -1
  let index = 0
  while index lt 5
    let s = slopes[index]
    alterparam slope = $&s
    alterparam direction = $direction
    let early = edge - 8e-9
    let late = edge + 2e-9
    let step = 0
    while step lt 11
      let middle = (early + late)/2
      alterparam crossing = $&middle
      reset
      tran 10p 104n 0 50p
      let level = -100
      meas tran level find v(t) at=$&read
      let high = level gt v(vdda)[0]/2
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
    let delay_ns = (edge - (early + late)/2)*1e9
    let s_mv_ns = s/1e6
    echo "slope $&s_mv_ns mV/ns direction $direction delay $&delay_ns ns"
    if delay_ns lt shortest
      let shortest = delay_ns
    end
    if delay_ns gt longest
      let longest = delay_ns
    end
    if index eq 3
      if $direction gt 0
        let delay_rise_27_ns = delay_ns
      else
        let delay_fall_27_ns = delay_ns
      end
    end
    let index = index + 1
  end
end
let delay_spread_ns = longest - shortest
echo "delay_rise_27_ns = $&delay_rise_27_ns"
echo "delay_fall_27_ns = $&delay_fall_27_ns"
echo "delay_spread_ns = $&delay_spread_ns"
rusage time
.endc
.end

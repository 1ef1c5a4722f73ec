one slice, threshold and hysteresis from a slow ramp up and down around its tap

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

* clock, 40 MHz with 100 ps edges, first rising edge at 25 ns
vck ck 0 pulse(0 {vdd} 24.95n 100p 100p 12.4n 25n)

* tap through a mid-ladder 500 ohm
.param tap=1.05
vvref refsource 0 dc {tap}
rvref refsource vref 500

* vin through 50 ohm, 0.05 mV a conversion from tap-1.5 mV up to tap+1.5 mV (edge 60) and back (edge 120)
vvin vinsource 0 pwl(0 {tap-1.55m} 1525n {tap+1.5m} 3025n {tap-1.5m})
rvin vinsource vin 50

xslice vdda 0 vin vref nbias ck t slice
* encoder input bridge and wire
cload t 0 15f

.control
set num_threads=1
tran 20p 3030n 0 20p
let vhalf = v(vdda)[0]/2

* decisions read 12 ns after each rising edge
let up = -1
let down = -1
let previous = -1
let k = 1
while k le 120
  let edge = 25e-9*k
  let late = edge + 12e-9
  let level = -100
  meas tran level find v(t) at=$&late
  let decided = level gt vhalf
  let ramp = -100
  meas tran ramp find v(vinsource) at=$&edge
  if k gt 1
    if decided gt previous
      if up lt 0
        let up = ramp - 0.025e-3
      end
    end
    if decided lt previous
      if k gt 60
        if down lt 0
          let down = ramp + 0.025e-3
        end
      end
    end
  end
  let previous = decided
  let k = k + 1
end

let tap = v(refsource)[0]
let threshold_up_mv = (up - tap)*1e3
let threshold_down_mv = (down - tap)*1e3
let offset_mv = (threshold_up_mv + threshold_down_mv)/2
let hysteresis_mv = threshold_up_mv - threshold_down_mv
if up lt 0
  echo "no rising flip on the up ramp"
  let offset_mv = 1e3
end
if down lt 0
  echo "no falling flip on the down ramp"
  let offset_mv = 1e3
end
echo "threshold_up_mv = $&threshold_up_mv"
echo "threshold_down_mv = $&threshold_down_mv"
echo "offset_mv = $&offset_mv"
echo "hysteresis_mv = $&hysteresis_mv"
.endc

.end
